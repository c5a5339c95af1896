* miller_opamp, extracted by Magic
.subckt miller_opamp vdd vss inp inn outp outn vcm ph1 ph2 cmfb
X0 tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=128 l=2 nf=16
X1 x1 inp tail__p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=24
X2 x2 inn tail__p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=24
X3 x1 vctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4
X4 x2 vctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4
X5 outp x1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.6 nf=6
X6 outn x2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.6 nf=6
X7 outp__m8 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=30
X8 outn vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2 nf=30
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1
X10 b1 ph2 outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
X11 b1 ph2b__s1 outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1
X12 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5
+ w=16 l=2 nf=2
X13 vctl cmfb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1
X14 rb vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=6
Rw0 tail tail__p1 1.21
Rw1 tail tail__p2 1.07
Rw2 outp outp__m8 0.84
Cw0 outp 0 1.52e-15
Cw1 x1 vss 3.1e-15
.ends miller_opamp
