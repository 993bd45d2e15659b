* spiral bench that prints l_ph and no q

Iac     0    la   dc 0 ac 1
Xdut    la   0    0    spiral

.control
ac lin 1 30e9 30e9
let l_ph = imag(v(la)) / (2 * 3.141592653589793 * 30e9) * 1e12
echo "l_ph = $&l_ph"
.endc
