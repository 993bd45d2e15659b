{# -----------------------------------------------------------------------------
   calibration.j2           Band search and step lock test, ngspice control
   -----------------------------------------------------------------------------

   The probe given to search() must set cal_locked (1 or 0) and cal_dir for the
   code in cal_code: +1 where the window lies at higher codes, -1 at lower, 0
   where it cannot tell. An even run ends on its upper middle code, which a lock
   detector can find without any spectral figure. #}
{% macro apply_code(bits) %}
{% for bit in range(bits) %}
  let cal_volts = cal_vdd * (floor(cal_code / {{ 2 ** bit }}) - 2 * floor(cal_code / {{ 2 ** (bit + 1) }}))
  alter vb{{ bit }} dc = $&cal_volts
{% endfor %}
{% endmacro %}

{% macro lock_test(limit, crossings, periods, record, origin=none) %}
* The output's phase against three times the input's, at the output's first
* rising crossing after each rising crossing of the input, which lie at whole
* input periods{% if origin %} from {{ origin }}{% endif %}. The frequency over the watch gives the sign of the drift.
  let cal_locked = 1
  let cal_dir = 0
  let cal_drift = 1e9
  let cal_alive = 0
  let cal_sum = 0
  let cal_psi = 0
{% if origin %}
  let cal_k = ceil((cal_start - {{ origin }}) * cal_fin - 1e-6)
{% else %}
  let cal_k = ceil(cal_start * cal_fin - 1e-6)
{% endif %}
  let cal_j = 0
  while cal_j lt {{ crossings }}
{% if origin %}
    let cal_input = {{ origin }} + (cal_k + cal_j) / cal_fin
{% else %}
    let cal_input = (cal_k + cal_j) / cal_fin
{% endif %}
    let cal_t = -1
    meas tran cal_t when vi=0 rise=1 td=$&cal_input
{% if origin %}
* td carries six digits, so the crossing found may lie a little before the input's
    if cal_t lt cal_input - 1e-12
{% else %}
    if cal_t lt cal_input
{% endif %}
      let cal_locked = 0
      break
    end
    let cal_alive = 1
    let cal_phase_now = 2 * pi * 3 * cal_fin * (cal_t - cal_input)
    if cal_j gt 0
      let cal_phase_now = cal_phase_now - 2 * pi * floor((cal_phase_now - cal_phase_last) / (2 * pi) + 0.5)
    else
      let cal_low = cal_phase_now
      let cal_high = cal_phase_now
    end
    if cal_phase_now lt cal_low
      let cal_low = cal_phase_now
    end
    if cal_phase_now gt cal_high
      let cal_high = cal_phase_now
    end
    let cal_phase_last = cal_phase_now
    let cal_sum = cal_sum + cal_phase_now
    let cal_j = cal_j + 1
  end
  if cal_j gt 0
    let cal_psi = cal_sum / cal_j
  end
* A ring too slow to fit the count in the watch still needs fewer codes
  let cal_span = -1
  meas tran cal_span trig vi val=0 rise=1 td=$&cal_start targ vi val=0 rise={{ periods + 1 }} td=$&cal_start
  if cal_span gt 0
    let cal_beat = {{ periods }} / cal_span - 3 * cal_fin
    let cal_slip = 2 * pi * abs(cal_beat) * cal_span
    if cal_beat gt 0
      let cal_dir = 1
    else
      let cal_dir = -1
    end
    if cal_locked eq 1
      let cal_drift = cal_high - cal_low
      if (cal_drift ge {{ limit }}) | (cal_slip ge {{ limit }})
        let cal_locked = 0
      end
    end
    echo "drift = $&cal_drift rad, beat = $&cal_beat Hz" >> {{ record }}
  else
    let cal_locked = 0
    if cal_alive eq 1
      let cal_dir = -1
    end
    echo "no count of {{ periods }} periods in the watch" >> {{ record }}
  end
{% endmacro %}

{% macro step_test(limit, crossings, periods, rewatch, watch, record, output, origin=none) %}
  let vi = {{ output }}
{{ lock_test(limit, crossings, periods, record, origin) }}
* A ring still pulling in reads the wrong way, so one more watch decides
  if (cal_locked eq 0) & (cal_drift lt {{ rewatch }})
    let cal_start = cal_now
    let cal_now = cal_start + {{ watch }}
    stop when time = $&cal_now
    resume
    let vi = {{ output }}
    echo "watched again" >> {{ record }}
{{ lock_test(limit, crossings, periods, record, origin) }}
  end
{% endmacro %}

{% macro search(probe, nominal, top, first, last, jump, limit, record) %}
* Calibration: from code {{ nominal }}, at most {{ limit }} steps, codes 0 to {{ top }}.
* Each end is probed one code past where the run of locked codes {{ first }} to {{ last }}
* (moved with the first locked code found) expects it, then at the end itself,
* and the search widens or narrows from there only where the end is not found.
let cal_code = {{ nominal }}
let cal_steps = 0
let cal_stage = 0
let cal_below = -1
let cal_above = {{ top + 1 }}
let cal_first = -1
let cal_last = -1
let cal_near = 0
let cal_far = 0
let cal_shift = 0
let cal_band = -1
echo "calibration from code {{ nominal }}" > {{ record }}
while cal_stage lt 3
  if cal_steps ge {{ limit }}
    let cal_stage = 4
    break
  end
{{ probe }}
  let cal_steps = cal_steps + 1
  echo "step = $&cal_steps code = $&cal_code locked = $&cal_locked dir = $&cal_dir" >> {{ record }}
  if cal_stage eq 0
* Find a locked code, stepping toward the window
    if cal_locked eq 1
      let cal_first = cal_code
      let cal_last = cal_code
      let cal_shift = cal_code - {{ nominal }}
      let cal_near = cal_code
      let cal_far = cal_above
      let cal_stage = 1
      let cal_code = {{ last + 1 }} + cal_shift
      if cal_code le cal_near
        let cal_code = cal_near + 1
      end
      if cal_code ge cal_far
        let cal_code = cal_far - 1
      end
    else
      if cal_dir eq 0
        let cal_stage = 4
        break
      end
      if cal_dir gt 0
        let cal_below = cal_code
      else
        let cal_above = cal_code
      end
      if cal_above - cal_below le 1
        let cal_stage = 4
        break
      end
      if (cal_below ge 0) & (cal_above le {{ top }})
        let cal_code = floor((cal_below + cal_above) / 2)
      else
        let cal_code = cal_code + cal_dir * {{ jump }}
        if cal_code ge cal_above
          let cal_code = cal_above - 1
        end
        if cal_code le cal_below
          let cal_code = cal_below + 1
        end
      end
    end
  else
    if cal_stage eq 1
* Upper end: cal_near locks, cal_far does not (or lies past the top code).
* Past a locked code the search widens by one; under an unlocked one it
* takes the code below, or halves a gap of more than three codes.
      if cal_locked eq 1
        let cal_near = cal_code
        let cal_code = cal_near + 1
      else
        let cal_far = cal_code
        if cal_far - cal_near le 3
          let cal_code = cal_far - 1
        else
          let cal_code = floor((cal_near + cal_far + 1) / 2)
        end
      end
    else
* Lower end: cal_near locks, cal_far does not (or lies under code 0)
      if cal_locked eq 1
        let cal_near = cal_code
        let cal_code = cal_near - 1
      else
        let cal_far = cal_code
        if cal_near - cal_far le 3
          let cal_code = cal_far + 1
        else
          let cal_code = floor((cal_near + cal_far) / 2)
        end
      end
    end
  end
* An end is found where no code is left between a locked and an unlocked one
  if (cal_stage eq 1) & (cal_far - cal_near le 1)
    let cal_last = cal_near
    let cal_stage = 2
    let cal_near = cal_first
    let cal_far = cal_below
    let cal_code = {{ first - 1 }} + cal_shift
    if cal_code ge cal_near
      let cal_code = cal_near - 1
    end
    if cal_code le cal_far
      let cal_code = cal_far + 1
    end
  end
  if (cal_stage eq 2) & (cal_near - cal_far le 1)
    let cal_first = cal_near
    let cal_stage = 3
  end
end
if cal_stage eq 3
  let cal_band = floor((cal_first + cal_last + 1) / 2)
end
echo "run_first = $&cal_first" >> {{ record }}
echo "run_last = $&cal_last" >> {{ record }}
echo "steps = $&cal_steps" >> {{ record }}
echo "band = $&cal_band" >> {{ record }}
{% endmacro %}
