* miller_opamp power-up from zero with the CMFB clocks running, 2 pF per side
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param ramp=10u settle=20u period=31.25n edge=0.5n gap=0.5n

* supply ramp from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0

* references ramp with the supply. A reference that is up before vdd would forward-bias the n-well
* junctions of the transmission gates (source at vcm, bulk at vdd) and feed the supply from vcm.
vcm vcm 0 pwl(0 0 {ramp} {vcm})
vicm icm 0 pwl(0 0 {ramp} {vicm})
rinp icm inp 10k
rinn icm inn 10k

* non-overlapping clocks whose high level follows the supply
vck1 ck1 0 pulse(0 1 {gap/2} {edge} {edge} {period/2-2*edge-gap} {period})
vck2 ck2 0 pulse(0 1 {gap/2+period/2} {edge} {edge} {period/2-2*edge-gap} {period})
bph1 ph1 0 v=v(vdd)*v(ck1)
bph2 ph2 0 v=v(vdd)*v(ck2)

* cmfb is left open
xdut {{ ports | join(' ') }} miller_opamp
cl1 outp 0 2p
cl2 outn 0 2p

.tran 0.1n {ramp+settle} uic
.csparam period={period} ramp={ramp}

.control
run
let tstop = time[length(time)-1]
let tfrom = tstop - 8*period
meas tran idd_avg avg i(vdd) from=$&tfrom to=$&tstop
let cm = (v(outp)+v(outn))/2 - v(vcm)
meas tran cm_avg avg cm from=$&tfrom to=$&tstop
let idd_ma = -1000*idd_avg
let cm_error_mv = 1000*cm_avg
print idd_ma cm_error_mv
rusage totaltime
wrdata startup.txt v(vdd) i(vdd) v(outp) v(outn) v(xdut.vbn) v(xdut.vbp) v(xdut.st) v(cmfb) v(xdut.vctl)
.endc
.end
