* {{ name }}: {{ bits }}-bit band bank, units of {{ capacitance }} fF cap_cmim switched to VSS by sg13_lv_nmos {{ switch }}
* rendered from templates/band_bank.spice.j2 by gaitrip/primitives/band_bank.py

.subckt {{ name }} {{ ports | join(" ") }}
{% for side in sides %}
* {{ side }} side: bit k has 2**k unit capacitors on one bottom plate and 2**k unit switches
{% for bit in range(bits) %}
{% for unit in range(2 ** bit) %}
XC{{ side }}{{ bit }}_{{ unit }} {{ side }} {{ side }}{{ bit }} cap_cmim {{ capacitor }}
{% endfor %}
XM{{ side }}{{ bit }} {{ side }}{{ bit }} B{{ bit }} VSS VSS sg13_lv_nmos {{ switch }} m={{ 2 ** bit }}
{% endfor %}
{% endfor %}
.ends
