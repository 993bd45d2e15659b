* {{ title }}
* rendered from templates/benches/locked.sp.j2 by blocks/tripler/benches.py
{% from "benches/calibration.j2" import apply_code, search, step_test %}

.param fin={{ fin }} vinj={{ vinj }}

* Supplies and reference are DC in the operating point. The input starts at zero
* from a source with zero impedance, so its coupling capacitors hold no offset.
* The band pins start at zero, and the calibration sets them before each step.
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Ibias   0     ibias {{ reference_a }}
{% if modulation %}
* Phase modulated by {{ depth }} rad at {{ modulation }} Hz from the start
Binp    inp   0     v = {vinj / 2} * sin(2 * pi * {fin} * time + {{ depth }} * sin(2 * pi * {{ modulation }} * time))
Binn    inn   0     v = {-vinj / 2} * sin(2 * pi * {fin} * time + {{ depth }} * sin(2 * pi * {{ modulation }} * time))
{% else %}
Vinp    inp   0     sin(0 {vinj / 2} {fin} 0)
Vinn    inn   0     sin(0 {-vinj / 2} {fin} 0)
{% endif %}
{% for bit in range(bits) %}
Vb{{ bit }}     b{{ bit }}    0     0
{% endfor %}

Xdut    vdd vss inp inn ibias {% for bit in range(bits) | reverse %}b{{ bit }} {% endfor %}{{ outputs | join(" ") }} {{ cell }}

* Mixer LO port, the sizing code's series equivalent on every output
{% for pin in outputs %}
Rl{{ pin }}  {{ pin }}  l{{ pin }}  {{ load_r }}
Cl{{ pin }}  l{{ pin }}  vss   {{ load_c }}
{% endfor %}

* Start-up kick into one tank node
Ikick   0     loip  pulse(0 {{ kick_a }} {{ kick_at }} 5p 5p 10p 1)

{% set probe %}
* Step: apply the code, settle {{ settle }} s, then test the lock over {{ watch }} s
{{ apply_code(bits) }}  let cal_start = cal_now + {{ settle }}
  let cal_now = cal_start + {{ watch }}
  stop when time = $&cal_now
  if cal_steps eq 0
    tran {{ step }} {{ longest }} 0 {{ step }}
  else
    resume
  end
{{ step_test(limit, crossings, periods, rewatch, watch, record, "v(loip) - v(loin)") }}
{% endset %}

.control
set wr_vecnames
set wr_singlescale
save {{ saved | join(" ") }}
{% if modulation %}
let cal_fin = {{ fin }}
{% else %}
let cal_parts = @vinp[sin]
let cal_fin = cal_parts[2]
{% endif %}
let cal_vdd = @vdd[dc]
let cal_now = 0
{{ search(probe, nominal, top, first, last, jump, steps, record) }}
echo "fin = $&cal_fin" >> {{ record }}
{% if modulation %}
echo "modulation = {{ modulation }}" >> {{ record }}
echo "depth = {{ depth }}" >> {{ record }}
{% endif %}
if cal_band ge 0
* Measurement: the band, a settle of {{ final_settle }} s, and the watch of {{ final_watch }} s.
* The calibration saw the band lock. Where its last step did not lock, the ring
* pulls in from an unlocked code, and the settle gains one watch of {{ watch }} s.
  let cal_code = cal_band
  let cal_settle = {{ final_settle }}
  if cal_locked eq 0
    let cal_settle = cal_settle + {{ watch }}
  end
  echo "settle = $&cal_settle" >> {{ record }}
{{ apply_code(bits) }}  let cal_start = cal_now + cal_settle
  let cal_now = cal_start + {{ final_watch }}
  stop when time = $&cal_now
  resume
  echo "watch_start = $&cal_start" >> {{ record }}
  echo "watch_stop = $&cal_now" >> {{ record }}
* Only the watch, and a margin before it, is written out
{% for name, expression in columns %}
  let {{ name }} = {{ expression }}
{% endfor %}
  let cal_from = cal_start - {{ margin }}
  let cal_count = length(time)
  let cal_skip = cal_count - mean(time ge cal_from) * cal_count
  let cal_final = cal_count - 1
  set cal_plot = $curplot
  set cal_begin = $&cal_skip
  set cal_last = $&cal_final
  setplot new
  let time = {$cal_plot}.time[{$cal_begin},{$cal_last}]
{% for name, expression in columns %}
  let {{ name }} = {$cal_plot}.{{ name }}[{$cal_begin},{$cal_last}]
{% endfor %}
  setscale time
  wrdata {{ waves }} {{ columns | map(attribute=0) | join(" ") }}
end
.endc
