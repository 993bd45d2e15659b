* {{ name }}: limiter base bias, one VBE at the limiter's current density over {{ current }} uA in {{ resistance }} ohm
* rendered from templates/limiter_bias.spice.j2 by blocks/tripler/limiter.py

.subckt {{ name }} VDD IREF BIAS VSS
* reference in, mirrored up to {{ units }} x
XMREF IREF IREF VDD VDD sg13_lv_pmos {{ pmos }}
{% for unit in range(units) %}
XMOUT_{{ unit }} BIAS IREF VDD VDD sg13_lv_pmos {{ pmos }}
{% endfor %}
* diode on the fixed drop
XQD BIAS BIAS DROP VSS npn13G2 Nx={{ emitters }}
XRD DROP VSS VSS rppd {{ resistor }}
* decoupling
XCD BIAS VSS cap_cmim {{ capacitor }}
.ends
