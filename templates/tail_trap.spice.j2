* {{ name }}: {{ turns }}-turn spiral in parallel with {{ capacitance }} fF cap_cmim, {{ resonance }} GHz by their series L and C alone
* rendered from templates/tail_trap.spice.j2 by gaitrip/primitives/tail_trap.py

.subckt {{ name }} A B VSS
XL A B VSS inductor2 w={{ width }}u s={{ spacing }}u d={{ inner }}u nr_r={{ turns }}
XC A B cap_cmim w={{ side }}u l={{ side }}u
.ends
