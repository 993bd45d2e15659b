* ppf_array with a device the kit does not have
.subckt ppf_array INP INN P0 P90 P180 P270 BIAS VSS
XCA A INP cap_nokit w=20u l=20u
XCB B INN cap_cmim w=20u l=20u
XRA A BIAS VSS rppd w=1u l=4u
XRB B BIAS VSS rppd w=1u l=4u
XR0 A P0 VSS rppd w=2u l=1.66u
XC0 P0 BIAS cap_cmim w=6.46u l=6.46u
XC90 P90 A cap_cmim w=6.46u l=6.46u
XR90 BIAS P90 VSS rppd w=2u l=1.66u
XR180 B P180 VSS rppd w=2u l=1.66u
XC180 P180 BIAS cap_cmim w=6.46u l=6.46u
XC270 P270 B cap_cmim w=6.46u l=6.46u
XR270 BIAS P270 VSS rppd w=2u l=1.66u
.ends
