* Ledvern delay stage
.subckt ldv_stage vdd vss in out vsn vsp tail_en b0 b1 b2 b3

* first inverter, starved on both edges
* Stacks carry the replica current 1:1 and have 32 fins so that they stay saturated at ss with the DAC at full scale.
N1 pu1 vsp vdd vdd pmos_rvt l=20n nfin=32 $ 1:1 with the DAC replica
N2 ps1 vsp pu1 vdd pmos_rvt l=20n nfin=32 $ stacked with N1 for flicker
N3 mid in ps1 vdd pmos_slvt l=20n nfin=4 $ small stage input, slvt so the stack sets the current
N4 mid in ns1 vss nmos_slvt l=20n nfin=4 $ matches N3
N5 ns1 vsn nl1 vss nmos_rvt l=20n nfin=32 $ 1:1 with the DAC replica
N6 nl1 vsn vss vss nmos_rvt l=20n nfin=32 $ stacked with N5 for flicker

* second inverter, starved on both edges
N7 pu2 vsp vdd vdd pmos_rvt l=20n nfin=64 $ twice the replica current for the tap load
N8 ps2 vsp pu2 vdd pmos_rvt l=20n nfin=64 $ stacked with N7 for flicker
N9 out mid ps2 vdd pmos_slvt l=20n nfin=8 $ well above the starving current
N10 out mid ns2 vss nmos_slvt l=20n nfin=8 $ matches N9
N11 ns2 vsn nl2 vss nmos_rvt l=20n nfin=64 $ twice the replica current for the tap load
N12 nl2 vsn vss vss nmos_rvt l=20n nfin=64 $ stacked with N11 for flicker

* hold both nodes in standby
* With tail_en low the DAC turns every starving stack off, so an edge stopped in flight would
* leave its nodes mid-rail for as long as leakage takes, with the tap buffer in a crowbar. mid
* is held low and out high, the states of a settled inverter, so no clamp fights a stage device.
N33 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ static control of the mid clamp, one fin
N34 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ static control of the mid clamp, one fin
N35 mid tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, the least load on mid that holds it at vss
N36 out tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, the least load on the tap that holds it at vdd

* fixed node loads
* These set the line power near 0.25 mW with the DAC, which the thermal jitter budget needs.
* Each is 1.5 or 3 fF less the 0.011 fF that its standby clamp drain adds, a figure fitted
* with the stage testbench at tt, so that the clamps leave the stage delay where it was.
Cmid mid vss {1.489e-15*cap_scale}
Cout out vss {2.989e-15*cap_scale}

* band capacitor bank, weights 1 2 4 8
* A transmission gate passes the full swing, so rising and falling edges see the
* same charge. The keeper grounds an unused capacitor so that no node floats.
N13 bb0 b0 vss vss nmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N14 bb0 b0 vdd vdd pmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N15 mid b0 k0 vss nmos_lvt l=20n nfin=1 $ switch scaled with its capacitor
N16 mid bb0 k0 vdd pmos_lvt l=20n nfin=1 $ same fins as N15, equal charge on both edges
N17 k0 bb0 vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds an unused capacitor at ground
Ck0 k0 vss {0.31e-15*cap_scale} $ unit, band step near 4 ps a stage

N18 bb1 b1 vss vss nmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N19 bb1 b1 vdd vdd pmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N20 mid b1 k1 vss nmos_lvt l=20n nfin=2 $ switch scaled with its capacitor
N21 mid bb1 k1 vdd pmos_lvt l=20n nfin=2 $ same fins as N20
N22 k1 bb1 vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds an unused capacitor at ground
Ck1 k1 vss {0.62e-15*cap_scale}

N23 bb2 b2 vss vss nmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N24 bb2 b2 vdd vdd pmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N25 mid b2 k2 vss nmos_lvt l=20n nfin=4 $ switch scaled with its capacitor
N26 mid bb2 k2 vdd pmos_lvt l=20n nfin=4 $ same fins as N25
N27 k2 bb2 vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds an unused capacitor at ground
Ck2 k2 vss {1.24e-15*cap_scale}

N28 bb3 b3 vss vss nmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N29 bb3 b3 vdd vdd pmos_rvt l=20n nfin=2 $ static bit inverter for the PMOS switch
N30 mid b3 k3 vss nmos_lvt l=20n nfin=8 $ switch scaled with its capacitor
N31 mid bb3 k3 vdd pmos_lvt l=20n nfin=8 $ same fins as N30
N32 k3 bb3 vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds an unused capacitor at ground
Ck3 k3 vss {2.48e-15*cap_scale}

* wire load
Cw_mid mid vss {0.15e-15*wire_scale}
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
Cw_pu1 pu1 vss {0.15e-15*wire_scale}
Cw_ps1 ps1 vss {0.15e-15*wire_scale}
Cw_ns1 ns1 vss {0.15e-15*wire_scale}
Cw_nl1 nl1 vss {0.15e-15*wire_scale}
Cw_pu2 pu2 vss {0.15e-15*wire_scale}
Cw_ps2 ps2 vss {0.15e-15*wire_scale}
Cw_ns2 ns2 vss {0.15e-15*wire_scale}
Cw_nl2 nl2 vss {0.15e-15*wire_scale}
Cw_bb0 bb0 vss {0.15e-15*wire_scale}
Cw_bb1 bb1 vss {0.15e-15*wire_scale}
Cw_bb2 bb2 vss {0.15e-15*wire_scale}
Cw_bb3 bb3 vss {0.15e-15*wire_scale}
Cw_k0 k0 vss {0.15e-15*wire_scale}
Cw_k1 k1 vss {0.15e-15*wire_scale}
Cw_k2 k2 vss {0.15e-15*wire_scale}
Cw_k3 k3 vss {0.15e-15*wire_scale}
.ends ldv_stage
