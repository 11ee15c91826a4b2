* Ledvern tap buffer
.subckt ldv_tapbuf vdd vss in out aux

* tap load seen by the line
N1 x in vss vss nmos_rvt l=20n nfin=2 $ fixed, the line counts on this load
N2 x in vdd vdd pmos_rvt l=20n nfin=2 $ fixed, the line counts on this load

* out driver
N3 out x vss vss nmos_rvt l=20n nfin=3 $ fanout near 3 on x and on out
N4 out x vdd vdd pmos_rvt l=20n nfin=3 $ fanout near 3 on x and on out

* aux chain
* Three stages keep aux off node x, so the aux load moves out by far less than 1 ps.
N5 y x vss vss nmos_rvt l=20n nfin=1 $ smallest load on x
N6 y x vdd vdd pmos_rvt l=20n nfin=1 $ smallest load on x
N7 z y vss vss nmos_rvt l=20n nfin=2 $ fanout near 2 from y
N8 z y vdd vdd pmos_rvt l=20n nfin=2 $ fanout near 2 from y
N9 aux z vss vss nmos_rvt l=20n nfin=4 $ three sampler clocks at ss
N10 aux z vdd vdd pmos_rvt l=20n nfin=4 $ three sampler clocks at ss

* wire load
Cw_x x vss {0.15e-15*wire_scale}
Cw_y y vss {0.15e-15*wire_scale}
Cw_z z vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
Cw_aux aux vss {0.15e-15*wire_scale}
.ends ldv_tapbuf
