* Ledvern delay line
.subckt ldv_line vdd vss in vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 b0 b1 b2 b3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8

* stage bias
Xdac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac

* stages 0 to 8
Xstage0 vdd vss in tap0 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage1 vdd vss tap0 tap1 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage2 vdd vss tap1 tap2 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage3 vdd vss tap2 tap3 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage4 vdd vss tap3 tap4 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage5 vdd vss tap4 tap5 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage6 vdd vss tap5 tap6 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage7 vdd vss tap6 tap7 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xstage8 vdd vss tap7 tap8 vsn vsp tail_en b0 b1 b2 b3 ldv_stage

* dummy load on tap 8
Xdummy vdd vss tap8 dummy_out vsn vsp tail_en b0 b1 b2 b3 ldv_stage
.ends ldv_line
