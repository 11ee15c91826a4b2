* Ledvern tap buffer
.subckt ldv_tapbuf vdd vss in out aux

* out trunk, the tap load that the out branch adds
N1 x in vss vss nmos_rvt l=20n nfin=2 $ fixed, the line counts on this load
N2 x in vdd vdd pmos_rvt l=20n nfin=2 $ fixed, the line counts on this load

* out driver
N3 out x vss vss nmos_rvt l=20n nfin=3 $ fanout near 3 on x and on out
N4 out x vdd vdd pmos_rvt l=20n nfin=3 $ fanout near 3 on x and on out

* aux branch straight from the tap
* On taps 0 and 8 aux clocks the detector, whose offset is not chopped, so the branch has no
* device under 8 fins and does not share x with the out loads. Every tap takes this same cell
* because a cell of their own for taps 0 and 8 would need a dummy of the same input on the
* other seven taps, which draws about the same current as this branch and only matches the
* tap load approximately.
N5 y in vss vss nmos_rvt l=20n nfin=24 $ times the rising tap edge, 0.07 ps a mV of its threshold at ss
N6 y in vdd vdd pmos_rvt l=20n nfin=8 $ off on the rising edge, so 8 fins keep the tap load down
N7 aux y vss vss nmos_rvt l=20n nfin=8 $ the falling aux edge times nothing in the detector
N8 aux y vdd vdd pmos_rvt l=20n nfin=16 $ drives the rising aux edge into the DTC input or three sampler clocks

* wire load
Cw_x x vss {0.15e-15*wire_scale}
Cw_y y vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
Cw_aux aux vss {0.15e-15*wire_scale}
.ends ldv_tapbuf
