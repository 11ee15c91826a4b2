* Ledvern bias mirror
.subckt ldv_bias vdd vss iref vbn vbp

* reference diode
N1 iref iref n1 vss nmos_rvt l=20n nfin=8 $ four units carry the 10 uA reference
N2 n1 iref vss vss nmos_rvt l=20n nfin=8 $ stacked like every consumer, for flicker

* PMOS diode, sets vbp
N3 vbp iref n3 vss nmos_rvt l=20n nfin=16 $ eight units, 20 uA keeps vbp stiff
N4 n3 iref vss vss nmos_rvt l=20n nfin=16 $ stacked with N3
N5 p5 vbp vdd vdd pmos_rvt l=20n nfin=16 $ eight units at 20 uA, so vbp is the unit gate voltage
N6 vbp vbp p5 vdd pmos_rvt l=20n nfin=16 $ stacked with N5

* NMOS diode, sets vbn
* vbn gets its own diode rather than the iref node, so the outside source and its
* pin capacitance never load the consumers' gates.
N7 p7 vbp vdd vdd pmos_rvt l=20n nfin=16 $ eight units, 20 uA
N8 vbn vbp p7 vdd pmos_rvt l=20n nfin=16 $ stacked with N7
N9 vbn vbn n9 vss nmos_rvt l=20n nfin=16 $ eight units at 20 uA, so vbn is the unit gate voltage
N10 n9 vbn vss vss nmos_rvt l=20n nfin=16 $ stacked with N9

* decoupling
C1 vbn vss {200e-15*cap_scale} $ holds vbn against gate kickback of tens of switched units
C2 vbp vdd {200e-15*cap_scale} $ to vdd, so vbp follows supply steps

* wire load
Cw_n1 n1 vss {0.15e-15*wire_scale}
Cw_n3 n3 vss {0.15e-15*wire_scale}
Cw_p5 p5 vss {0.15e-15*wire_scale}
Cw_p7 p7 vss {0.15e-15*wire_scale}
Cw_n9 n9 vss {0.15e-15*wire_scale}
Cw_vbn vbn vss {0.15e-15*wire_scale}
Cw_vbp vbp vss {0.15e-15*wire_scale}
.ends ldv_bias
