* behavioural fully differential single-pole amplifier with the op-amp's ports
* dc gain 1e4 and gbw as the parameter, 0.2 pF from each input to ground, outputs ideal about vcm
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb params: gbw=100e6
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
gstage 0 x1 inp inn 1e-3
rstage x1 0 1e7
cstage x1 0 {1e-3/(6.283185307179586*gbw)}
eoutp outp vcm x1 0 0.5
eoutn outn vcm x1 0 -0.5
cinp inp 0 0.2p
cinn inn 0 0.2p
rcmfb cmfb 0 1g

* nodes that the benches' .nodeset lines name
rx2 x2 0 1k
rz1 z1 0 1k
rz2 z2 0 1k
rvbn vbn 0 1k
rvbp vbp 0 1k
rtail tail 0 1k
rvctl vctl 0 1k
rrb rb 0 1k
rst st 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rb1 b1 0 1k
rb2 b2 0 1k
rph1b ph1b 0 1k
rph2b ph2b 0 1k
.ends miller_opamp
