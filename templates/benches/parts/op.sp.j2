* operating point: where Newton and gmin stepping land on a false state (the output common mode away from
* vcm or the reference off) or fail, it is solved again with gmin raised, and then by source stepping; op_tries
* gives the number of solves. The gmin that worked stays for every later analysis as the parameter op_gmin,
* since a reset drops options set here; source stepping is set again after each reset below.
* Where Newton, gmin and source stepping all fail, ngspice falls back on a transient operating point, cut
* here to 1 us in 20 ns steps (the setting holds across resets). It cannot be switched off, since a solve that
* fails is an ngspice error, and the point it lands on is false, since the 1 GH inductors of the servo and of
* the feedback do not move in that time; it is judged below like any other. With KLU (servo.sp.j2) no run
* of sign-off reaches it; before, the tail_halved copy did, and one such run outlasted 30 minutes in the
* project's CI (design review R19, R20).
* Each check asks for a good point, so a vector left over from an earlier plot cannot pass it.
optran 1 1 1 20n 1u 0
{%- macro check(extra) %}
set op_ok = 0
let op_good = abs((v(outp)+v(outn))/2 - v(vcm)) lt 0.05 and {{ extra }}
if op_good
  set op_ok = 1
end
{%- endmacro %}
{#- a solve again from the present guesses, with source stepping where the third try needed it -#}
{%- macro again() -%}
reset
if $op_tries = 3
  option gminsteps=0
end
op
{%- endmacro %}
set op_tries = 1
op
{{- check("-i(vdd) gt 0.2m") }}
if $op_ok = 0
  set op_tries = 2
  alterparam op_gmin=1e-10
  reset
  op
  {{- check("-i(vdd) gt 0.2m") | indent(2) }}
  if $op_ok = 0
    set op_tries = 3
    alterparam op_gmin=1e-12
    reset
    option gminsteps=0
    op
  end
end
echo "op_tries = $op_tries"
* move the guesses of the bench's nodes (servo.sp.j2) to this point and solve again from it; every later
* analysis starts there too. Where that solve fails or lands elsewhere, the first guesses come back and the
* point is solved as at first; pinned is 1 where the moved guesses stay. The block's inner nodes are moved
* through their nodesets (servo.sp.j2); guide nodes, tried before for them, made the solve from the answer fail
* on the extracted tail_halved copy at tt, 3.0 V, 85 C (design review R18).
{%- from 'benches/parts/guesses.j2' import pinned %}
{%- macro move() %}
{% for node in pinned -%}
let guess = v({{ node }})
alterparam guess_{{ node }}=$&guess
{% endfor -%}
{% if inner is defined and inner -%}
{% for node in inner -%}
let guess = v(xdut.{{ node }})
alterparam inner_{{ node }}=$&guess
{% endfor -%}
{% endif -%}
{%- endmacro %}
{{- move() }}
let idd_first = -i(vdd)
set first = $curplot
{{ again() }}
set pinned = 1
{{- check("abs(-i(vdd) - {$first}.idd_first) lt 1u") }}
if $op_ok = 0
  set pinned = 0
  {% for node, first in pinned.items() -%}
  alterparam guess_{{ node }}={{ first }}
  {% endfor -%}
  {% if inner is defined and inner -%}
  {% from 'benches/parts/guesses.j2' import plane -%}
  {% for node, line in inner.items() -%}
  alterparam inner_{{ node }}={{ plane(*line) }}
  {% endfor -%}
  {% endif -%}
  {{ again() | indent(2) }}
end
echo "pinned = $pinned"
* From guesses this close Newton stops within the default relative tolerance of the point after a step or two,
* and the loop bench's phase margin read 0.08 deg off at fs, 3.0 V, -40 C with vicm 0.6 V. Where the moved
* guesses held, they are moved once more to the point just found, which gave the figures of a solve to 1e-5
* there. A tolerance of 1e-5 itself sent the extracted miller_quarter copy's loop runs through failed gmin and
* source stepping onto the transient point at three conditions (design review R24).
if $pinned = 1
{{- move() | indent(2) }}
  {{ again() | indent(2) }}
  {{- check("abs(-i(vdd) - {$first}.idd_first) lt 1u") | indent(2) }}
  if $op_ok = 0
    echo "error: the solve from the pinned point left it"
    quit 1
  end
end
* a run without a good point ends here with its reason, so that no figure of a false point is judged
{{- check("-i(vdd) gt 0.2m") }}
if $op_ok = 0
  echo "error: no good operating point after $op_tries solves"
  quit 1
end
