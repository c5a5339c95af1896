* behavioural fully differential two-pole amplifier with its inputs swapped, so that feedback meant to be
* negative is positive: two_pole_model.spice otherwise, so the loop still crosses 0 dB at 129.9 MHz, 180 deg from
* where that model crosses with 60.0 deg of margin
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
egain n1 0 inn inp 1e4
rpole1 n1 n2 1k
cpole1 n2 0 {1/(6.283185307179586*15e3*1e3)}
ebuffer n3 0 n2 0 1
rpole2 n3 n4 1k
cpole2 n4 0 {1/(6.283185307179586*225e6*1e3)}
eoutp outp vcm n4 0 0.5
eoutn outn vcm n4 0 -0.5
rcmfb cmfb 0 1g
.ends miller_opamp
