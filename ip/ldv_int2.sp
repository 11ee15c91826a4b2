* Second integrator, gm-C
.subckt ldv_int2 vdd vss v1p v1n vbn vbp tail_en rst v2p v2n

* gate the bias in standby
* Both tails take vbn through a pass gate, and vcp is pulled to vdd so that the loads stop too.
N26 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ unit, static control of the switch gates
N27 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ matches N26
N28 vbn tail_en vbn_gated vss nmos_slvt l=20n nfin=8 $ slvt and eight fins, so the tail gates see vbn through a low resistance
N29 vbn tail_off vbn_gated vdd pmos_slvt l=20n nfin=2 $ keeps the pass gate on where the NMOS side is weak
N30 vbn_gated tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the gated bias at ground

* make a common-mode reference near vdd/2
* The divider is opened at the top and vref held at vss in standby, as in the pump.
N1 vref vref rp vdd pmos_rvt l=20n nfin=2 $ same diode pair as the pump, so both integrators sit alike
N2 rp vref rs vdd pmos_rvt l=20n nfin=2 $ stacked with N1
N31 rs tail_off vdd vdd pmos_rvt l=20n nfin=8 $ same switch as the pump divider
N3 vref vref rn vss nmos_rvt l=20n nfin=2 $ same fins as the PMOS diodes, so vref sits near vdd/2
N4 rn vref vss vss nmos_rvt l=20n nfin=2 $ stacked with N3
N32 vref tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds vref at vss in standby

* convert v1 to current
* v1p drives the v2n side, so a positive v1 raises v2p - v2n.
N5 gt vbn_gated gtm vss nmos_rvt l=20n nfin=4 $ two-unit tail, 5 uA
N6 gtm vbn_gated vss vss nmos_rvt l=20n nfin=4 $ stacked with N5 for flicker
N7 v2n v1p gt vss nmos_slvt l=20n nfin=2 $ slvt, so the tail keeps about 90 mV at ss_cold (lvt left it 5 to 15 mV and the gain fell to 0.09)
N8 v2p v1n gt vss nmos_slvt l=20n nfin=2 $ matches N7
N9 lp1 vcp vdd vdd pmos_rvt l=20n nfin=2 $ unit loads, half the tail each
N10 v2p vcp lp1 vdd pmos_rvt l=20n nfin=2 $ stacked with N9
N11 ln1 vcp vdd vdd pmos_rvt l=20n nfin=2 $ same as N9
N12 v2n vcp ln1 vdd pmos_rvt l=20n nfin=2 $ stacked with N11

* integrate on the second capacitors
* gm over 40 fF integrates v1 with a gain near 0.65 a cycle at 2 GHz tt (0.45 at ss and 0.62
* at ss_cold), which puts the second-order loop coefficient a2 k / a1 near 0.32.
C2p v2p vss {40e-15*cap_scale}
C2n v2n vss {40e-15*cap_scale}

* hold the output common mode
* The loads take vcp from this loop rather than vbp, which is left unconnected here.
* In standby vcp is pulled to vdd, so the loads cannot feed the integrator nodes.
N13 ct vbn_gated ctm vss nmos_rvt l=20n nfin=4 $ two-unit tail
N14 ctm vbn_gated vss vss nmos_rvt l=20n nfin=4 $ stacked with N13 for flicker
N15 vdd v2p ct vss nmos_slvt l=20n nfin=1 $ unit sense, light load on v2p, slvt for the tail's headroom as N7
N16 vdd v2n ct vss nmos_slvt l=20n nfin=1 $ matches N15
N17 vcp vref ct vss nmos_slvt l=20n nfin=2 $ the two one-fin sense devices in parallel, so balance sits at vref
N18 vcp vcp cpm vdd pmos_rvt l=20n nfin=2 $ unit diode mirrored by the loads
N19 cpm vcp vdd vdd pmos_rvt l=20n nfin=2 $ stacked with N18
N33 vcp tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, holds the loads off in standby

* reset to vref
* Reset ties both integrator nodes to vref, so the common mode starts where the feedback holds it.
N20 rstb rst vdd vdd pmos_rvt l=20n nfin=1 $ unit, drives two switch gates
N21 rstb rst vss vss nmos_rvt l=20n nfin=1 $ matches N20
N22 v2p rst vref vss nmos_rvt l=20n nfin=2 $ settles 40 fF to vref well within one clk4 cycle of reset
N23 v2p rstb vref vdd pmos_rvt l=20n nfin=2 $ matches N22
N24 v2n rst vref vss nmos_rvt l=20n nfin=2 $ same as N22
N25 v2n rstb vref vdd pmos_rvt l=20n nfin=2 $ same as N22

* add wire loads
Cw_vref vref vss {0.15e-15*wire_scale}
Cw_rs rs vss {0.15e-15*wire_scale}
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_vbn_gated vbn_gated vss {0.15e-15*wire_scale}
Cw_rp rp vss {0.15e-15*wire_scale}
Cw_rn rn vss {0.15e-15*wire_scale}
Cw_gt gt vss {0.15e-15*wire_scale}
Cw_gtm gtm vss {0.15e-15*wire_scale}
Cw_lp1 lp1 vss {0.15e-15*wire_scale}
Cw_ln1 ln1 vss {0.15e-15*wire_scale}
Cw_ct ct vss {0.15e-15*wire_scale}
Cw_ctm ctm vss {0.15e-15*wire_scale}
Cw_vcp vcp vss {0.15e-15*wire_scale}
Cw_cpm cpm vss {0.15e-15*wire_scale}
Cw_rstb rstb vss {0.15e-15*wire_scale}
Cw_v2p v2p vss {0.15e-15*wire_scale}
Cw_v2n v2n vss {0.15e-15*wire_scale}
.ends ldv_int2
