* matching inductor, Q = 15 at 24.125 GHz
.subckt ind_q15 A B l=1n
L1 A MID {l}
* series loss that gives Q = 15 at 24.125 GHz
R1 MID B {2*3.14159265*24.125e9*l/15}
.ends ind_q15
