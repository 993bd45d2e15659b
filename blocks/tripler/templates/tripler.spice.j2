* {{ name }}: 30 GHz quadrature injection-locked tripler, two-stage ring on npn13G2
* rendered from blocks/tripler/templates/tripler.spice.j2 by blocks/tripler/netlist.py with the values of
* blocks/tripler/design.py

.subckt {{ name }} {{ ports | join(" ") }}

* Input filter with the limiters' bases on VDD, and the tail mirror
XPPF     INP INN P0 P90 P180 P270 VDD VSS {{ ppf }}
XMIRROR  IBIAS {{ mirror_ports | join(" ") }} VSS {{ mirror }}
{% for stage in stages %}

* Stage {{ stage.index }} ({{ stage.label }}), tank {{ stage.p }} {{ stage.n }}
XL{{ stage.index }}P    {{ stage.p }} VDD VSS {{ spiral }}
XL{{ stage.index }}N    {{ stage.n }} VDD VSS {{ spiral }}
{% if dequeue %}
XRQ{{ stage.index }}P   {{ stage.p }} VDD VSS rppd {{ dequeue }}
XRQ{{ stage.index }}N   {{ stage.n }} VDD VSS rppd {{ dequeue }}
{% endif %}
XBANK{{ stage.index }}  {{ stage.p }} {{ stage.n }} {{ bank_ports | join(" ") }} VSS {{ bank }}
XNOTCH{{ stage.index }} {{ stage.p }} {{ stage.n }} VSS {{ notch }}
XCROSS{{ stage.index }} {{ stage.p }} {{ stage.n }} {{ stage.n }} {{ stage.p }} CROSS{{ stage.index }} VSS {{ cross }}
XR1_{{ stage.index }}   {{ stage.drive_p }} CB{{ stage.index }}P VSS rppd {{ base_resistor }}
XR2_{{ stage.index }}   {{ stage.drive_n }} CB{{ stage.index }}N VSS rppd {{ base_resistor }}
XCOUPLE{{ stage.index }} {{ stage.p }} {{ stage.n }} CB{{ stage.index }}P CB{{ stage.index }}N COUPLING{{ stage.index }} VSS {{ coupling }}
XTRAP{{ stage.index }}  LIMITER{{ stage.index }} LE{{ stage.index }} VSS {{ trap }}
XLIMIT{{ stage.index }} {{ stage.p }} {{ stage.n }} {{ stage.inject_p }} {{ stage.inject_n }} LE{{ stage.index }} VSS {{ limiter }}
{% endfor %}
.ends
