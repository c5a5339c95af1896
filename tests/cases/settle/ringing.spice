* behavioural fully differential amplifier with the op-amp's ports: the single-pole model with a lightly damped
* tank added to its output, so that the closed loop rings through its final value
* On both the settle and the integrator bench ring_hz puts a zero crossing of the ring within 0.3 ns of 12 ns,
* where the error reads about 0.05 %, while the ring's next peak in the integrating phase reaches about 0.2 %.
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb params: gbw=300e6 ring_hz=168e6 ring_q=20
+ ring_share=0.12
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
gstage 0 x1 inp inn 1e-3
rstage x1 0 1e7
cstage x1 0 {1e-3/(6.283185307179586*gbw)}

* parallel tank driven from x1: ring_share times a band-pass of x1, added to the output
gring 0 y x1 0 {ring_share/1k}
rring y 0 1k
cring y 0 {ring_q/(6.283185307179586*ring_hz*1k)}
lring y 0 {1k/(6.283185307179586*ring_hz*ring_q)}
eoutp outp vcm poly(2) x1 0 y 0 0 0.5 0.5
eoutn outn vcm poly(2) x1 0 y 0 0 -0.5 -0.5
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
