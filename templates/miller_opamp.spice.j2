* miller_opamp: fully differential two-stage Miller op-amp with a VGS/R reference and switched-capacitor CMFB
* rendered from templates/miller_opamp.spice.j2 and {{ source }}
{%- macro mos(name, d, g, s, b) %}
{%- set dev = devices[name] %}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ dev.kind }}_g5v0d10v5 w={{ dev.w }} l={{ dev.l }} nf={{ dev.nf }}
{%- endmacro %}
{%- macro res(name, a, b) %}
{%- set dev = devices[name] %}
x{{ name }} {{ a }} {{ b }} vss sky130_fd_pr__res_xhigh_po w={{ dev.w }} l={{ dev.l }}
{%- endmacro %}
{%- macro cap(name, top, bottom) %}
{%- set dev = devices[name] %}
x{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ dev.w }} l={{ dev.l }}
{%- endmacro %}
.subckt miller_opamp {{ ports | join(' ') }}

* reference: the current through rb is the gate-source voltage of mb5 over rb
{{- mos('mb4', 'vbp', 'vbp', 'vdd', 'vdd') }}
{{- mos('mb2', 'vbp', 'vg', 'rb', 'vss') }}
{{- res('rb', 'rb', 'vss') }}
{{- mos('mb5', 'vg', 'rb', 'vss', 'vss') }}
{{- mos('mb6', 'vg', 'vbp', 'vdd', 'vdd') }}
{{- mos('mb3', 'vbn', 'vbp', 'vdd', 'vdd') }}
{{- mos('mb1', 'vbn', 'vbn', 'vss', 'vss') }}

* start-up
{{- mos('ms1', 'st', 'vss', 'vdd', 'vdd') }}
{{- mos('ms2', 'st', 'vg', 'vss', 'vss') }}
{{- mos('ms3', 'vbp', 'st', 'vbn', 'vss') }}

* first stage
{{- mos('m5', 'tail', 'vbp', 'vdd', 'vdd') }}
{{- mos('m1', 'x1', 'inp', 'tail', 'vdd') }}
{{- mos('m2', 'x2', 'inn', 'tail', 'vdd') }}
{{- mos('md1', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{- mos('md2', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{- mos('md3', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{- mos('md4', 'vdd', 'vdd', 'vdd', 'vdd') }}
{{- mos('m3', 'x1', 'vctl', 'vss', 'vss') }}
{{- mos('m4', 'x2', 'vctl', 'vss', 'vss') }}

* second stage
{{- mos('m6', 'outp', 'x1', 'vss', 'vss') }}
{{- mos('m7', 'outn', 'x2', 'vss', 'vss') }}
{{- mos('m8', 'outp', 'vbp', 'vdd', 'vdd') }}
{{- mos('m9', 'outn', 'vbp', 'vdd', 'vdd') }}

* miller compensation: mz1 and mz2 work in triode with the overdrive of m6 at its current density, so their
* resistance tracks 1/gm of m6; mza and mzb replicate the gate of m6 and stack the overdrive on it
{{- mos('mbz', 'vz', 'vbp', 'vdd', 'vdd') }}
{{- mos('mza', 'vz', 'vz', 'vzm', 'vss') }}
{{- mos('mzb', 'vzm', 'vzm', 'vss', 'vss') }}
{{- mos('mz1', 'x1', 'vz', 'z1', 'vss') }}
{{- cap('cc1', 'z1', 'outp') }}
{{- mos('mz2', 'x2', 'vz', 'z2', 'vss') }}
{{- cap('cc2', 'z2', 'outn') }}

* common-mode control: vctl falls as cmfb rises
{{- mos('m15', 'vctl', 'vbp', 'vdd', 'vdd') }}
{{- mos('m13', 'vctl', 'cmfb', 'vss', 'vss') }}
{{- mos('m12', 'vctl', 'vctl', 'vss', 'vss') }}

* switched-capacitor sensing
{{- cap('cs1', 'cmfb', 'outp') }}
{{- cap('cs2', 'cmfb', 'outn') }}
{{- cap('cr1', 't1', 'b1') }}
{{- cap('cr2', 't2', 'b2') }}
{{- mos('sv1n', 'b1', 'ph1', 'vcm', 'vss') }}
{{- mos('sv1p', 'b1', 'ph1b', 'vcm', 'vdd') }}
{{- mos('sv2n', 'b2', 'ph1', 'vcm', 'vss') }}
{{- mos('sv2p', 'b2', 'ph1b', 'vcm', 'vdd') }}
{{- mos('sb1', 't1', 'ph1', 'vbn', 'vss') }}
{{- mos('sb2', 't2', 'ph1', 'vbn', 'vss') }}
{{- mos('so1n', 'b1', 'ph2', 'outp', 'vss') }}
{{- mos('so1p', 'b1', 'ph2b', 'outp', 'vdd') }}
{{- mos('so2n', 'b2', 'ph2', 'outn', 'vss') }}
{{- mos('so2p', 'b2', 'ph2b', 'outn', 'vdd') }}
{{- mos('sc1', 't1', 'ph2', 'cmfb', 'vss') }}
{{- mos('sc2', 't2', 'ph2', 'cmfb', 'vss') }}

* complementary clocks
{{- mos('mi1n', 'ph1b', 'ph1', 'vss', 'vss') }}
{{- mos('mi1p', 'ph1b', 'ph1', 'vdd', 'vdd') }}
{{- mos('mi2n', 'ph2b', 'ph2', 'vss', 'vss') }}
{{- mos('mi2p', 'ph2b', 'ph2', 'vdd', 'vdd') }}
.ends miller_opamp
