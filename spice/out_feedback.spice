* output-stage shunt feedback: collector to base, outside the drawn core
.subckt out_feedback C B VSS
* 1 kOhm gives the output stage a positive input resistance at fast_cold, where it was negative, and
* flattens the path's response. 1.5 and 2 kOhm left the nodal loop at the output-stage base negative
* at fast_cold with 0.2 nH and 100 pH.
XRF C FB VSS rppd w=1u l=3.619u
* 1 pF DC block
XCF FB B cap_cmim w=25.8u l=25.8u
.ends out_feedback
