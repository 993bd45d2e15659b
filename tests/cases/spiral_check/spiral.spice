* spiral: the default spiral alone, one inductor2 instance
* input of the spiral check test: no wiring outside the coil, so q is the model's own

.subckt spiral LA LB VSS
XL1 LA LB VSS inductor2 w=10u s=2u d=140u nr_r=1
.ends spiral
