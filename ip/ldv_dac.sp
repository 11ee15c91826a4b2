* Ledvern fine current DAC
.subckt ldv_dac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp

* gate the bias in standby
* The DAC takes vbn through a pass gate, so tail_en low stops every current it sets while
* ldv_bias keeps running. A series switch in the base stack would cost the replica headroom.
N41 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ unit, static control of three switch gates
N42 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ matches N41
N43 vbn tail_en vbn_gated vss nmos_slvt l=20n nfin=8 $ slvt and eight fins, so the tail gates see vbn through a low resistance
N44 vbn tail_off vbn_gated vdd pmos_slvt l=20n nfin=2 $ keeps the pass gate on where the NMOS side is weak
N45 vbn_gated tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the gated bias at ground

* park the stage bias in standby
* Both replica diodes lose their current, so their nodes are clamped to the rails and every
* starving stack of the line is hard off rather than leaking at a floating gate.
N46 vsp tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, only holds vsp at vdd in standby
N47 vsn tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds vsn at vss in standby

* base current, 18 units of vbn
N1 vsp vbn_gated bx vss nmos_rvt l=20n nfin=36 $ 45 uA, sets the slowest delay of each band
N2 bx vbn_gated vss vss nmos_rvt l=20n nfin=36 $ stacked with N1 for flicker

* LSB bias, one unit divided by 24
* The binary cells run at vbl, where a two-fin stack carries 2.5 uA / 24, so the
* whole DAC stays monotonic without cells below one fin.
N3 pl vbn_gated lx vss nmos_rvt l=20n nfin=2 $ one vbn unit, 2.5 uA
N4 lx vbn_gated vss vss nmos_rvt l=20n nfin=2 $ stacked with N3
N5 plx pl vdd vdd pmos_rvt l=20n nfin=2 $ diode for the LSB mirror, one unit
N6 pl pl plx vdd pmos_rvt l=20n nfin=2 $ stacked with N5
N7 pmx pl vdd vdd pmos_rvt l=20n nfin=2 $ mirrors the unit to vbl
N8 vbl pl pmx vdd pmos_rvt l=20n nfin=2 $ stacked with N7
N9 vbl vbl vblx vss nmos_rvt l=20n nfin=48 $ 24 units
N10 vblx vbl vss vss nmos_rvt l=20n nfin=48 $ stacked with N9

* binary cells, switched into the PMOS replica
N11 vsp d0 c0 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 0.1 uA
N12 c0 vbl x0 vss nmos_rvt l=20n nfin=2 $ one LSB, 2.5 uA / 24
N13 x0 vbl vss vss nmos_rvt l=20n nfin=2 $ stacked with N12
N14 vsp d1 c1 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 0.2 uA
N15 c1 vbl x1 vss nmos_rvt l=20n nfin=4 $ two LSBs
N16 x1 vbl vss vss nmos_rvt l=20n nfin=4 $ stacked with N15
N17 vsp d2 c2 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 0.4 uA
N18 c2 vbl x2 vss nmos_rvt l=20n nfin=8 $ four LSBs
N19 x2 vbl vss vss nmos_rvt l=20n nfin=8 $ stacked with N18
N20 vsp d3 c3 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 0.8 uA
N21 c3 vbl x3 vss nmos_rvt l=20n nfin=16 $ eight LSBs
N22 x3 vbl vss vss nmos_rvt l=20n nfin=16 $ stacked with N21
N23 vsp d4 c4 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 1.7 uA
N24 c4 vbl x4 vss nmos_rvt l=20n nfin=32 $ 16 LSBs
N25 x4 vbl vss vss nmos_rvt l=20n nfin=32 $ stacked with N24
N26 vsp d5 c5 vss nmos_rvt l=20n nfin=4 $ switch, widened for the cell drain headroom
N27 c5 vbl x5 vss nmos_rvt l=20n nfin=64 $ 32 LSBs
N28 x5 vbl vss vss nmos_rvt l=20n nfin=64 $ stacked with N27
N29 vsp d6 c6 vss nmos_rvt l=20n nfin=4 $ switch, widened for the cell drain headroom
N30 c6 vbl x6 vss nmos_rvt l=20n nfin=128 $ 64 LSBs
N31 x6 vbl vss vss nmos_rvt l=20n nfin=128 $ stacked with N30
N32 vsp d7 c7 vss nmos_rvt l=20n nfin=8 $ upper switches widened to keep the cell drain headroom
N33 c7 vbl x7 vss nmos_rvt l=20n nfin=256 $ 128 LSBs
N34 x7 vbl vss vss nmos_rvt l=20n nfin=256 $ stacked with N33

