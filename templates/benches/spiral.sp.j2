* spiral: inductance and quality factor of the tank spiral at {{ (frequency / 1e9) | round(1) }} GHz
* rendered from templates/benches/spiral.sp.j2 by gaitrip/benches.py

* LB and the substrate are grounded, as in a tank whose spiral returns to VDD.
* The 1 A drive makes the voltage at LA the impedance.
Iac     0    la   dc 0 ac 1
Xdut    la   0    0    {{ cell }}

.control
ac lin 1 {{ frequency }} {{ frequency }}
let z = v(la)
let l_ph = imag(z) / (2 * {{ pi }} * {{ frequency }}) * 1e12
let q = imag(z) / real(z)
let r_ohm = real(z)
echo "l_ph = $&l_ph"
echo "q = $&q"
echo "r_ohm = $&r_ohm"
.endc
