* lock: the tripler's lock window at its calibrated band, edge by edge
* rendered from templates/benches/lock.sp.j2 by blocks/tripler/benches.py
{% from "benches/calibration.j2" import apply_code, search, step_test, lock_test %}

.param fin={{ fin }} vinj={{ vinj }}

* Supplies and reference are DC in the operating point. The input starts at zero
* from a source with zero impedance, so its coupling capacitors hold no offset.
* The band pins start at zero, and the calibration sets them before each step.
Vdd     vdd   0     {vdd}
Vss     vss   0     0
Ibias   0     ibias {{ reference_a }}
Vinp    inp   0     sin(0 {vinj / 2} {fin} 0 0 0)
Vinn    inn   0     sin(0 {-vinj / 2} {fin} 0 0 0)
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

{% set output = "v(loip) - v(loin)" %}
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
{{ step_test(limit, crossings, periods, rewatch, watch, record, output, "cal_origin") }}
{% endset %}

{# The input moves to cal_new, rounded to the grid that a six-digit alter
   carries exactly, with its phase held at the switch. #}
{% macro retune() %}
  let cal_new = {{ grid }} * floor(cal_new / {{ grid }} + 0.5)
  let cal_phase = cal_phase + 360 * (cal_fin - cal_new) * cal_now
  let cal_phase = cal_phase - 360 * floor(cal_phase / 360)
  let cal_fin = cal_new
  let cal_origin = -cal_phase / (360 * cal_fin)
  alter @vinp[sin] = [ 0 $&cal_plus $&cal_fin 0 0 $&cal_phase ]
  alter @vinn[sin] = [ 0 $&cal_minus $&cal_fin 0 0 $&cal_phase ]
{% endmacro %}

{% macro full_test(side) %}
* Full test: {{ full_settle }} s settle, then {{ full_watch }} s watched
  let cal_start = cal_now + {{ full_settle }}
  let cal_now = cal_start + {{ full_watch }}
  stop when time = $&cal_now
  resume
  let vi = {{ output }}
{{ lock_test(full_limit, full_crossings, full_periods, record, "cal_origin") }}
  let edge_tests = edge_tests + 1
  echo "full = $&cal_fin side = {{ side }} start = $&cal_start stop = $&cal_now locked = $&cal_locked" >> {{ record }}
{% endmacro %}

{% macro edge(side) %}
* Edge on side {{ side }}: a coarse sweep with the calibration's short test
* brackets it, then full tests bisect it from the locked side. The ring is
* first held {{ settle }} s at the carrier, where it locks.
  let cal_new = cal_carrier
{{ retune() }}  let cal_now = cal_now + {{ settle }}
  stop when time = $&cal_now
  resume
  let edge_tests = 0
  let edge_inside = 0
  let edge_k = 1
  let edge_done = 0
  while edge_done eq 0
    let edge_outside = -1
    while edge_k le {{ sweep_steps }}
      let cal_new = cal_carrier * (1 + {{ side }} * edge_k * {{ sweep_step }})
{{ retune() }}      let cal_start = cal_now + {{ settle }}
      let cal_now = cal_start + {{ watch }}
      stop when time = $&cal_now
      resume
{{ step_test(limit, sweep_crossings, sweep_periods, rewatch, watch, record, output, "cal_origin") }}
      echo "sweep = $&cal_fin side = {{ side }} locked = $&cal_locked" >> {{ record }}
      if cal_locked eq 0
        let edge_outside = abs(cal_fin - cal_carrier)
        break
      end
      let edge_k = edge_k + 1
    end
    if edge_outside lt 0
      echo "no unlocked step within {{ sweep_steps }} sweep steps on side {{ side }}" >> {{ record }}
      break
    end
* The last step that the short test passed must pass the full test too
    let edge_candidate = edge_outside - cal_carrier * {{ sweep_step }}
    while (edge_candidate gt edge_inside) & (edge_tests lt {{ full_tests }})
      let cal_new = cal_carrier + {{ side }} * edge_candidate
{{ retune() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = edge_candidate
        break
      end
      let edge_outside = edge_candidate
      let edge_candidate = edge_candidate - cal_carrier * {{ sweep_step }}
    end
    let edge_confirmed = 0
    while (edge_outside - edge_inside gt {{ resolution_hz }}) & (edge_tests lt {{ full_tests }})
      let cal_new = cal_carrier + {{ side }} * (edge_inside + edge_outside) / 2
{{ retune() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = abs(cal_fin - cal_carrier)
      else
        let edge_outside = abs(cal_fin - cal_carrier)
        let edge_confirmed = 1
      end
    end
* Where every bisection step locked, the sweep's unlocked step is tested in
* full. A ring still pulling in near the edge can fail the short test, and
* where this step locks the sweep goes on beyond it.
    if edge_confirmed eq 1
      let edge_done = 1
    else
      if edge_tests ge {{ full_tests }}
        break
      end
      let cal_new = cal_carrier + {{ side }} * edge_outside
{{ retune() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = edge_outside
        let edge_k = edge_k + 1
      else
        let edge_done = 1
      end
    end
  end
  echo "edge side = {{ side }} inside = $&edge_inside outside = $&edge_outside tests = $&edge_tests" >> {{ record }}
{% endmacro %}

.control
set wr_vecnames
set wr_singlescale
save {{ saved | join(" ") }}
let cal_parts = @vinp[sin]
let cal_plus = cal_parts[1]
let cal_fin = cal_parts[2]
let cal_parts = @vinn[sin]
let cal_minus = cal_parts[1]
let cal_carrier = cal_fin
let cal_phase = 0
let cal_origin = 0
let cal_vdd = @vdd[dc]
let cal_now = 0
{{ search(probe, nominal, top, expected, jump, steps, record) }}
echo "fin = $&cal_fin" >> {{ record }}
if cal_band ge 0
* The window at the band: the carrier in full, then each edge
  let cal_code = cal_band
{{ apply_code(bits) }}  let edge_tests = 0
  let cal_first = cal_now + {{ full_settle }} - {{ margin }}
{{ full_test(0) }}
  if cal_locked eq 1
{{ edge(1) }}
{{ edge(-1) }}
  end
  echo "simulated = $&cal_now" >> {{ record }}
* Everything from the carrier's full test on is written out
{% for name, expression in columns %}
  let {{ name }} = {{ expression }}
{% endfor %}
  let cal_count = length(time)
  let cal_skip = cal_count - mean(time ge cal_first) * cal_count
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
