* supplies and clocks, ph1 held high
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vph1 ph1 0 {vdd}
vph2 ph2 0 0

xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 2p
cl2 outn 0 2p