* miller_opamp stage gains, poles and zero of the open-loop differential gain, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}

{% include 'benches/parts/supplies.sp.j2' %}
{% if hold is not defined %}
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
let idd_ma = -1000*i(vdd)
let vid_op = v(inp) - v(inn)
let cmfb_op = v(cmfb)
print idd_ma vid_op cmfb_op

ac dec 40 10 10g
let vid = v(inp) - v(inn)
let vx = v(xdut.x1) - v(xdut.x2)
let gain = (v(outp) - v(outn))/vid
let gain_mag = db(gain)
let stage1_mag = db(vx/vid)
let stage2_mag = db((v(outp) - v(outn))/vx)
meas ac gain_db find gain_mag at=10
meas ac stage1_gain_db find stage1_mag at=10
meas ac stage2_gain_db find stage2_mag at=10
print gain_db stage1_gain_db stage2_gain_db
write run.raw gain
.endc
{% else %}
* open-loop copy at the closed-loop run's operating point, inputs and cmfb held by sources; the 1 F, 1e9 H
* and servo of the closed-loop run put natural frequencies near zero, which the pole-zero search does not
* survive (it stops with "input signal is shorted" or returns hundreds of false roots)
vholdp holdp 0 {vicm}
rholdp holdp inp 1
vholdn holdn 0 {vicm}
rholdn holdn inn 1
vholdc cmfb 0 {{ hold.cmfb }}
.csparam vicm={vicm} cmfb_base={{ hold.cmfb }} vid_base={{ hold.vid }} nudge=1e-5

.control
* Without the node shunt of the closed-loop run the output common mode moves by up to some 200 mV at
* the held cmfb, so cmfb and the input difference are set again by Newton steps on the output common
* mode and difference. The shunt itself cannot stay, because pz then loses the second pole. The steps
* are carried as variables, which keep six digits, so they are offsets from the full-precision bases.
set cmfb_shift = 0
set vid_shift = 0
repeat 3
  let level = cmfb_base + ($cmfb_shift)
  let side = vid_base + ($vid_shift)
  alter vholdc dc = level
  let drive = vicm + side/2
  alter vholdp dc = drive
  let drive = vicm - side/2
  alter vholdn dc = drive
  op
  let cm = (v(outp) + v(outn))/2 - v(vcm)
  let dm = v(outp) - v(outn)
  set cm = "$&cm"
  set dm = "$&dm"

  let level = cmfb_base + ($cmfb_shift) + nudge
  alter vholdc dc = level
  op
  let slope = ((v(outp) + v(outn))/2 - v(vcm) - ($cm))/nudge
  set cm_slope = "$&slope"

  let level = cmfb_base + ($cmfb_shift)
  let side = vid_base + ($vid_shift) + nudge
  alter vholdc dc = level
  let drive = vicm + side/2
  alter vholdp dc = drive
  let drive = vicm - side/2
  alter vholdn dc = drive
  op
  let slope = (v(outp) - v(outn) - ($dm))/nudge
  let shift = $cmfb_shift - ($cm)/($cm_slope)
  set cmfb_shift = "$&shift"
  let shift = $vid_shift - ($dm)/slope
  set vid_shift = "$&shift"
end
let level = cmfb_base + ($cmfb_shift)
let side = vid_base + ($vid_shift)
alter vholdc dc = level
let drive = vicm + side/2
alter vholdp dc = drive
let drive = vicm - side/2
alter vholdn dc = drive

op
let idd_ma = -1000*i(vdd)
let vod_op_mv = 1000*(v(outp) - v(outn))
let vocm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
print idd_ma vod_op_mv vocm_error_mv
pz inp inn outp outn vol pz
print all
.endc
{% endif %}
.end
