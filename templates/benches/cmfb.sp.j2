* miller_opamp common-mode loop released from each rail with the CMFB clocks running, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param period=31.25n edge=0.5n gap=0.5n high={period/2-2*edge-gap}
.param rail=0 hold=1.25u held=0.75u

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* non-overlapping clocks, ph1 high at t = 0
vph1 ph1 0 pulse({vdd} 0 {high} {edge} {edge} {period-high-2*edge} {period})
vph2 ph2 0 pulse(0 {vdd} {high+edge+gap} {edge} {edge} {high} {period})

* differential feedback with the input common mode at vicm, and a 1 V output difference from hold on
vtarget target 0 pwl(0 0 {hold} 0 {hold+10n} 1)
einp inp 0 value={vicm - (v(outp)-v(outn)-v(target))/2}
einn inn 0 value={vicm + (v(outp)-v(outn)-v(target))/2}

* cmfb is left open
xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 2p
cl2 outn 0 2p

* the operating point is solved with the outputs and cmfb held at the rail, and they are released at t = 0
* With the outputs held at a rail the solver can also find the reference at a fraction of its current, from
* which it recovers in microseconds; the guess keeps it on the working state, and the start-up bench covers
* the reference's own start from zero
.nodeset v(xdut.vbn)=1.2 v(xdut.vbp)={vdd-1.3}
.ic v(outp)={rail} v(outn)={rail} v(cmfb)={rail}

* The extracted netlist with wire resistance holds some 1,100 nodes in dense meshes, so the run uses KLU and
* the default tolerance, and lets the time step grow to 3 ns between clock edges. On that netlist at ss,
* 3.0 V, -40 C this took the run from 202 s to 27 s. There and on the schematic at four conditions it moved
* the common-mode errors by up to 0.93 mV (cm_error_held_mv at tt), against rows of 20 mV.
* KLU loses the time step on nodes that hang on the meshes' largest resistors, so every node has 1 Tohm to
* ground.
.option reltol=1e-3 klu rshunt=1e12
.csparam period={period} hold={hold} held={held} supply={vdd}

.control
* settling is judged on the average over one clock period, because the switching ripple repeats every
* period in steady state and is printed on its own (cm_ripple_mv); the linearized grid puts exactly 50
* points in a period
let step = period/50
let w = 50
let span = 8*period
let band = 0.01

* released from vss, then held at 1 V differential
let stop = hold + held
tran $&step $&stop 0 3n
rusage time
write run.raw v(outp) v(outn)
let cm = (v(outp)+v(outn))/2 - v(vcm)
let from = hold - span
meas tran cm_settled avg cm from=$&from to=$&hold
meas tran cm_settled_pp pp cm from=$&from to=$&hold
let from = stop - span
meas tran cm_held avg cm from=$&from to=$&stop
meas tran cm_held_pp pp cm from=$&from to=$&stop
set cm_settled = $&cm_settled
set cm_settled_pp = $&cm_settled_pp
set cm_held = $&cm_held
set cm_held_pp = $&cm_held_pp
let q = integ(cm)
linearize q
let mark = floor(hold/step + 0.5)
let cm_period = (q[w,mark] - q[0,mark-w])/period
let window_end = time[w,mark]
let settle = vecmax(window_end*(abs(cm_period) gt band))
let settle_final = vecmax(window_end*(abs(cm_period - cm_period[mark-w]) gt band))
set settle_low = $&settle
set settle_final_low = $&settle_final

* released from vdd
alterparam rail=$&supply
reset
tran $&step $&hold 0 3n
rusage time
let cm = (v(outp)+v(outn))/2 - v(vcm)
let q = integ(cm)
linearize q
let last = length(time) - 1
let cm_period = (q[w,last] - q[0,last-w])/period
let window_end = time[w,last]
let settle = vecmax(window_end*(abs(cm_period) gt band))
let settle_final = vecmax(window_end*(abs(cm_period - cm_period[last-w]) gt band))

* an output common mode that never enters the band reads as the whole window
let settle_low_ns = 1e9*$settle_low
let settle_high_ns = 1e9*settle
let settle_vcm_ns = max(settle_low_ns, settle_high_ns)
let settle_ns = 1e9*max($settle_final_low, settle_final)
let cm_error_mv = 1000*$cm_settled
let cm_ripple_mv = 1000*$cm_settled_pp
let cm_error_held_mv = 1000*$cm_held
let cm_ripple_held_mv = 1000*$cm_held_pp
print settle_low_ns settle_high_ns settle_vcm_ns settle_ns
print cm_error_mv cm_ripple_mv cm_error_held_mv cm_ripple_held_mv
.endc
.end
