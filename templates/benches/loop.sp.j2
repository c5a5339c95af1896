* miller_opamp loop gain in unity feedback by Tian probes in both feedback branches, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param probe_v=1 probe_i=0 probe_sign=-1 cm_i=0 cm_clamp=0

{% include 'benches/parts/supplies.sp.j2' %}

* feedback branches outp to inn and outn to inp, each through a probe (its + side towards the input,
* where its current source injects) and a 1 F
* capacitor that holds vcm - vicm, an ac short with a dc source in series
vprobep fp outp dc 0 ac {probe_v}
iprobep 0 fp dc 0 ac {probe_i}
cfbp fp inn 1
vproben fn outn dc 0 ac {probe_sign*probe_v}
iproben 0 fn dc 0 ac {probe_sign*probe_i}
cfbn fn inp 1

* dc path of the feedback, differential only, open above 1 Hz; the inputs sit at vicm
efbp dcp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp dcp inn 1e9
efbn dcn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn dcn inp 1e9

* common-mode loop by Blackman's impedance ratio at cmfb: T = Z(loop held) / Z(loop working) - 1,
* where the loop is held by a clamp on the output common mode that acts above 1 Hz only
icm 0 cmfb dc 0 ac {cm_i}
ecmsense cmsense 0 value={(v(outp)+v(outn))/2 - v(vcm)}
ccmsense cmsense cmac 1
rcmsense cmac 0 1
gclampp outp 0 cmac 0 {cm_clamp*1e3}
gclampn outn 0 cmac 0 {cm_clamp*1e3}

{% set klu = true %}
{% include 'benches/parts/servo.sp.j2' %}

.control
{% include 'benches/parts/op.sp.j2' %}
let idd_ma = -1000*i(vdd)
print idd_ma

* The probes and the clamp are switched by alter, which keeps the circuit and its pinned operating-point
* guesses, where a reset would set the circuit up again from the deck.
* differential loop: probes driven in antiphase
alter vprobep acmag=1
alter iprobep acmag=0
alter vproben acmag=-1
alter iproben acmag=0
ac dec 40 100k 10g
set sweep1 = $curplot
let a = (i(vprobep) - i(vproben))/2
let b = (v(fp) - v(fn))/2
alter vprobep acmag=0
alter iprobep acmag=1
alter vproben acmag=0
alter iproben acmag=-1
ac dec 40 100k 10g
set sweep2 = $curplot
let c = ({$sweep2}.i(vprobep) - {$sweep2}.i(vproben))/2
let d = ({$sweep2}.v(fp) - {$sweep2}.v(fn))/2
let loop = -1/(1 - 1/(2*({$sweep1}.a*d - {$sweep1}.b*c) + {$sweep1}.b + c))
let loop_mag = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_mag=0
meas ac phase_at_ugf find loop_phase when loop_mag=0
let ugf_mhz = ugf_hz/1e6
* the phase is folded into (-360, 0] deg, so that a crossing which cph carries past 0 deg from a start near
* 180 deg (a loop that works against itself at low frequency, as on the quarter-Miller copy) reads as a lost
* margin and not as one of about 350 deg
let pm_deg = 180 + phase_at_ugf - 360*ceil(phase_at_ugf/360)
print ugf_mhz pm_deg
write run.raw loop

* input common-mode return ratio: probes driven in phase, at 1 MHz
alter vprobep acmag=1
alter iprobep acmag=0
alter vproben acmag=1
alter iproben acmag=0
ac lin 1 1meg 1meg
set sweep3 = $curplot
let a = (i(vprobep) + i(vproben))/2
let b = (v(fp) + v(fn))/2
alter vprobep acmag=0
alter iprobep acmag=1
alter vproben acmag=0
alter iproben acmag=1
ac lin 1 1meg 1meg
set sweep4 = $curplot
let c = ({$sweep4}.i(vprobep) + {$sweep4}.i(vproben))/2
let d = ({$sweep4}.v(fp) + {$sweep4}.v(fn))/2
let cm_input_loop = -1/(1 - 1/(2*({$sweep3}.a*d - {$sweep3}.b*c) + {$sweep3}.b + c))
let cm_input_loop_db = db(cm_input_loop)
print cm_input_loop_db

* common-mode feedback loop
alter vprobep acmag=0
alter iprobep acmag=0
alter vproben acmag=0
alter iproben acmag=0
alter icm acmag=1
alter gclampp gain=0
alter gclampn gain=0
ac dec 40 100k 10g
set sweep5 = $curplot
let z_working = v(cmfb)
alter gclampp gain=1e3
alter gclampn gain=1e3
ac dec 40 100k 10g
set sweep6 = $curplot
let cm_loop = {$sweep6}.v(cmfb)/{$sweep5}.z_working - 1
let cm_loop_mag = db(cm_loop)
let cm_loop_phase = 180/pi*cph(cm_loop)
meas ac cm_ugf_hz when cm_loop_mag=0
meas ac cm_phase_at_ugf find cm_loop_phase when cm_loop_mag=0
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_pm_deg = 180 + cm_phase_at_ugf - 360*ceil(cm_phase_at_ugf/360)
print cm_ugf_mhz cm_pm_deg
.endc
.end
