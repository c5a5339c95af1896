{%- if servo_steady is defined and servo_steady %}
* cmfb held at dc where the switched-capacitor loop itself settles, with each sensing capacitor charged as
* the refresh capacitors are (vbn - vcm), and open above 1 Hz
eservo servo 0 value={(v(outp)+v(outn))/2 + v(xdut.vbn) - v(vcm)}
{%- else %}
* cmfb servo: output common mode to vcm at dc, open above 1 Hz
eservo servo 0 value={1.5 + 1.2*tanh(200*((v(outp)+v(outn))/2 - v(vcm)))}
{%- endif %}
lservo servo cmfb 1e9

* operating point: a 100 Gohm shunt on every node and a guess at the main nodes keep Newton from diverging
* through the servo loop, which can overflow the voltage coefficient of the kit's res_xhigh_po model and
* print an error; the shunt moves the gain by under 0.001 dB. The same model also admits a false operating
* point with rb at hundreds of kilovolts and the reference near zero current, which idd_ma shows
.option rshunt=1e11
{%- if klu is defined and klu %}
* KLU solves the operating point. With Sparse 1.3 and its pivot threshold of 1e-3 the extracted tail_halved
* copy failed Newton, gmin and source stepping at ten of its 14 hot ac conditions and fell back on the
* transient operating point, while a pivot threshold of 1e-2, a current tolerance of 1e-11 A or KLU each
* converged there (design review R20). The benches that set klu use it. The noise bench keeps Sparse 1.3,
* since ngspice has no noise analysis with KLU, with the pivot threshold and current tolerance raised, which
* brought its run at ss, 3.6 V, -40 C with vicm 0.6 V to the true point without the fallback. The transient
* benches keep Sparse as it is, since one integrator run on the extracted netlist took over 20 minutes with
* KLU against about 40 s without.
.option klu
{%- elif pivots is defined and pivots %}
.option pivrel=1e-2 abstol=1e-11
{%- endif %}
* the gmin of the devices, a parameter so that the choice of op.sp.j2 survives each reset
.param op_gmin=1e-12
.option gmin={op_gmin}
{%- from 'benches/parts/guesses.j2' import pinned %}
.param{% for node, first in pinned.items() %} guess_{{ node }}={{ first }}{% endfor %}
.nodeset{% for node in pinned %} v({{ node }})={guess_{{ node }}}{% endfor %}
{%- if inner is defined and inner %}
* The block's inner nodes start from the schematic's own operating point (guesses.py), a plane in vdd and vicm
* through its solves at tt and 27 C. From there Newton reaches the extracted netlist's point in about ten
* iterations at every corner, where without them gmin stepping took about 2,000 (10 s of a 15 s ac run). The
* guesses come from the design file that the deck is built from, a fault copy's from its patched file: the
* tail_halved copy's decks built with the clean design's guesses (vctl 0.22 V away) failed Newton, gmin and
* source stepping (design review R18). A point reached from them is judged by op.sp.j2 like any other.
.param
{%- from 'benches/parts/guesses.j2' import plane %}
{%- for node, line in inner.items() %}
+ inner_{{ node }}={{ plane(*line) }}
{%- endfor %}
.nodeset
{%- for node in inner %}
+ v(xdut.{{ node }})={inner_{{ node }}}
{%- endfor %}
{%- endif %}
* Each analysis solves the same point again (the loop bench six times), so op.sp.j2 moves the guesses of the
* bench's nodes above to the point it found, and the later solves take a few Newton iterations.
