* freerun: free-running frequency, swing and I/Q sense of the tripler at band code{{ "s" if codes | length > 1 }} {{ codes | join(", ") }}
* rendered from blocks/tripler/templates/freerun.sp.j2 by blocks/tripler/benches.py

.param code={{ nominal }}
{% for bit in range(bits) %}
.param bit{{ bit }}={floor(code / {{ 2 ** bit }}) - 2 * floor(code / {{ 2 ** (bit + 1) }})}
{% endfor %}

* Supplies, reference and band pins are DC and set the operating point, because
* the mirror's gate capacitance takes far longer than the run to charge from the
* reference alone. The inputs are held at zero, so there is no injection.
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Ibias   0     ibias {{ reference_a }}
Vinp    inp   0     0
Vinn    inn   0     0
{% for bit in range(bits) %}
Vb{{ bit }}     b{{ bit }}    0     {vdd * bit{{ bit }}}
{% endfor %}

Xdut    vdd vss inp inn ibias {% for bit in range(bits) | reverse %}b{{ bit }} {% endfor %}loip loin loqp loqn {{ cell }}

* Mixer LO port, the sizing code's series equivalent on every output
{% for pin in outputs %}
Rl{{ pin }}  {{ pin }}  l{{ pin }}  {{ load_r }}
Cl{{ pin }}  l{{ pin }}  vss   {{ load_c }}
{% endfor %}

* Start-up kick into one tank node
Ikick   0     loip  pulse(0 {{ kick_a }} {{ kick_at }} 5p 5p 10p 1)

* Each code: frequency over {{ periods }} periods of I after {{ start }}, Q's lead on I, least peak swing
* Only the outputs are kept. ngspice drops a save placed before a reset, so each
* code saves them again after its own.
.control
{% for code in codes %}
alterparam code={{ code }}
reset
save {{ outputs | join(" ") }}
tran {{ step }} {{ stop }} 0 {{ step }}
let vi = v(loip) - v(loin)
let vq = v(loqp) - v(loqn)
meas tran span trig vi val=0 rise=1 td={{ start }} targ vi val=0 rise={{ periods + 1 }} td={{ start }}
meas tran delay trig vq val=0 rise=1 td={{ start }} targ vi val=0 rise=1 td={{ start }}
meas tran imax max vi from={{ start }} to={{ stop }}
meas tran imin min vi from={{ start }} to={{ stop }}
meas tran qmax max vq from={{ start }} to={{ stop }}
meas tran qmin min vq from={{ start }} to={{ stop }}
let f0 = {{ periods }} / span / 1e9
let lead = 360 * delay * {{ periods }} / span
if lead < 0
  let lead = lead + 360
end
let swing = 500 * (imax - imin)
if qmax - qmin < imax - imin
  let swing = 500 * (qmax - qmin)
end
echo "f0_code{{ code }}_ghz = $&f0"
echo "lead_code{{ code }}_deg = $&lead"
echo "swing_code{{ code }}_mvpk = $&swing"
{% if code == nominal %}
echo "f0_ghz = $&f0"
echo "swing_mvpk = $&swing"
{% endif %}
{% endfor %}
.endc
