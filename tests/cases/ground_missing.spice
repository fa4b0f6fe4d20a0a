* ground ladder whose far plate is joined by no resistor
.subckt ladder vss top_a top_b
XCA top_a vss__label3xt0 cap_cmim l=10u w=10u
XCB top_b vss__label3xt1 cap_cmim l=10u w=10u
Rw0 vss vss__label3xt1 1
Rw2 vss__label3xt1 vss 2
Cw0 top_a vss__label3xt0 1e-15
.ends ladder
