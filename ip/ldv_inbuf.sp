* Ledvern input buffer
.subckt ldv_inbuf vdd vss clk_in out clk_cmp

* input stage
N1 a clk_in vss vss nmos_rvt l=20n nfin=2 $ light load on the kit driver
N2 a clk_in vdd vdd pmos_rvt l=20n nfin=2 $ equal fins with N1, so the input threshold sits near mid-rail

* line drive
N3 out a vss vss nmos_rvt l=20n nfin=3 $ sharp edge into stage 0
N4 out a vdd vdd pmos_rvt l=20n nfin=3 $ equal fins with N3 keep the duty cycle

* comparator clock
* clk_cmp is taken two stages after node a, so the comparator and deserializer
* kickback never reaches the node that times the line.
N5 b a vss vss nmos_rvt l=20n nfin=1 $ smallest load on a
N6 b a vdd vdd pmos_rvt l=20n nfin=1 $ smallest load on a
N7 clk_cmp b vss vss nmos_rvt l=20n nfin=3 $ about 2 fF of clock inputs
N8 clk_cmp b vdd vdd pmos_rvt l=20n nfin=3 $ about 2 fF of clock inputs, equal to N7

* wire load
Cw_a a vss {0.15e-15*wire_scale}
Cw_b b vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
Cw_clk_cmp clk_cmp vss {0.15e-15*wire_scale}
.ends ldv_inbuf
