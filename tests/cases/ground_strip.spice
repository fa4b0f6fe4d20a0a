* ground_strip: a Metal5 strip with a vss pin at each end and a MIM on it
.subckt ground_strip vss top
XC1 top vss cap_cmim w=10u l=10u
.ends ground_strip
