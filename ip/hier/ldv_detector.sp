* Vernier delta-sigma time detector
.subckt ldv_detector vdd vss t0 t8 t4 t6 clk_cmp vbn vbp tail_en rst dout doutb
Xdtc vdd vss t0 t8 dout t6 vbn vbp x0 x8 ldv_vdtc
Xpfd vdd vss x0 x8 t4 up upb dn dnb ldv_pfd
Xcp vdd vss up upb dn dnb vbn vbp tail_en rst v1p v1n ldv_cp
Xint vdd vss v1p v1n vbn vbp tail_en rst v2p v2n ldv_int2
Xcmp vdd vss v1p v1n v2p v2n clk_cmp dout doutb ldv_cmp
.ends ldv_detector
