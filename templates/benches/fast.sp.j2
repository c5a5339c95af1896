* miller_opamp operating point, open-loop ac, noise and loop gain in one deck, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}

{% include 'benches/parts/supplies.sp.j2' %}

* dc feedback, differential only, open above 1 Hz; the inputs sit at vicm
efbp dcp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp dcp inn 1e9
efbn dcn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn dcn inp 1e9

* Every coupling element is a 1 F capacitor, open at dc, so both set-ups share one operating point. The deck
* starts in the open-loop set-up (the drive coupled, the feedback branches open at 0 F) and alter switches to
* the loop set-up after the noise analysis.

* differential drive, also the input that the noise is referred to
vdrive drive 0 dc 0 ac 1
edp dp 0 drive 0 0.5
edn dn 0 drive 0 -0.5
cdp dp inp 1
cdn dn inn 1

* feedback branches outp to inn and outn to inp, each through a probe (its + side towards the input,
* where its current source injects)
vprobep fp outp dc 0 ac 0
iprobep 0 fp dc 0 ac 0
cfbp fp inn 0
vproben fn outn dc 0 ac 0
iproben 0 fn dc 0 ac 0
cfbn fn inp 0

* common-mode loop by Blackman's impedance ratio at cmfb: T = Z(loop held) / Z(loop working) - 1,
* where the loop is held by a clamp on the output common mode that acts above 1 Hz only
icm 0 cmfb dc 0 ac 0
ecmsense cmsense 0 value={(v(outp)+v(outn))/2 - v(vcm)}
ccmsense cmsense cmac 1
rcmsense cmac 0 1
gclampp outp 0 cmac 0 0
gclampn outn 0 cmac 0 0

{% set pivots = true %}
* Sparse with the noise bench's pivots (below), since ngspice has no noise analysis with KLU
{% include 'benches/parts/servo.sp.j2' %}

.control
{% include 'benches/parts/op.sp.j2' %}
let idd_ma = -1000*i(vdd)
print idd_ma
let vocm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
print vocm_error_mv
show m : vds vdsat

* open-loop ac
ac dec 40 1 10g
let gain = v(outp)-v(outn)
let gain_mag = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac ac_gain_db find gain_mag at=10
meas ac ac_gbw_hz when gain_mag=0
meas ac ac_phase_at_gbw find gain_phase when gain_mag=0
let ac_gbw_mhz = ac_gbw_hz/1e6
* each margin's phase is folded into (-360, 0] deg as in the ac and loop benches
let ac_pm_deg = 180 + ac_phase_at_gbw - 360*ceil(ac_phase_at_gbw/360)
print ac_gbw_mhz ac_pm_deg

* input-referred noise, 1 kHz to 500 kHz
noise v(outp,outn) vdrive dec 40 1k 500k 1
let noise_vn_uvrms = 1e6*inoise_total
print noise_vn_uvrms
setplot previous
* dec 40 from 1 kHz puts 100 kHz at index 80
let noise_psd_1k_nv_rthz = 1e9*inoise_spectrum[0]
let noise_psd_100k_nv_rthz = 1e9*inoise_spectrum[80]
let noise_psd_100k_at_hz = frequency[80]
print noise_psd_1k_nv_rthz noise_psd_100k_nv_rthz noise_psd_100k_at_hz

* loop set-up: the drive decoupled and the feedback branches closed
alter vdrive acmag=0
alter cdp capacitance=0
alter cdn capacitance=0
alter cfbp capacitance=1
alter cfbn capacitance=1

* differential loop: probes driven in antiphase
alter vprobep acmag=1
alter vproben acmag=-1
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
meas ac loop_ugf_hz when loop_mag=0
meas ac loop_phase_at_ugf find loop_phase when loop_mag=0
let loop_ugf_mhz = loop_ugf_hz/1e6
let loop_pm_deg = 180 + loop_phase_at_ugf - 360*ceil(loop_phase_at_ugf/360)
print loop_ugf_mhz loop_pm_deg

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
let loop_cm_input_loop_db = db(cm_input_loop)
print loop_cm_input_loop_db

* common-mode feedback loop
alter iprobep acmag=0
alter iproben acmag=0
alter icm acmag=1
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
meas ac loop_cm_ugf_hz when cm_loop_mag=0
meas ac loop_cm_phase_at_ugf find cm_loop_phase when cm_loop_mag=0
let loop_cm_ugf_mhz = loop_cm_ugf_hz/1e6
let loop_cm_pm_deg = 180 + loop_cm_phase_at_ugf - 360*ceil(loop_cm_phase_at_ugf/360)
print loop_cm_ugf_mhz loop_cm_pm_deg
.endc
.end
