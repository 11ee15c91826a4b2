* Charge pump stand-in
* 20 uA into 20 fF each side, clamped at the rails, reset to mid-rail, scaled by tail_en
.subckt ldv_cp vdd vss up upb dn dnb vbn vbp tail_en rst v1p v1n
Bp v1p vss I = -20u*(v(up)-v(dn))*v(tail_en)/{vdd}/{vdd} + (v(v1p)-{vdd}/2)*1m*v(rst)/{vdd} + 1m*(max(v(v1p)-{vdd}+0.1,0) + min(v(v1p)-0.1,0))
Bn v1n vss I = 20u*(v(up)-v(dn))*v(tail_en)/{vdd}/{vdd} + (v(v1n)-{vdd}/2)*1m*v(rst)/{vdd} + 1m*(max(v(v1n)-{vdd}+0.1,0) + min(v(v1n)-0.1,0))
Cp v1p vss {20f*cap_scale}
Cn v1n vss {20f*cap_scale}
.ic v(v1p)={vdd/2} v(v1n)={vdd/2}
.ends ldv_cp
