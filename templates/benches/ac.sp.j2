* miller_opamp open-loop differential AC, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}

{% include 'benches/parts/supplies.sp.j2' %}

* dc feedback, differential only, open above 1 Hz; the inputs sit at vicm
efbp fbp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp fbp inn 1e9
efbn fbn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn fbn inp 1e9

* differential drive
vdrive drive 0 dc 0 ac 1
edp dp 0 drive 0 0.5
edn dn 0 drive 0 -0.5
cdp dp inp 1
cdn dn inn 1

{% set klu = true %}
{% include 'benches/parts/servo.sp.j2' %}

.control
{% include 'benches/parts/op.sp.j2' %}
{%- if probe is defined %}
{%- for node in probe %}
let node_{{ node }} = v(xdut.{{ node }})
{%- endfor %}
print{% for node in probe %} node_{{ node }}{% endfor %}
{%- else %}
let idd_ma = -1000*i(vdd)
print idd_ma
let vocm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
print vocm_error_mv
show m : vds vdsat

ac dec 40 1 10g
let gain = v(outp)-v(outn)
let gain_mag = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac gain_db find gain_mag at=10
meas ac gbw_hz when gain_mag=0
meas ac phase_at_gbw find gain_phase when gain_mag=0
let gbw_mhz = gbw_hz/1e6
* the phase is folded into (-360, 0] deg, so that a crossing which cph carries past 0 deg from a start near
* 180 deg (a loop that works against itself at low frequency, as on the quarter-Miller copy) reads as a lost
* margin and not as one of about 350 deg
let pm_deg = 180 + phase_at_gbw - 360*ceil(phase_at_gbw/360)
print gbw_mhz pm_deg
write run.raw gain
{%- endif %}
.endc
.end