* PMOS replica diode
* Replicas have 32 fins a device, matched 1:1 to the first inverter stacks of every stage.
N35 rpx vsp vdd vdd pmos_rvt l=20n nfin=32 $ 1:1 with the stage PMOS stacks
N36 vsp vsp rpx vdd pmos_rvt l=20n nfin=32 $ stacked with N35

* mirror into the NMOS replica diode
N37 mpx vsp vdd vdd pmos_rvt l=20n nfin=32 $ copies the replica current 1:1
N38 vsn vsp mpx vdd pmos_rvt l=20n nfin=32 $ stacked with N37
N39 vsn vsn rnx vss nmos_rvt l=20n nfin=32 $ 1:1 with the stage NMOS stacks
N40 rnx vsn vss vss nmos_rvt l=20n nfin=32 $ stacked with N39

* bias decoupling
* Stage edges couple into vsn and vsp through the stack gates. 100 fF holds the
* ripple to a few mV, and the settling after a code change stays far below a logic cycle.
Cdn vsn vss {100e-15*cap_scale}
Cdp vsp vdd {100e-15*cap_scale}

* wire load
Cw_bx bx vss {0.15e-15*wire_scale}
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_vbn_gated vbn_gated vss {0.15e-15*wire_scale}
Cw_lx lx vss {0.15e-15*wire_scale}
Cw_pl pl vss {0.15e-15*wire_scale}
Cw_plx plx vss {0.15e-15*wire_scale}
Cw_pmx pmx vss {0.15e-15*wire_scale}
Cw_vbl vbl vss {0.15e-15*wire_scale}
Cw_vblx vblx vss {0.15e-15*wire_scale}
Cw_rpx rpx vss {0.15e-15*wire_scale}
Cw_mpx mpx vss {0.15e-15*wire_scale}
Cw_rnx rnx vss {0.15e-15*wire_scale}
Cw_c0 c0 vss {0.15e-15*wire_scale}
Cw_c1 c1 vss {0.15e-15*wire_scale}
Cw_c2 c2 vss {0.15e-15*wire_scale}
Cw_c3 c3 vss {0.15e-15*wire_scale}
Cw_c4 c4 vss {0.15e-15*wire_scale}
Cw_c5 c5 vss {0.15e-15*wire_scale}
Cw_c6 c6 vss {0.15e-15*wire_scale}
Cw_c7 c7 vss {0.15e-15*wire_scale}
Cw_x0 x0 vss {0.15e-15*wire_scale}
Cw_x1 x1 vss {0.15e-15*wire_scale}
Cw_x2 x2 vss {0.15e-15*wire_scale}
Cw_x3 x3 vss {0.15e-15*wire_scale}
Cw_x4 x4 vss {0.15e-15*wire_scale}
Cw_x5 x5 vss {0.15e-15*wire_scale}
Cw_x6 x6 vss {0.15e-15*wire_scale}
Cw_x7 x7 vss {0.15e-15*wire_scale}
Cw_vsp vsp vss {0.15e-15*wire_scale}
Cw_vsn vsn vss {0.15e-15*wire_scale}
.ends ldv_dac
