* miller_opamp integrating phase of the SC integrator as a linear step, switches closed, 1 V differential step
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param cs={{ design.integrator.cs_pf }}p cf={{ design.integrator.cf_pf }}p cload=0.5p
.param tstep=2n rise=50p tstop=300n window={{ timing.window_ns }}n
.param period={{ timing.period_ns }}n edge={{ timing.edge_ns }}n gap={{ timing.gap_ns }}n
.param phase={period/2-edge-gap}

* supplies and clocks, ph1 held high
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 {cload}
cl2 outn 0 {cload}

* sampling capacitors from the stepped source, 0.5 V a side
vstep step 0 pwl(0 0 {tstep} 0 {tstep+rise} 1)
esp sp 0 step 0 0.5
esn sn 0 step 0 -0.5
cs1 sp inp {cs}
cs2 sn inn {cs}

* integrating capacitors
cf1 outn inp {cf}
cf2 outp inn {cf}

* dc feedback, differential only; the inductors carry no current change within the run, so the inputs
* sit at vicm and the outputs at vcm at the operating point and the capacitors alone act after it
efbp fbp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp fbp inn 1e9
efbn fbn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn fbn inp 1e9

{% include 'benches/parts/servo.sp.j2' %}

* a 0.1 % read is 0.5 mV of the 0.5 V output step, so the time step is held to 20 ps and the tolerance
* tightened from 1e-3; 5 ps steps or reltol 1e-5 move error_pct by under 0.05 % of itself
.option reltol=1e-4
.csparam tstep={tstep} tstop={tstop} window={window} phase={phase}

.control
{% include 'benches/parts/op.sp.j2' %}
tran 10p $&tstop 0 20p
rusage time
write run.raw v(outp) v(outn)
let vod = v(outp) - v(outn)
let at_window = tstep + window
let at_end = tstep + phase
let before_end = tstop - 50n
meas tran vod_before find vod at=$&tstep
meas tran vod_window find vod at=$&at_window
meas tran vod_phase_end find vod at=$&at_end
meas tran vod_late find vod at=$&before_end
let vod_end = vod[length(vod)-1]
let swing = vod_end - vod_before
let vod_step_mv = 1000*swing
let drift_pct = 100*abs(vod_late - vod_end)/abs(swing)

* worst error from the window to the end of a normal integrating phase, because the output can ring
* through its final value near the window. meas max reads only the samples in between, so the two ends
* are taken from their own find measures.
let err = abs(vod - vod_end)
meas tran err_inside max err from=$&at_window to=$&at_end
let err_window = abs(vod_window - vod_end)
let err_phase_end = abs(vod_phase_end - vod_end)
let err_ends = (err_window + err_phase_end + abs(err_window - err_phase_end))/2
let err_worst = (err_inside + err_ends + abs(err_inside - err_ends))/2
let error_pct = 100*err_worst/abs(swing)
let error_at_12ns_pct = 100*err_window/abs(swing)

* wrong-way excursion: against the sense of the final step
let sense = 2*(swing gt 0) - 1
let wrong = -sense*(vod - vod_before)
meas tran wrong_most max wrong from=$&tstep to=$&tstop
let kick_mv = 500*(wrong_most + abs(wrong_most))

* settling time: the last crossing of each error band
let error = err/abs(swing)
meas tran out_1pct when error=0.01 cross=last
meas tran out_01pct when error=0.001 cross=last
let settle_1pct_ns = 1e9*(out_1pct - tstep)
let settle_01pct_ns = 1e9*(out_01pct - tstep)
print vod_step_mv error_pct error_at_12ns_pct kick_mv settle_1pct_ns settle_01pct_ns drift_pct
.endc
.end
