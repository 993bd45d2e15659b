* {{ name }}: p+ substrate guard ring, no device
* rendered from templates/guard_ring.spice.j2 by gaitrip/primitives/guard_ring.py

.subckt {{ name }} VSS
.ends
