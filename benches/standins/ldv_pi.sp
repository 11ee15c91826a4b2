* Interpolator stand-in
* The output is held high while tail_en is low.
.subckt ldv_pi vdd vss e0 e2 e4 e6 o1 o3 o5 o7 es0 es1 os0 os1 w0 w1 w2 w3 vbn tail_en out
Beven even vss V = (1-v(es1)/{vdd})*(1-v(es0)/{vdd})*v(e0) + (1-v(es1)/{vdd})*(v(es0)/{vdd})*v(e2) + (v(es1)/{vdd})*(1-v(es0)/{vdd})*v(e4) + (v(es1)/{vdd})*(v(es0)/{vdd})*v(e6)
Bodd odd vss V = (1-v(os1)/{vdd})*(1-v(os0)/{vdd})*v(o1) + (1-v(os1)/{vdd})*(v(os0)/{vdd})*v(o3) + (v(os1)/{vdd})*(1-v(os0)/{vdd})*v(o5) + (v(os1)/{vdd})*(v(os0)/{vdd})*v(o7)
Bweight weight vss V = (v(w0)+v(w1)+v(w2)+v(w3))/{vdd}
Bmix mix vss I = (v(mix) - ((4-v(weight))*v(even) + v(weight)*v(odd))/4) * 20u
Cmix mix vss 1f
Bo out vss I = (v(out) - v(tail_en)*0.5*(1 + tanh((v(mix)-{vdd}/2)/0.03)) - ({vdd} - v(tail_en))) * 200u
Co out vss 1f
.ends ldv_pi
