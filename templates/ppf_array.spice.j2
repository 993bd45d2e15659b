* {{ name }}: RC-CR polyphase filter, sections of {{ resistance }} ohm and {{ capacitance }} fF, pole at {{ pole }} GHz
* rendered from templates/ppf_array.spice.j2 by gaitrip/primitives/ppf_array.py

.subckt {{ name }} {{ ports }}
* input coupling and output bias
XCA A INP cap_cmim {{ coupling }}
XCB B INN cap_cmim {{ coupling }}
XRA A BIAS VSS rppd {{ bias }}
XRB B BIAS VSS rppd {{ bias }}
* sections, every capacitor with its top plate on the output
{% for output, node, lowpass in sections %}
{% if lowpass %}
XR{{ output[1:] }} {{ node }} {{ output }} VSS rppd {{ resistor }}
XC{{ output[1:] }} {{ output }} BIAS cap_cmim {{ capacitor }}
{% else %}
XC{{ output[1:] }} {{ output }} {{ node }} cap_cmim {{ capacitor }}
XR{{ output[1:] }} BIAS {{ output }} VSS rppd {{ resistor }}
{% endif %}
{% endfor %}
.ends
