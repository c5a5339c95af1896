* miller_opamp input-referred differential noise, 1 kHz to 500 kHz
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}

{% include 'benches/parts/supplies.sp.j2' %}

* dc feedback, differential only, open above 1 Hz; the inputs sit at vicm
efbp fbp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp fbp inn 1e9
efbn fbn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn fbn inp 1e9

* vdrive is the differential input voltage itself, so the noise is referred to inp - inn
vdrive drive 0 dc 0 ac 1
edp dp 0 drive 0 0.5
edn dn 0 drive 0 -0.5
cdp dp inp 1
cdn dn inn 1

{% set pivots = true %}
{% include 'benches/parts/servo.sp.j2' %}

.control
{% include 'benches/parts/op.sp.j2' %}
let idd_ma = -1000*i(vdd)
print idd_ma
noise v(outp,outn) vdrive dec 40 1k 500k 1
print inoise_total
let vn_uvrms = 1e6*inoise_total
print vn_uvrms
setplot previous
* dec 40 from 1 kHz puts 100 kHz at index 80
let psd_1k_nv_rthz = 1e9*inoise_spectrum[0]
let psd_100k_nv_rthz = 1e9*inoise_spectrum[80]
let psd_100k_at_hz = frequency[80]
print psd_1k_nv_rthz psd_100k_nv_rthz psd_100k_at_hz
write run.raw inoise_spectrum
.endc
.end
