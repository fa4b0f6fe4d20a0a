* ground ladder: two plates on a two-section ladder, port vss
* A's plate at the far end sees 2 || (1 + 2 || 1) = 10/11 ohm; B's, one section in, 2 || 1 || 3 = 6/11
* ohm; the part common to both is 4/11 ohm (1 A into A's plate leaves 4/11 V at B's).
.subckt ladder vss top_a top_b
XCA top_a vss__label3xt0 cap_cmim l=10u w=10u
XCB top_b vss__label3xt1 cap_cmim l=10u w=10u
Rw0 vss vss__label3xt1 1
Rw1 vss__label3xt1 vss__label3xt0 1
Rw2 vss__label3xt1 vss 2
Rw3 vss__label3xt0 vss 2.0e0
Cw0 top_a vss__label3xt0 1e-15
.ends ladder
