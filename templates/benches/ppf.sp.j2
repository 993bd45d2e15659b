* ppf: quadrature of the polyphase filter array at fin, loaded by two limiter pairs
* rendered from templates/benches/ppf.sp.j2 by gaitrip/benches.py

.param vinj={{ vinj }} fin={{ fin }}

* Differential drive from zero impedance, starting at zero
Vdd     vdd  0    {vdd}
Vss     vss  0    0
Vinp    inp  0    sin(0 {vinj / 2} {fin})
Vinn    inn  0    sin(0 {-vinj / 2} {fin})

* Limiter base bias, as in the feasibility study
Vbias   bias 0    {vdd - {{ bias_drop }}}

Xdut    inp inn p0 p90 p180 p270 bias vss  {{ cell }}

* Limiter inputs: npn13G2 pairs of the planned size on ideal tails
XQi1    vdd  p0   ei   vss  npn13G2 Nx={{ emitters }}
XQi2    vdd  p180 ei   vss  npn13G2 Nx={{ emitters }}
Iti     ei   vss  {{ tail_a }}
XQq1    vdd  p90  eq   vss  npn13G2 Nx={{ emitters }}
XQq2    vdd  p270 eq   vss  npn13G2 Nx={{ emitters }}
Itq     eq   vss  {{ tail_a }}

.control
tran {{ step }} {{ stop }} {{ start }} {{ step }}
let vi = v(p0) - v(p180)
let vq = v(p90) - v(p270)
let vin = v(inp) - v(inn)
wrdata ppf.txt vi vq vin
.endc
