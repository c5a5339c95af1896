* miller_opamp in the first SC integrator of the modulator at 32 MHz, 1 V differential step, integrating phase held
.param vdd=3.3 vcm={{ design.vcm }} vicm={{ design.vicm }}
.param period={{ timing.period_ns }}n edge={{ timing.edge_ns }}n gap={{ timing.gap_ns }}n high={period/2-2*edge-gap}
.param cycles={{ timing.cycles }} hold={{ timing.hold_ns }}n window={{ timing.window_ns }}n
.param cstep={(cycles-1)*period+high+edge}
.param start={cycles*period-edge}
.param stop={start+hold}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vicm icm 0 {vicm}

* The integrator integrates in ph1 and samples in ph2. The block's ph2 puts its CMFB refresh capacitors on
* the outputs, so they share charge while the input is sampled, and stay off the outputs while the charge is
* moved into cf. ph1 is high at t = 0, runs for the set number of cycles and then stays high from start on.
vph1 ph1 0 pwl({{ clocks.ph1 }})
vph2 ph2 0 pwl({{ clocks.ph2 }})
vph1b ph1b 0 pwl({{ clocks.ph1b }})
vph2b ph2b 0 pwl({{ clocks.ph2b }})

* input: vicm on both sides, then 0.5 V a side from cstep, which falls in the last sampling phase
vdiff diff 0 pwl(0 0 {cstep} 0 {cstep+edge} 1)
einp vinp 0 icm 0 1
einn vinn 0 icm 0 1
esp sigp vinp diff 0 0.5
esn sign vinn diff 0 -0.5

* switches: thick-oxide transmission gates of the kit, {{ switch.n_w }}/{{ switch.l }} um n and {{ switch.p_w }}/{{ switch.l }} um p
{%- macro gate(name, a, b, on) %}
xn{{ name }} {{ a }} {{ on }} {{ b }} vss sky130_fd_pr__nfet_g5v0d10v5 w={{ switch.n_w }} l={{ switch.l }} nf=1
xp{{ name }} {{ a }} {{ on }}b {{ b }} vdd sky130_fd_pr__pfet_g5v0d10v5 w={{ switch.p_w }} l={{ switch.l }} nf=1
{%- endmacro %}

* per side: sample the input onto cs in ph2 with its op-amp plate at vicm, then in ph1 move the input plate
* to vicm and the op-amp plate to the summing node
{{- gate('s1p', 'sigp', 'ap', 'ph2') }}
{{- gate('s2p', 'ap', 'icm', 'ph1') }}
{{- gate('s3p', 'bp', 'icm', 'ph2') }}
{{- gate('s4p', 'bp', 'inp', 'ph1') }}
{{- gate('s1n', 'sign', 'an', 'ph2') }}
{{- gate('s2n', 'an', 'icm', 'ph1') }}
{{- gate('s3n', 'bn', 'icm', 'ph2') }}
{{- gate('s4n', 'bn', 'inn', 'ph1') }}

* capacitors of the design file as MIM squares at the typical corner ({{ caps.cs_pf }} pF and {{ caps.cf_pf }} pF),
* top plate towards the op-amp
xcsp bp ap sky130_fd_pr__cap_mim_m3_1 w={{ caps.cs_side }} l={{ caps.cs_side }}
xcsn bn an sky130_fd_pr__cap_mim_m3_1 w={{ caps.cs_side }} l={{ caps.cs_side }}
xcfp inp outn sky130_fd_pr__cap_mim_m3_1 w={{ caps.cf_side }} l={{ caps.cf_side }}
xcfn inn outp sky130_fd_pr__cap_mim_m3_1 w={{ caps.cf_side }} l={{ caps.cf_side }}

* load of each output: the second integrator's sampling capacitor ({{ load.next_pf }} pF a side) and the
* comparators' inputs ({{ load.comparator_pf }} pF), held at no less than {{ load.least_pf }} pF, so {{ load.pf }} pF
xlp outp 0 sky130_fd_pr__cap_mim_m3_1 w={{ load.side }} l={{ load.side }}
xln outn 0 sky130_fd_pr__cap_mim_m3_1 w={{ load.side }} l={{ load.side }}

xdut {{ ports | join(' ') }} miller_opamp

* The summing nodes have no dc path, so a differential feedback through 1e9 H sets them at the operating point
* and carries no current change within the run.
efbp fbp 0 value={vicm + (v(outp)-v(outn))/2}
lfbp fbp inn 1e9
efbn fbn 0 value={vicm - (v(outp)-v(outn))/2}
lfbn fbn inp 1e9

{% include 'benches/parts/servo.sp.j2' %}

* a 0.1 % read is 0.5 mV of the 0.5 V output step, so the tolerance is tightened from 1e-3
.option reltol=1e-4
.csparam period={period} start={start} stop={stop} window={window} edge={edge} phase={high+edge}

.control
{% include 'benches/parts/op.sp.j2' %}
tran 20p $&stop 0 {{ max_step }}
rusage time
write run.raw v(outp) v(outn) v(ph1) v(ph2) v(inp) v(inn)
let vod = v(outp) - v(outn)
let cm = (v(outp)+v(outn))/2 - v(vcm)

* the integrating phase starts where ph1 crosses half the supply, and in a normal period ends where it
* crosses it again on its fall
let begin = start + edge/2
let at_window = begin + window
let at_end = begin + phase
let from = begin - period
meas tran cm_error avg cm from=$&from to=$&begin
meas tran vod_before find vod at=$&begin
meas tran vod_window find vod at=$&at_window
meas tran vod_phase_end find vod at=$&at_end
let before_end = stop - 50n
meas tran vod_late find vod at=$&before_end
let vod_end = vod[length(vod)-1]
let swing = vod_end - vod_before
let vod_step_mv = 1000*swing
let drift_pct = 100*abs(vod_late - vod_end)/abs(swing)
let cm_error_mv = 1000*cm_error

* worst error from the window to the end of a normal integrating phase, because the output can ring
* through its final value near the window. meas max reads only the samples in between, so the two ends
* are taken from their own find measures.
let err = abs(vod - vod_end)
meas tran err_inside max err from=$&at_window to=$&at_end
let err_window = abs(vod_window - vod_end)
let err_phase_end = abs(vod_phase_end - vod_end)
let err_ends = (err_window + err_phase_end + abs(err_window - err_phase_end))/2
let err_worst = (err_inside + err_ends + abs(err_inside - err_ends))/2
let error_pct = 100*err_worst/abs(swing)
let error_at_12ns_pct = 100*err_window/abs(swing)

* wrong-way excursion: against the sense of the final step
let sense = 2*(swing gt 0) - 1
let wrong = -sense*(vod - vod_before)
meas tran wrong_most max wrong from=$&begin to=$&stop
let kick_mv = 500*(wrong_most + abs(wrong_most))
print vod_step_mv error_pct error_at_12ns_pct kick_mv drift_pct cm_error_mv
.endc
.end
