* {{ name }}: octagonal TopMetal2 spiral, {{ turns }} turn(s), in a substrate ring
* rendered from templates/spiral.spice.j2 by gaitrip/primitives/spiral.py

.subckt {{ name }} LA LB VSS
XL1 LA LB VSS inductor2 w={{ width }}u s={{ spacing }}u d={{ inner }}u nr_r={{ turns }}
.ends
