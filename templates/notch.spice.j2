* {{ name }}: {{ turns }}-turn spiral between two {{ capacitance }} fF cap_cmim, about {{ resonance }} GHz
* rendered from templates/notch.spice.j2 by gaitrip/primitives/notch.py

.subckt {{ name }} P N VSS
XCP P NP cap_cmim w={{ side }}u l={{ side }}u
XL NP NN VSS inductor2 w={{ width }}u s={{ spacing }}u d={{ inner }}u nr_r={{ turns }}
XCN NN N cap_cmim w={{ side }}u l={{ side }}u
* DC return of the floating spiral, {{ bias_ohm }} ohm on each port
XRP NP VSS VSS rppd {{ bias }}
XRN NN VSS VSS rppd {{ bias }}
.ends
