* Delay stage stand-in
* Each half is a threshold source behind a conductance set by vsn and the band. With tail_en
* low the output is pulled to vdd.
.subckt ldv_stage vdd vss in out vsn vsp tail_en b0 b1 b2 b3
.param cnode = 1f
Bband band vss V = (v(b0)+2*v(b1)+4*v(b2)+8*v(b3))/{vdd}
Rband band vss 1meg
Bm mid vss I = (v(mid) - {vdd}*0.5*(1 - tanh((v(in)-{vdd}/2)/0.03))) * 31u*v(vsn)/0.35/(1+0.05*v(band))
Cm mid vss {cnode}
Bo out vss I = (v(out) - {vdd}*0.5*(1 - tanh((v(mid)-{vdd}/2)/0.03))) * 31u*v(vsn)/0.35/(1+0.05*v(band))
Co out vss {cnode}
Bhold out vss I = (v(out) - {vdd}) * 10u*(1 - v(tail_en)/{vdd})
.ends ldv_stage
