* Adler-type phase model of the tripler, lock edges {{ low_ghz }} and {{ high_ghz }} GHz at code {{ centre_code }}
* rendered from blocks/tripler/templates/adler.spice.j2 by blocks/tripler/adler.py

.subckt tripler vdd vss inp inn ibias {% for bit in range(bits) | reverse %}b{{ bit }} {% endfor %}loip loin loqp loqn
* Band code from the pins, each at 0 V or VDD
Bcode   code  vss   v = {% for bit in range(bits) | reverse %}{{ 2 ** bit }} * v(b{{ bit }}, vss) / v(vdd, vss){{ " + " if not loop.last }}{% endfor %}

Ribias  ibias vss   1k

* sin(3 theta) of the input by the triple-angle identity, the input taken at
* {{ drive }} V-pk. The cube is written out, as ngspice's ^ takes the magnitude.
Bunit   unit  vss   v = min(max(v(inp, inn) / {{ drive }}, -1), 1)
Bthird  third vss   v = 3 * v(unit, vss) - 4 * v(unit, vss) * v(unit, vss) * v(unit, vss)

* Output phase omega_r t + xi, with xi held as (cos xi, sin xi) on two nodes.
* The rate of xi, in Grad/s: the band's free-running offset from omega_r and
* the injection, whose slow part is omega_L sin(3 theta - phi).
Bcos    cosphi vss  v = cos({{ omega_r }} * time) * v(xc, vss) - sin({{ omega_r }} * time) * v(xs, vss)
Bsin    sinphi vss  v = sin({{ omega_r }} * time) * v(xc, vss) + cos({{ omega_r }} * time) * v(xs, vss)
Bturn   turned vss  v = {{ cos_phase }} * v(cosphi, vss) - {{ sin_phase }} * v(sinphi, vss)
{% if skew %}
* Slow part of the injection term, sin(3 theta - phi - phase), through a 3 GHz
* low-pass that takes out its 60 GHz line, sets the lock strength
Bslow   slow  vss   v = 2 * v(third, vss) * v(turned, vss)
Rslow   slow  slowf 1k
Cslow   slowf vss   53f
Brate   rate  vss   v = {{ offset_grad }} + ({{ centre_code }} - v(code, vss)) * {{ step_grad }} + {{ injection_grad }} * v(third, vss) * v(turned, vss) * (1 + {{ skew }} * v(slowf, vss))
{% else %}
Brate   rate  vss   v = {{ offset_grad }} + ({{ centre_code }} - v(code, vss)) * {{ step_grad }} + {{ injection_grad }} * v(third, vss) * v(turned, vss)
{% endif %}
Cxc     xc    vss   1p
Cxs     xs    vss   1p
Bxc     vss   xc    i = 1m * (-v(rate, vss) * v(xs, vss)) + 1p * {{ pull }} * (1 - v(xc, vss) * v(xc, vss) - v(xs, vss) * v(xs, vss)) * v(xc, vss)
Bxs     vss   xs    i = 1m * (v(rate, vss) * v(xc, vss)) + 1p * {{ pull }} * (1 - v(xc, vss) * v(xc, vss) - v(xs, vss) * v(xs, vss)) * v(xs, vss)
Istart  vss   xc    pulse(0 10u 0 1p 1p 10p 1)

* Outputs on VDD, Q leading I by 90 degrees
Bloip   loip  vss   v = v(vdd, vss) + {{ swing / 2 }} * v(cosphi, vss)
Bloin   loin  vss   v = v(vdd, vss) - {{ swing / 2 }} * v(cosphi, vss)
Bloqp   loqp  vss   v = v(vdd, vss) - {{ swing / 2 }} * v(sinphi, vss)
Bloqn   loqn  vss   v = v(vdd, vss) + {{ swing / 2 }} * v(sinphi, vss)
.ends tripler
