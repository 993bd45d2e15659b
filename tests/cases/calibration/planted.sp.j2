* planted: band search over a planted map of the {{ locked | length }} band codes
* rendered by tests/test_calibration.py
{% from "benches/calibration.j2" import search %}

Rload   load  0     1k

{% set probe %}
* Step: read the planted map at the code
  if (cal_code lt 0) | (cal_code gt {{ top }})
    echo "outside code = $&cal_code" >> {{ record }}
    let cal_locked = 0
    let cal_dir = 0
  else
    let cal_locked = planted_locked[cal_code]
    let cal_dir = planted_dir[cal_code]
    let cal_rejection = planted_rejection[cal_code]
    echo "rejection = $&cal_rejection" >> {{ record }}
  end
{% endset %}

.control
* An operating point first, as batch mode exits 1 where nothing was simulated
op

* Planted map
* Each value is bracketed, as compose reads "0 -1" as one difference.
compose planted_locked     values ({{ locked | join(") (") }})
compose planted_dir        values ({{ direction | join(") (") }})
compose planted_rejection  values ({{ rejection | join(") (") }})

{{ search(probe, nominal, top, first, last, jump, steps, record) }}
.endc
.end
