* synthetic: lock test of one calibration step on a planted output phase
* rendered by tests/test_calibration.py
{% from "benches/calibration.j2" import lock_test %}

* Output at {{ harmonic }} x fin with a phase ramp of {{ ramp }} rad/s from the watch start
Bvi     vi    0     v = cos(2 * pi * {{ harmonic }} * {{ fin }} * time + {{ phase }} + {{ ramp }} * (time - {{ start }}))
Rvi     vi    0     1k

.control
tran 0.5p 3n 0 0.5p
let cal_fin = {{ fin }}
let cal_start = {{ start }}
{{ lock_test(limit, crossings, periods, record) }}
echo "locked = $&cal_locked dir = $&cal_dir" >> {{ record }}
.endc
.end
