* behavioural fully differential two-pole amplifier with the op-amp's ports and 200 ohm in series with each output
* gbw 150 MHz and second pole 225 MHz, and the 2 pF loads of the bench add a pole at 398 MHz
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
* a supply load, so that the benches' operating-point check finds the reference on
rsupply vdd vss 3k
egain n1 0 inp inn 1e4
rpole1 n1 n2 1k
cpole1 n2 0 {1/(6.283185307179586*15e3*1e3)}
ebuffer n3 0 n2 0 1
rpole2 n3 n4 1k
cpole2 n4 0 {1/(6.283185307179586*225e6*1e3)}
eoutp sourcep vcm n4 0 0.5
eoutn sourcen vcm n4 0 -0.5
routp sourcep outp 200
routn sourcen outn 200
rcmfb cmfb 0 1g
.ends miller_opamp
