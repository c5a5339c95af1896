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
.nodeset v(outp)={vcm} v(outn)={vcm} v(inp)={vicm} v(inn)={vicm} v(cmfb)=1.2
* The guess decides whether Newton converges in about ten iterations or falls back on gmin stepping, which
* takes over a thousand, some 4 s a solve on the extracted netlist with wire resistance. The tail guess
* matters most: of the ac bench's 84 runs on that netlist, 53 fell back with the tail at vicm + 1.2 V and
* 12 with it at vicm + 1.55 V, all of those at -40 C.
* With the VGS/R reference the guesses are the schematic's operating points (ss, 3.0 V, -40 C; ff, 3.6 V,
* 85 C; fs, 3.0 V, 85 C) of the nodes outside the reference's own loop. Guessing rb, vg, vz or vzm as well
* made Newton, gmin and source stepping fail on the extracted netlist at fs, 3.0 V, 85 C, and the run fell
* back on a transient operating point of over ten minutes.
.nodeset v(xdut.vbn)=1.1 v(xdut.vbp)={vdd-1.35} v(xdut.tail)={vicm+1.35} v(xdut.x1)=1.05 v(xdut.x2)=1.05 v(xdut.vctl)=1.45
.nodeset v(xdut.z1)=1.05 v(xdut.z2)=1.05
.nodeset v(xdut.t1)=1.1 v(xdut.t2)=1.1 v(xdut.b1)={vcm} v(xdut.b2)={vcm} v(xdut.ph1b)=0 v(xdut.ph2b)={vdd}