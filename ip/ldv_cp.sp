* Differential charge pump
.subckt ldv_cp vdd vss up upb dn dnb vbn vbp tail_en rst v1p v1n

* gate the bias in standby
* The common-mode tail takes vbn through a pass gate, and vcp is pulled to vdd, so the pump
* sources are off too. The pump sinks stay on vbn and its decoupling, because their gates take
* the kick of every pulse. They carry no current in standby even with an up or dn pulse held,
* because the reset then ties the integrator nodes to vref, which is held at vss.
N30 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ unit, static control of the switch gates
N31 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ matches N30
N32 vbn tail_en vbn_gated vss nmos_slvt l=20n nfin=8 $ slvt and eight fins, so the tail gates see vbn through a low resistance
N33 vbn tail_off vbn_gated vdd pmos_slvt l=20n nfin=2 $ keeps the pass gate on where the NMOS side is weak
N34 vbn_gated tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the gated bias at ground

* make a common-mode reference near vdd/2
* The divider has no tail to gate, so a switch opens it at the top in standby and vref is held
* at vss. With the reset held the integrator nodes follow vref, so nothing is left floating.
N1 vref vref rp vdd pmos_rvt l=20n nfin=2 $ diode stacks of equal strength, about 1.5 uA
N2 rp vref rs vdd pmos_rvt l=20n nfin=2 $ stacked with N1
N35 rs tail_off vdd vdd pmos_rvt l=20n nfin=8 $ eight fins, so its drop at 1.5 uA moves vref by under a millivolt
N3 vref vref rn vss nmos_rvt l=20n nfin=2 $ same fins as the PMOS diodes, so vref sits near vdd/2
N4 rn vref vss vss nmos_rvt l=20n nfin=2 $ stacked with N3
N36 vref tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds vref at vss in standby

* sense the common mode
* The pair steers 5 uA. Its vref half feeds the diode that sets vcp, so a high common mode raises
* vcp and cuts the pump sources until they match the vbn sinks. The sources take vcp rather than
* vbp, which is left unconnected here.
N5 ct vbn_gated ctm vss nmos_rvt l=20n nfin=4 $ two-unit tail
N6 ctm vbn_gated vss vss nmos_rvt l=20n nfin=4 $ stacked with N5 for flicker
N7 vdd v1p ct vss nmos_slvt l=20n nfin=1 $ slvt, so the tail keeps about 90 mV at ss_cold (lvt left it 30 mV, and v1 stayed about 0.1 V under vref)
N8 vdd v1n ct vss nmos_slvt l=20n nfin=1 $ matches N7
N9 vcp vref ct vss nmos_slvt l=20n nfin=2 $ the two one-fin sense devices in parallel, so balance sits at vref
N10 vcp vcp cpm vdd pmos_rvt l=20n nfin=2 $ unit diode, 2.5 uA in balance
N11 cpm vcp vdd vdd pmos_rvt l=20n nfin=2 $ stacked with N10
Ccm vcp vss {5e-15*cap_scale} $ slows the common-mode loop well below the pulse rate
N37 vcp tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, holds the pump sources off in standby

* source into v1p and sink from v1n on up
N12 su1 vcp vdd vdd pmos_rvt l=20n nfin=8 $ four units, 10 uA
N13 su2 vcp su1 vdd pmos_rvt l=20n nfin=8 $ stacked with N12 for flicker
N14 v1p upb su2 vdd pmos_rvt l=20n nfin=2 $ small switch for little charge injection, still well above 10 uA
N15 v1n up ku2 vss nmos_rvt l=20n nfin=2 $ same as the source switch
N16 ku2 vbn ku1 vss nmos_rvt l=20n nfin=8 $ four units, 10 uA
N17 ku1 vbn vss vss nmos_rvt l=20n nfin=8 $ stacked with N16 for flicker

* source into v1n and sink from v1p on dn
N18 sd1 vcp vdd vdd pmos_rvt l=20n nfin=8 $ same as N12, so up and dn source alike
N19 sd2 vcp sd1 vdd pmos_rvt l=20n nfin=8 $ stacked with N18 for flicker
N20 v1n dnb sd2 vdd pmos_rvt l=20n nfin=2 $ same as N14
N21 v1p dn kd2 vss nmos_rvt l=20n nfin=2 $ same as N15
N22 kd2 vbn kd1 vss nmos_rvt l=20n nfin=8 $ same as N16
N23 kd1 vbn vss vss nmos_rvt l=20n nfin=8 $ stacked with N22 for flicker

* integrate on the first capacitors
* 10 uA on each side into 10 fF moves v1p - v1n by 2 mV for each picosecond of pulse difference.
C1p v1p vss {10e-15*cap_scale}
C1n v1n vss {10e-15*cap_scale}

* reset to vref
* Reset ties both integrator nodes to vref, so the common mode starts where the feedback holds it.
N24 rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ unit, drives two switch gates
N25 rstb rst vss vss nmos_rvt l=20n nfin=1 $ matches N24
N26 v1p rst vref vss nmos_rvt l=20n nfin=2 $ settles 10 fF to vref in far less than one clk4 cycle of reset
N27 v1p rstb vref vdd pmos_rvt l=20n nfin=2 $ matches N26
N28 v1n rst vref vss nmos_rvt l=20n nfin=2 $ same as N26
N29 v1n rstb vref vdd pmos_rvt l=20n nfin=2 $ same as N26

* add wire loads
Cw_vref vref vss {0.15e-15*wire_scale}
Cw_rs rs vss {0.15e-15*wire_scale}
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_vbn_gated vbn_gated vss {0.15e-15*wire_scale}
Cw_rp rp vss {0.15e-15*wire_scale}
Cw_rn rn vss {0.15e-15*wire_scale}
Cw_ct ct vss {0.15e-15*wire_scale}
Cw_ctm ctm vss {0.15e-15*wire_scale}
Cw_vcp vcp vss {0.15e-15*wire_scale}
Cw_cpm cpm vss {0.15e-15*wire_scale}
Cw_su1 su1 vss {0.15e-15*wire_scale}
Cw_su2 su2 vss {0.15e-15*wire_scale}
Cw_ku1 ku1 vss {0.15e-15*wire_scale}
Cw_ku2 ku2 vss {0.15e-15*wire_scale}
Cw_sd1 sd1 vss {0.15e-15*wire_scale}
Cw_sd2 sd2 vss {0.15e-15*wire_scale}
Cw_kd1 kd1 vss {0.15e-15*wire_scale}
Cw_kd2 kd2 vss {0.15e-15*wire_scale}
Cw_rstb rstb vss {0.15e-15*wire_scale}
Cw_v1p v1p vss {0.15e-15*wire_scale}
Cw_v1n v1n vss {0.15e-15*wire_scale}
.ends ldv_cp
