* miller_opamp open-loop differential AC, 2 pF per side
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

* differential drive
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
let pm_deg = 180 + phase_at_gbw
print gbw_mhz pm_deg
.endc
.end
