* mirror: output over reference current of the NMOS mirror array
* rendered from templates/benches/mirror.sp.j2 by gaitrip/benches.py

.param vout={{ levels[0][0] }}

Vdd     vdd  0    {vdd}
Vss     vss  0    0
Ibias   vdd  ibias {{ reference_a }}
{% for port, current in outputs %}
V{{ port | lower }}  {{ port | lower }}  0    {vout}
{% endfor %}

Xdut    ibias {{ outputs | map(attribute=0) | map('lower') | join(' ') }} vss  {{ cell }}

* Error of each output against its share of the budget, then the worst magnitude
.control
{% for level, suffix in levels %}
alterparam vout={{ level }}
reset
op
let worst = 0
{% for port, current in outputs %}
{% set name = (port | lower) ~ suffix ~ "_pct" %}
let {{ name }} = (-i(V{{ port | lower }}) / {{ current }} - 1) * 100
echo "{{ name }} = $&{{ name }}"
if abs({{ name }}) > worst
  let worst = abs({{ name }})
end
{% endfor %}
echo "error{{ suffix }}_pct = $&worst"
{% endfor %}
.endc
