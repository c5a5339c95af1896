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
.csparam vicm={vicm} cmfb_op={{ hold.cmfb }} vid_op={{ hold.vid }}
{%- macro solve() %}
alter vholdc dc = const.level
let const.drive = vicm + const.side/2
alter vholdp dc = const.drive
let const.drive = vicm - const.side/2
alter vholdn dc = const.drive
op
let const.cm = (v(outp) + v(outn))/2 - v(vcm)
let const.dm = v(outp) - v(outn)
{%- endmacro %}
{%- macro search(value, error, span, what) %}
* {{ value }} against the sign of {{ error }}: a window about the last value, widened up to three times until
* {{ error }} changes sign across it, then {{ bisections }} bisections
let const.centre = const.{{ value }}
let const.span = {{ span }}
set bracketed = 0
repeat 4
  if $bracketed = 0
    let const.{{ value }} = const.centre - const.span
    {{- solve() | indent(4) }}
    let const.low_error = const.{{ error }}
    let const.{{ value }} = const.centre + const.span
    {{- solve() | indent(4) }}
    if const.low_error * const.{{ error }} le 0
      set bracketed = 1
    else
      let const.span = 8 * const.span
    end
  end
end
if $bracketed = 0
  echo "error: the open-loop copy's {{ what }} keeps its sign within {{ '%g' % (span * 512) }} V of its start"
  quit 1
end
let const.low = const.centre - const.span
let const.high = const.centre + const.span
repeat {{ bisections }}
  let const.{{ value }} = (const.low + const.high)/2
  {{- solve() | indent(2) }}
  if const.low_error * const.{{ error }} gt 0
    let const.low = const.{{ value }}
  else
    let const.high = const.{{ value }}
  end
end
let const.{{ value }} = (const.low + const.high)/2
{%- endmacro %}
{%- set bisections = 40 %}

.control
* The closed-loop run gives cmfb only within Newton's tolerance (0.1 %, about 1 mV), and the copy has no node
* shunt, while its output common mode moves some 11 V for each mV on cmfb. So cmfb, and then the input
* difference, are found again by bisection on the sign of the output common mode and difference, twice over.
* Newton steps on the same errors start from a rail, where the slope is a small part of its linear value,
* and can run from rail to rail until cmfb leaves the supply.

* The search keeps its values in the constants' plot, which every later plot sees. There they keep full
* precision, where a variable keeps six digits, and only a vector made there can be set from another plot.
setplot const
let level = cmfb_op
let side = vid_op
let centre = 0
let span = 0
let low = 0
let high = 0
let low_error = 0
let drive = 0
let cm = 0
let dm = 0
{%- for round in range(2) %}
{{ search("level", "cm", 0.01, "output common mode over cmfb") }}
{{ search("side", "dm", 0.001, "output difference over the input difference") }}
{%- endfor %}
{{ solve() }}
let idd_ma = -1000*i(vdd)
let vod_op_mv = 1000*(v(outp) - v(outn))
let vocm_error_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
let cmfb_held = const.level
let vid_held = const.side
print idd_ma vod_op_mv vocm_error_mv cmfb_held vid_held

* Zeros and poles are found in analyses of their own. In one pz run for both, ngspice returned three of the
* eight zeros at tt and left five poles without the zeros that cancel them in the differential gain.
pz inp inn outp outn vol zer
print all
pz inp inn outp outn vol pol
print all
.endc
{% endif %}
.end
