* Tap buffer stand-in
.subckt ldv_tapbuf vdd vss in out aux
Bo out vss I = (v(out) - {vdd}*0.5*(1 + tanh((v(in)-{vdd}/2)/0.03))) * 200u
Co out vss 1f
Ba aux vss I = (v(aux) - {vdd}*0.5*(1 + tanh((v(in)-{vdd}/2)/0.03))) * 200u
Ca aux vss 1f
.ends ldv_tapbuf
