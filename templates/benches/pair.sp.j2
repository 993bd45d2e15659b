* pair: base-emitter offset of the common-centroid npn13G2 pair
* rendered from templates/benches/pair.sp.j2 by gaitrip/benches.py

* Equal collector currents are forced by a high-gain loop on the second base.
* The loop and the tail are ideal, since they are the bench and not the cell.
Vcc     vcc  0    {vdd}
Vc1     vcc  c1   0
Vc2     vcc  c2   0
Vb1     b1   0    {{ base_v }}
Bloop   b2   0    V = v(b1) + {{ loop_gain }} * (i(Vc1) - i(Vc2))
Itail   e    0    {{ tail_a }}
Vss     vss  0    0

Xdut    c1 c2 b1 b2 e vss  {{ cell }}

.control
op
let offset = (v(b2) - v(b1)) * 1000
let collector = i(Vc1) * 1000
echo "offset_mv = $&offset"
echo "collector_ma = $&collector"
.endc
