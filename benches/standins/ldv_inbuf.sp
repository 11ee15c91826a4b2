* Input buffer stand-in
.subckt ldv_inbuf vdd vss clk_in out clk_cmp
Bo out vss I = (v(out) - {vdd}*0.5*(1 + tanh((v(clk_in)-{vdd}/2)/0.03))) * 200u
Co out vss 1f
Bc clk_cmp vss I = (v(clk_cmp) - {vdd}*0.5*(1 - tanh((v(clk_in)-{vdd}/2)/0.03))) * 200u
Cc clk_cmp vss 1f
.ends ldv_inbuf
