* hbt_pair with three units on the second half against two on the first
* input of the pair bench test: the second half needs about 11.9 mV less base drive

.subckt hbt_pair C1 C2 B1 B2 E VSS
XQ1_0 C1 B1 E VSS npn13G2 Nx=1
XQ1_1 C1 B1 E VSS npn13G2 Nx=1
XQ2_0 C2 B2 E VSS npn13G2 Nx=1
XQ2_1 C2 B2 E VSS npn13G2 Nx=1
XQ2_2 C2 B2 E VSS npn13G2 Nx=1
.ends
