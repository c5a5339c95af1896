* behavioural fully differential two-stage Miller amplifier with the op-amp's ports
* differential half circuit: gm1 0.5 mS into 200 kohm and 0.2 pF, gm2 2 mS into 35 kohm and 0.3 pF (the bench
* adds 2 pF), and 1 kohm in series with 1 pF from x to the output; the output common mode falls by 0.1 V
* for each volt on cmfb, about vcm
* Half of the first-stage load lies between x1 and x2, so the common mode sees 400 kohm. Two identical
* uncoupled halves give every root twice, and pz's pole search gives up on double roots
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
g1p x1 0 inp inn 0.25m
g1n x2 0 inn inp 0.25m
r1p x1 0 400k
r1n x2 0 400k
r1 x1 x2 800k
c1p x1 0 0.2p
c1n x2 0 0.2p

g2p outp vcm x1 0 2m
g2n outn vcm x2 0 2m
r2p outp level 35k
r2n outn level 35k
elevel level vcm cmfb 0 -0.1
c2p outp 0 0.3p
c2n outn 0 0.3p

rzp x1 z1 1k
ccp z1 outp 1p
rzn x2 z2 1k
ccn z2 outn 1p
rcmfb cmfb 0 1g

* nodes that the benches' .nodeset lines name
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
