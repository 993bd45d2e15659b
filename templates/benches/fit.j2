{# -----------------------------------------------------------------------------
   fit.j2                   Adler fit of a locked phase, ngspice control
   ----------------------------------------------------------------------------- #}
{# Adler fit through the locked points (fit_x1, fit_p1) to (fit_x3, fit_p3),
   offsets from the carrier in Hz and phases in rad: sin(p - fit_psi0) =
   (x - fit_x0) / fit_fl. The collinearity of the three sines fixes tan(psi0);
   of its two roots the one that puts the middle point on the stable side is
   taken. fit_ok is 0 where the points fix no window. #}
{% macro adler_fit(floor, record) %}
  let fit_ok = 0
  let fit_w = (fit_x2 - fit_x1) / (fit_x3 - fit_x1)
  let fit_a = sin(fit_p2) - sin(fit_p1) - fit_w * (sin(fit_p3) - sin(fit_p1))
  let fit_b = cos(fit_p2) - cos(fit_p1) - fit_w * (cos(fit_p3) - cos(fit_p1))
  if abs(fit_a) + abs(fit_b) gt {{ floor }}
    if abs(fit_b) gt 0
      let fit_psi0 = atan(fit_a / fit_b)
    else
      let fit_psi0 = pi / 2
    end
    if cos(fit_p2 - fit_psi0) lt 0
      let fit_psi0 = fit_psi0 + pi
    end
    let fit_s1 = sin(fit_p1 - fit_psi0)
    let fit_s3 = sin(fit_p3 - fit_psi0)
    if (abs(fit_s3 - fit_s1) gt {{ floor }}) & (cos(fit_p1 - fit_psi0) gt 0) & (cos(fit_p3 - fit_psi0) gt 0)
      let fit_fl = (fit_x3 - fit_x1) / (fit_s3 - fit_s1)
      let fit_x0 = fit_x1 - fit_fl * fit_s1
      let fit_fl = abs(fit_fl)
      let fit_ok = 1
    end
  end
  echo "fit ok = $&fit_ok" >> {{ record }}
  if fit_ok eq 1
    echo "fit centre = $&fit_x0 half = $&fit_fl" >> {{ record }}
  end
{% endmacro %}
