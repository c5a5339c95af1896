* miller_opamp input-referred differential noise, 1 kHz to 500 kHz
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}

* supplies and clocks, ph1 held high
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 2p
cl2 outn 0 2p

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

* cmfb servo: output common mode to vcm at dc, open above 1 Hz
eservo servo 0 value={1.5 + 1.2*tanh(200*((v(outp)+v(outn))/2 - v(vcm)))}
lservo servo cmfb 1e9

* operating point: a 100 Gohm shunt on every node and a guess at the main nodes keep Newton from diverging
* through the servo loop, which can overflow the voltage coefficient of the kit's res_xhigh_po model and
* print an error; the shunt moves the gain by under 0.001 dB. The same model also admits a false operating
* point with rb at hundreds of kilovolts and the reference near zero current, which idd_ma shows
.option rshunt=1e11
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vicm} v(inn)={vicm} v(cmfb)=1.2
.nodeset v(xdut.vbn)=1.2 v(xdut.vbp)={vdd-1.3} v(xdut.tail)={vicm+1.2} v(xdut.x1)=1 v(xdut.x2)=1 v(xdut.vctl)=1.3
.nodeset v(xdut.z1)=1 v(xdut.z2)=1 v(xdut.rb)=0.2 v(xdut.st)=0.05

.control
op
let idd_ma = -1000*i(vdd)
print idd_ma
noise v(outp,outn) vdrive dec 40 1k 500k 1
print inoise_total
let vn_uvrms = 1e6*inoise_total
print vn_uvrms
setplot noise1
* dec 40 from 1 kHz puts 100 kHz at index 80
let psd_1k_nv_rthz = 1e9*inoise_spectrum[0]
let psd_100k_nv_rthz = 1e9*inoise_spectrum[80]
let psd_100k_at_hz = frequency[80]
print psd_1k_nv_rthz psd_100k_nv_rthz psd_100k_at_hz
.endc
.end
