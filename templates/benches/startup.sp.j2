* miller_opamp power-up from zero, then the CMFB clocks, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param ramp=10u settle=2u tstep=2n
.param period=31.25n edge=0.5n gap=0.5n high={period/2-2*edge-gap}

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

* the references ramp with the supply, because a reference that is up before vdd would forward-bias
* the n-well junctions of the transmission gates (source at vcm, bulk at vdd) and feed the supply from vcm
vcm vcm 0 pwl(0 0 {ramp} {vcm})
vicm icm 0 pwl(0 0 {ramp} {vicm})
rinp icm inp 10k
rinn icm inn 10k
* The block works in feedback in the modulator, so each output feeds back to the other side's input through
* 100 kohm, with vcm - vicm taken off in series. Open loop, an input offset of half a millivolt from the
* extracted layout drove the outputs 2.4 V apart and the common-mode rows read the clipped outputs.
efbp fbp 0 value={v(outp) - v(vcm) + v(icm)}
rfbp fbp inn 100k
efbn fbn 0 value={v(outn) - v(vcm) + v(icm)}
rfbn fbn inp 100k

* ph1 follows the supply while it ramps and the clocks start when it is up, so the slow ramp costs few
* time steps; a slow ramp is the hard case for the start-up branch. The clocks are non-overlapping, each
* through a 50 ohm driver, without which the step control failed on the sources' branches at some conditions.
vck1 ck1 0 pulse(1 0 {ramp+high} {edge} {edge} {period-high-2*edge} {period})
vck2 ck2 0 pulse(0 1 {ramp+high+edge+gap} {edge} {edge} {high} {period})
bph1 drive1 0 v=v(vdd)*v(ck1)
bph2 drive2 0 v=v(vdd)*v(ck2)
rph1 drive1 ph1 50
rph2 drive2 ph2 50

* cmfb is left open
xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 2p
cl2 outn 0 2p

* The extracted netlist with wire resistance holds some 1,100 nodes in dense meshes, so the run uses KLU and
* the default tolerance, and lets the time step grow to 10 ns on the ramp. On that netlist at ss, 3.0 V,
* -40 C this took the run from 151 s to 17 s; there and on the schematic at four conditions it moved
* cm_error_mv by under 0.2 mV and idd_ma by under 0.01 %.
* KLU loses the time step on nodes that hang on the meshes' largest resistors, so every node has 1 Tohm to
* ground.
.option reltol=1e-3 klu rshunt=1e12
.tran {tstep} {ramp+settle} 0 10n uic
.csparam period={period}

.control
run
rusage time
write run.raw v(outp) v(outn) i(vdd)
let cm = (v(outp)+v(outn))/2 - v(vcm)
let vod = v(outp) - v(outn)

* last 8 clock periods, and the 8 periods that end 0.5 us earlier
let stop = time[length(time)-1]
let from = stop - 8*period
meas tran idd_avg avg i(vdd) from=$&from to=$&stop
meas tran cm_avg avg cm from=$&from to=$&stop
meas tran vod_avg avg vod from=$&from to=$&stop
let stop = stop - 0.5u
let from = from - 0.5u
meas tran idd_before avg i(vdd) from=$&from to=$&stop
meas tran cm_before avg cm from=$&from to=$&stop

let idd_ma = -1000*idd_avg
let cm_error_mv = 1000*cm_avg
let vod_mv = 1000*vod_avg
let idd_drift_pct = 100*(idd_avg - idd_before)/idd_avg
let cm_drift_mv = 1000*(cm_avg - cm_before)
print idd_ma cm_error_mv vod_mv idd_drift_pct cm_drift_mv
.endc
.end
