* lock: the tripler's lock window at its calibrated band, edge by edge
* rendered from templates/benches/lock.sp.j2 by blocks/tripler/benches.py
{% from "benches/calibration.j2" import apply_code, search, step_test, lock_test %}
{% from "benches/fit.j2" import adler_fit %}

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

{# Every full test of an edge starts from {{ settle }} s at the carrier, where
   the ring locks at once, and jumps from there. Near the edge the verdict
   otherwise depends on the test before: pulling in from a slip takes longer
   than the settle, and a ring stepped from a locked neighbour can still ring
   at a few hundred MHz at the end of the watch. #}
{% macro hold() %}
  let cal_new = cal_carrier
{{ retune() }}  let cal_now = cal_now + {{ settle }}
  stop when time = $&cal_now
  resume
{% endmacro %}

{% macro approach() %}
  let edge_target = cal_new
{{ hold() }}  let cal_new = edge_target
{{ retune() }}{% endmacro %}

{% macro full_test(side) %}
* Full test: {{ full_settle }} s settle, then {{ full_watch }} s watched
  let cal_start = cal_now + {{ full_settle }}
  let cal_now = cal_start + {{ full_watch }}
  stop when time = $&cal_now
  resume
  let vi = {{ output }}
{{ lock_test(full_limit, full_crossings, full_periods, record, "cal_origin") }}
  let edge_tests = edge_tests + 1
  echo "full = $&cal_fin side = {{ side }} start = $&cal_start stop = $&cal_now locked = $&cal_locked psi = $&cal_psi" >> {{ record }}
{% endmacro %}

{% macro short_step(side) %}
  let cal_new = cal_carrier + {{ side }} * edge_at
{{ retune() }}  let cal_start = cal_now + {{ settle }}
  let cal_now = cal_start + {{ watch }}
  stop when time = $&cal_now
  resume
{{ step_test(limit, sweep_crossings, sweep_periods, rewatch, watch, record, output, "cal_origin") }}
  let edge_at = abs(cal_fin - cal_carrier)
  let edge_sweeps = edge_sweeps + 1
  echo "sweep = $&cal_fin side = {{ side }} locked = $&cal_locked" >> {{ record }}
{% endmacro %}

{% macro edge(side) %}
{% set near = "p" if side > 0 else "n" %}
* Edge on side {{ side }}: the calibration's short test brackets it from two
* steps inside tt's window, outward in steps of {{ sweep_step }} of the carrier that
* double after every {{ sweep_run }}th, or inward in steps that double each time,
* and full tests bisect it from the locked side. A fit point that did not
* lock brackets the edge already.
  let edge_start = {{ start_high if side > 0 else start_low }} * cal_carrier
  echo "start side = {{ side }} offset = $&edge_start" >> {{ record }}
  let edge_fit = -1
  if fit_ok eq 1
    let edge_fit = fit_{{ "high" if side > 0 else "low" }}
  end
  let edge_known = fit_d
  let edge_beyond = -1
  if fit_lk{{ near }} eq 0
    let edge_known = 0
    let edge_beyond = fit_d
  end
  if cal_locked eq 0
{{ hold() }}  end
  let edge_tests = 0
  let edge_sweeps = 0
  let edge_inside = edge_known
  let edge_outside = edge_beyond
  let edge_lit = edge_inside
  let edge_step = {{ sweep_step }} * cal_carrier
  let edge_at = edge_start - 2 * edge_step
  if edge_at le edge_inside
    let edge_at = edge_inside + edge_step
  end
  if edge_outside ge 0
    let edge_at = -1
  end
  let edge_done = 0
  while edge_done eq 0
    let edge_run = 0
    while (edge_sweeps lt {{ sweep_steps }}) & (edge_at gt edge_inside) & (edge_at lt {{ reach }} * cal_carrier)
{{ short_step(side) }}
      if cal_locked eq 1
        let edge_lit = edge_at
        if edge_outside ge 0
          break
        end
        let edge_run = edge_run + 1
        if edge_run eq {{ sweep_run }}
          let edge_step = 2 * edge_step
          let edge_run = 0
        end
        let edge_at = edge_at + edge_step
      else
        let edge_outside = edge_at
        if edge_lit gt edge_inside
          break
        end
* A first step that slips puts the window inside tt's, where the fit, closer
* to Adler's shape on a narrow window, gives the next step
        if (edge_sweeps eq 1) & (edge_fit gt edge_inside) & (edge_fit lt edge_at)
          let edge_outside = -1
          let edge_at = edge_fit - edge_step
          if edge_at lt edge_inside + edge_step
            let edge_at = edge_inside + edge_step
          end
        else
          let edge_at = edge_at - edge_step
          let edge_step = 2 * edge_step
        end
      end
    end
    if edge_outside lt 0
      echo "no unlocked test within {{ reach }} of the carrier on side {{ side }}" >> {{ record }}
      break
    end
    if edge_lit lt edge_inside
      let edge_lit = edge_inside
    end
* The last step that the short test passed must pass the full test too
    let edge_candidate = edge_lit
    while (edge_candidate gt edge_inside) & (edge_tests lt {{ full_tests }})
      let cal_new = cal_carrier + {{ side }} * edge_candidate
{{ approach() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = abs(cal_fin - cal_carrier)
        break
      end
      let edge_outside = abs(cal_fin - cal_carrier)
      let edge_candidate = edge_candidate - {{ sweep_step }} * cal_carrier
    end
    let edge_confirmed = 0
    while (edge_outside - edge_inside gt {{ resolution_hz * 1.000001 }}) & (edge_tests lt {{ full_tests }})
      let cal_new = cal_carrier + {{ side }} * (edge_inside + edge_outside) / 2
{{ approach() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = abs(cal_fin - cal_carrier)
      else
        let edge_outside = abs(cal_fin - cal_carrier)
        let edge_confirmed = 1
      end
    end
* Where no full test came out unlocked, the short test's unlocked step is
* tested in full. A ring still pulling in near the edge can fail the short
* test, and where this step locks the sweep goes on beyond it.
    if edge_confirmed eq 1
      let edge_done = 1
    else
      if edge_tests ge {{ full_tests }}
        break
      end
      let cal_new = cal_carrier + {{ side }} * edge_outside
{{ approach() }}{{ full_test(side) }}
      if cal_locked eq 1
        let edge_inside = abs(cal_fin - cal_carrier)
        let edge_lit = edge_inside
        let edge_step = {{ sweep_step }} * cal_carrier
        let edge_at = edge_inside + edge_step
        let edge_outside = -1
      else
        let edge_done = 1
      end
    end
  end
  echo "edge side = {{ side }} inside = $&edge_inside outside = $&edge_outside tests = $&edge_tests sweeps = $&edge_sweeps" >> {{ record }}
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
{{ search(probe, nominal, top, first, last, jump, steps, record) }}
echo "fin = $&cal_fin" >> {{ record }}
echo "max_step = {{ max_step }}" >> {{ record }}
if cal_band ge 0
* The window at the band: the carrier in full, then the fit's two other points
  let cal_code = cal_band
{{ apply_code(bits) }}  let edge_tests = 0
  let cal_first = cal_now + {{ full_settle }} - {{ margin }}
{{ full_test(0) }}
  if cal_locked eq 1
    let fit_pc = cal_psi
    let fit_d = {{ grid }} * floor({{ fit_offset }} * cal_carrier / {{ grid }} + 0.5)
    let cal_new = cal_carrier - fit_d
{{ retune() }}{{ full_test(-1) }}
    let fit_lkn = cal_locked
    let fit_pmn = cal_psi - 2 * pi * floor((cal_psi - fit_pc) / (2 * pi) + 0.5)
    let cal_new = cal_carrier + fit_d
{{ retune() }}{{ full_test(1) }}
    let fit_lkp = cal_locked
    let fit_pmp = cal_psi - 2 * pi * floor((cal_psi - fit_pc) / (2 * pi) + 0.5)
* Fit through the three where all lock
    let fit_ok = 0
    let fit_x0 = 0
    let fit_fl = 0
    if fit_lkn + fit_lkp eq 2
      let fit_x1 = -fit_d
      let fit_p1 = fit_pmn
      let fit_x2 = 0
      let fit_p2 = fit_pc
      let fit_x3 = fit_d
      let fit_p3 = fit_pmp
{{ adler_fit(fit_floor, record) }}
    end
* The fit's edges are recorded. The ring's phase is not Adler-shaped near the
* carrier, so each search starts from tt's window, as this step reads it, and
* takes the fit's edge only where that window proves too wide.
    if fit_ok eq 1
      let fit_low = fit_fl - fit_x0
      let fit_high = fit_fl + fit_x0
      echo "fit edges low = $&fit_low high = $&fit_high" >> {{ record }}
    end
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
