* {{ name }}: sg13_lv_nmos bias mirror, one diode-connected reference unit
* rendered from templates/mirror_array.spice.j2 by gaitrip/primitives/mirror_array.py

.subckt {{ name }} {{ ports | join(" ") }}
XMREF {{ reference }} {{ reference }} {{ ground }} {{ ground }} sg13_lv_nmos w={{ width }} l={{ length }} ng={{ fingers }}
{% for output, index, count in units %}
{% if index is none %}
XM{{ output }} {{ output }} {{ reference }} {{ ground }} {{ ground }} sg13_lv_nmos w={{ width }} l={{ length }} ng={{ fingers }} m={{ count }}
{% else %}
XM{{ output }}_{{ index }} {{ output }} {{ reference }} {{ ground }} {{ ground }} sg13_lv_nmos w={{ width }} l={{ length }} ng={{ fingers }}
{% endif %}
{% endfor %}
{% for index in range(dummies) %}
XMDUMMY_{{ index }} {{ ground }} {{ ground }} {{ ground }} {{ ground }} sg13_lv_nmos w={{ width }} l={{ length }} ng={{ fingers }}
{% endfor %}
.ends
