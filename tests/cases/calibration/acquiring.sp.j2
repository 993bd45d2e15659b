* acquiring: one calibration step on an output that pulls in during the watch
* rendered by tests/test_calibration.py
{% from "benches/calibration.j2" import step_test %}

* Output at {{ harmonic }} x fin whose phase ramps at {{ ramp }} rad/s from the watch start until {{ hold }} s
Bvi     vi    0     v = cos(2 * pi * {{ harmonic }} * {{ fin }} * time + {{ ramp }} * (min(time, {{ hold }}) - {{ start }}))
Rvi     vi    0     1k

.control
let cal_fin = {{ fin }}
let cal_start = {{ start }}
let cal_now = {{ start + watch }}
stop when time = $&cal_now
tran 0.5p {{ stop }} 0 0.5p
{{ step_test(limit, crossings, periods, rewatch, watch, record, "v(vi)") }}
echo "locked = $&cal_locked dir = $&cal_dir" >> {{ record }}
.endc
.end
