* lockscan: the tripler injected at one band code and one input frequency
* rendered from blocks/tripler/templates/lockscan.sp.j2 by blocks/tripler/sizing/locked.py

.param fin={{ frequency }} vinj={{ drive }}

* Supplies, reference and band pins are DC in the operating point. The input
* starts at zero, so its coupling capacitors hold no offset.
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Ibias   0     ibias {{ reference_a }}
Vinp    inp   0     sin(0 {vinj / 2} {fin} 0)
Vinn    inn   0     sin(0 {-vinj / 2} {fin} 0)
{% for bit in range(bits) %}
Vb{{ bit }}     b{{ bit }}    0     {{ "{vdd}" if bit in high else "0" }}
{% endfor %}

Xdut    vdd vss inp inn ibias {% for bit in range(bits) | reverse %}b{{ bit }} {% endfor %}loip loin loqp loqn {{ cell }}

* Mixer LO port on every output
{% for pin in outputs %}
Rl{{ pin }}  {{ pin }}  l{{ pin }}  {{ load_r }}
Cl{{ pin }}  l{{ pin }}  vss   {{ load_c }}
{% endfor %}

Ikick   0     loip  pulse(0 {{ kick_a }} {{ kick_at }} 5p 5p 10p 1)

.control
save {{ saved | join(" ") }}
tran {{ step }} {{ stop }} {{ start }} {{ step }}
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
let vin = v(inp) - v(inn)
let supply = -i(vdd)
wrdata {{ waves }} vi vq vin supply {{ nodes | join(" ") }}
echo "done = 1"
.endc
