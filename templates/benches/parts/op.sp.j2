* operating point: where Newton and gmin stepping land on a false state (the output common mode away from
* vcm or the reference off), it is solved again with gmin raised, and then by source stepping; op_tries gives
* the number of solves. The gmin that worked stays for every later analysis as the parameter op_gmin, since a
* reset drops options set here; source stepping is set again after each reset below.
set op_tries = 1
op
let op_false = abs((v(outp)+v(outn))/2 - v(vcm)) gt 0.05 or -i(vdd) lt 0.2m
if op_false
  set op_tries = 2
  alterparam op_gmin=1e-10
  reset
  op
  let op_false = abs((v(outp)+v(outn))/2 - v(vcm)) gt 0.05 or -i(vdd) lt 0.2m
  if op_false
    set op_tries = 3
    alterparam op_gmin=1e-12
    reset
    option gminsteps=0
    op
  end
end
echo "op_tries = $op_tries"
* move the guesses of the bench's nodes (servo.sp.j2) to this point and solve again from it; every later
* analysis starts there too. Where that solve lands elsewhere, the first guesses come back and the point is
* solved as at first; pinned is 1 where the moved guesses stay. Pinning the block's inner nodes as well, through
* guide nodes, made the solve from the answer fail on the extracted tail_halved copy at tt, 3.0 V, 85 C (design
* review R18).
{%- from 'benches/parts/guesses.j2' import pinned %}
{% for node in pinned -%}
let guess = v({{ node }})
alterparam guess_{{ node }}=$&guess
{% endfor -%}
let idd_first = -i(vdd)
set first = $curplot
reset
if $op_tries = 3
  option gminsteps=0
end
op
set pinned = 1
let op_false = abs((v(outp)+v(outn))/2 - v(vcm)) gt 0.05 or abs(-i(vdd) - {$first}.idd_first) gt 1u
if op_false
  set pinned = 0
  {% for node, first in pinned.items() -%}
  alterparam guess_{{ node }}={{ first }}
  {% endfor -%}
  reset
  if $op_tries = 3
    option gminsteps=0
  end
  op
end
echo "pinned = $pinned"
