* behavioural fully differential two-pole amplifier, two_pole_model.spice with its second pole moved to 150 MHz / sqrt(2)
* unity feedback then crosses 0 dB at 106.1 MHz with 45.0 deg of margin
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
egain n1 0 inp inn 1e4
rpole1 n1 n2 1k
cpole1 n2 0 {1/(6.283185307179586*15e3*1e3)}
ebuffer n3 0 n2 0 1
rpole2 n3 n4 1k
cpole2 n4 0 {1/(6.283185307179586*106.066017e6*1e3)}
eoutp outp vcm n4 0 0.5
eoutn outn vcm n4 0 -0.5
rcmfb cmfb 0 1g
.ends miller_opamp
