* {{ name }}: common-centroid npn13G2 pair, {{ units }} units of Nx={{ emitters }} per half
* rendered from templates/hbt_pair.spice.j2 by gaitrip/primitives/hbt_pair.py

.subckt {{ name }} C1 C2 B1 B2 E VSS
{% for unit in range(units) %}
XQ1_{{ unit }} C1 B1 E VSS npn13G2 Nx={{ emitters }}
XQ2_{{ unit }} C2 B2 E VSS npn13G2 Nx={{ emitters }}
{% endfor %}
.ends
