* Weighted clocked comparator
.subckt ldv_cmp vdd vss v1p v1n v2p v2n clk dout doutb

* sum both integrators in the 2:1 feed-forward ratio
N1 xp v1p tail vss nmos_lvt l=20n nfin=4 $ weight a1, twice the fins of a2
N2 xp v2p tail vss nmos_lvt l=20n nfin=2 $ weight a2
N3 xn v1n tail vss nmos_lvt l=20n nfin=4 $ matches N1
N4 xn v2n tail vss nmos_lvt l=20n nfin=2 $ matches N2
N5 tail clk vss vss nmos_rvt l=20n nfin=8 $ wide tail and latch for a decision near 50 ps at ss

* regenerate
N6 oa ob xp vss nmos_rvt l=20n nfin=3 $ regenerates within the 50 ps decision at ss with the eight-fin tail
N7 ob oa xn vss nmos_rvt l=20n nfin=3 $ matches N6
N8 oa ob vdd vdd pmos_rvt l=20n nfin=3 $ matches the NMOS pair, so oa and ob swing fully
N9 ob oa vdd vdd pmos_rvt l=20n nfin=3 $ matches N8

* precharge while clk is low
N10 oa clk vdd vdd pmos_rvt l=20n nfin=1 $ unit, precharge has half a period
N11 ob clk vdd vdd pmos_rvt l=20n nfin=1 $ matches N10
N12 xp clk vdd vdd pmos_rvt l=20n nfin=1 $ unit, clears the input pair drains in half a period
N13 xn clk vdd vdd pmos_rvt l=20n nfin=1 $ matches N12

* buffer the decision nodes
* The hold latch loads the decision nodes through these inverters. Loaded directly, its state
* made a few millivolts of hysteresis at the inputs.
N14 sa oa vdd vdd pmos_rvt l=20n nfin=1 $ unit, light load on the decision node
N15 sa oa vss vss nmos_rvt l=20n nfin=1 $ matches N14
N16 sb ob vdd vdd pmos_rvt l=20n nfin=1 $ same as N14, both decision nodes see one load
N17 sb ob vss vss nmos_rvt l=20n nfin=1 $ same as N15

* latch the decision, set by oa and sa, cleared by ob and sb
* Each side is pulled by one device in either direction, so both decisions reach dout equally
* fast. The unit keeper only holds the result through the precharge.
N18 hq oa vdd vdd pmos_rvt l=20n nfin=2 $ two fins overpower the unit keeper
N19 hq sb vss vss nmos_rvt l=20n nfin=2 $ matches N18, two fins overpower the unit keeper
N20 hqb ob vdd vdd pmos_rvt l=20n nfin=2 $ same as N18, both decisions equally fast
N21 hqb sa vss vss nmos_rvt l=20n nfin=2 $ same as N19
N22 hq hqb vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper
N23 hq hqb vss vss nmos_rvt l=20n nfin=1 $ unit keeper
N24 hqb hq vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper
N25 hqb hq vss vss nmos_rvt l=20n nfin=1 $ unit keeper

* drive dout and doutb
N26 dout hqb vdd vdd pmos_rvt l=20n nfin=3 $ DTC select flop and deserializer, about 1.5 fF
N27 dout hqb vss vss nmos_rvt l=20n nfin=3 $ matches N26
N28 doutb hq vdd vdd pmos_rvt l=20n nfin=3 $ same size as dout, so both latch nodes see one load
N29 doutb hq vss vss nmos_rvt l=20n nfin=3 $ matches N28

* add wire loads
Cw_xp xp vss {0.15e-15*wire_scale}
Cw_xn xn vss {0.15e-15*wire_scale}
Cw_tail tail vss {0.15e-15*wire_scale}
Cw_oa oa vss {0.15e-15*wire_scale}
Cw_ob ob vss {0.15e-15*wire_scale}
Cw_hq hq vss {0.15e-15*wire_scale}
Cw_hqb hqb vss {0.15e-15*wire_scale}
Cw_sa sa vss {0.15e-15*wire_scale}
Cw_sb sb vss {0.15e-15*wire_scale}
Cw_dout dout vss {0.15e-15*wire_scale}
Cw_doutb doutb vss {0.15e-15*wire_scale}
.ends ldv_cmp
