* Second integrator stand-in
* The transconductance scales with tail_en.
.subckt ldv_int2 vdd vss v1p v1n vbn vbp tail_en rst v2p v2n
Bp v2p vss I = -10u*(v(v1p)-v(v1n))*v(tail_en)/{vdd} + (v(v2p)-{vdd}/2)*1m*v(rst)/{vdd} + 1m*(max(v(v2p)-{vdd}+0.1,0) + min(v(v2p)-0.1,0))
Bn v2n vss I = 10u*(v(v1p)-v(v1n))*v(tail_en)/{vdd} + (v(v2n)-{vdd}/2)*1m*v(rst)/{vdd} + 1m*(max(v(v2n)-{vdd}+0.1,0) + min(v(v2n)-0.1,0))
Cp v2p vss {20f*cap_scale}
Cn v2n vss {20f*cap_scale}
.ends ldv_int2
