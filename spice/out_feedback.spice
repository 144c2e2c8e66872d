* output-stage shunt feedback: collector to base, outside the drawn core
.subckt out_feedback C B VSS
* 1 kOhm takes the output stage's gain down by about 4 dB at fast_cold, where its input resistance was
* negative, and flattens the path's response. Lower values cost P1dB, higher ones left the nodal loop
* at the output-stage base negative at fast_cold.
XRF C FB VSS rppd w=1u l=3.619u
* 1 pF DC block
XCF FB B cap_cmim w=25.8u l=25.8u
.ends out_feedback
