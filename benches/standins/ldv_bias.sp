* Bias stand-in
.subckt ldv_bias vdd vss iref vbn vbp
Rref iref vss 30k
Bn vbn vss V = 0.35
Bp vbp vss V = {vdd} - 0.35
.ends ldv_bias
