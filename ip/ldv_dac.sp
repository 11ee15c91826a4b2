* Ledvern fine current DAC
.subckt ldv_dac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp

* gate the bias in standby
* The DAC takes vbn through a pass gate, so tail_en low stops every current it sets while
* ldv_bias keeps running. A series switch in the base stack would cost the replica headroom.
N41 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, static control of the clamp gates
N42 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ matches N41
N43 vbn tail_en vbn_gated vss nmos_slvt l=20n nfin=8 $ slvt and eight fins, so the tail gates see vbn through a low resistance
N44 vbn tail_off vbn_gated vdd pmos_slvt l=20n nfin=2 $ keeps the pass gate on where the NMOS side is weak
N45 vbn_gated tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the gated bias at ground

* park the stage bias and the cell bias in standby
* Both replica diodes lose their current, so their nodes are clamped to the rails and every
* starving stack of the line is hard off rather than leaking at a floating gate. The cell
* bias and its mirror lose theirs too, and are clamped off the same way.
N46 vsp tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, only holds vsp at vdd in standby
N47 vsn tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds vsn at vss in standby
N48 vbl tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the cell bias at vss in standby
N49 pl tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, only holds the reference mirror at vdd in standby

* base current, 18 units of vbn
N1 vsp vbn_gated bx vss nmos_rvt l=20n nfin=36 $ 45 uA, sets the slowest delay of each band
N2 bx vbn_gated vss vss nmos_rvt l=20n nfin=36 $ stacked with N1 for flicker

* cell reference, four vbn units into six unit cells
* The diode is six copies of the unit cell, so every unit carries a sixth of the reference
* (16 LSBs) at the diode's own density, at any corner. The reference sets the DAC's gain
* against the base, so its devices are stacks of four: a 16-fin stack of four carries what
* an 8-fin stack of two carries at vbn (3.5% less at every corner) with four times the area.
N3 pl vbn_gated la vss nmos_rvt l=20n nfin=16 $ four vbn units, 9.7 uA
N4 la vbn_gated lb vss nmos_rvt l=20n nfin=16 $ stacked with N3
N5 lb vbn_gated lc vss nmos_rvt l=20n nfin=16 $ stacked with N3
N6 lc vbn_gated vss vss nmos_rvt l=20n nfin=16 $ stacked with N3
N7 pa pl vdd vdd pmos_rvt l=20n nfin=32 $ diode of the reference mirror, 32 fins in four for its match
N8 pb pl pa vdd pmos_rvt l=20n nfin=32 $ stacked with N7
N9 pc pl pb vdd pmos_rvt l=20n nfin=32 $ stacked with N7
N10 pl pl pc vdd pmos_rvt l=20n nfin=32 $ stacked with N7
N11 qa pl vdd vdd pmos_rvt l=20n nfin=32 $ copies the reference into the unit diode
N12 qb pl qa vdd pmos_rvt l=20n nfin=32 $ stacked with N11
N13 qc pl qb vdd pmos_rvt l=20n nfin=32 $ stacked with N11
N14 vbl pl qc vdd pmos_rvt l=20n nfin=32 $ stacked with N11
N50 vbl vbl r0 vss nmos_rvt l=20n nfin=768 $ reference unit 1, a unit cell with its gate on its drain
N51 r0 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N50
N52 vbl vbl r1 vss nmos_rvt l=20n nfin=768 $ reference unit 2, a unit cell with its gate on its drain
N53 r1 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N52
N54 vbl vbl r2 vss nmos_rvt l=20n nfin=768 $ reference unit 3, a unit cell with its gate on its drain
N55 r2 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N54
N56 vbl vbl r3 vss nmos_rvt l=20n nfin=768 $ reference unit 4, a unit cell with its gate on its drain
N57 r3 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N56
N58 vbl vbl r4 vss nmos_rvt l=20n nfin=768 $ reference unit 5, a unit cell with its gate on its drain
N59 r4 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N58
N60 vbl vbl r5 vss nmos_rvt l=20n nfin=768 $ reference unit 6, a unit cell with its gate on its drain
N61 r5 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N60

* thermometer decoding of d4 to d7
* Two-bit decoders give u_r = (d5 d4 >= r) and v_m = (d7 d6 >= m) in static CMOS, and the
* switches of unit j = 4m + r form v_(m+1) + v_m u_r, so unit j conducts exactly when the
* upper code is j or more. Every bit changes on one clk4 edge and every switch gate is at
* most two gate delays from a bit, so a wrong unit conducts for a few tens of ps. That moves
* at most 0.05 fC, 0.5 mV on the 100 fF of vsp, less than one LSB held over a clk4 cycle.
* Every node between two series devices has a one-fin tie to a driven node for the codes
* that turn both off. Without them the -40 C operating point of the line failed gmin and
* source stepping.
* u1 = d4 or d5
N62 u1_p d4 vdd vdd pmos_rvt l=20n nfin=1 $ series pull-up of the NOR, static, one fin
N63 u1_b d5 u1_p vdd pmos_rvt l=20n nfin=1 $ stacked with the device above
N64 u1_b d4 vss vss nmos_rvt l=20n nfin=1 $ pull-down of the NOR, one fin
N65 u1_b d5 vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N66 u1 u1_b vdd vdd pmos_rvt l=20n nfin=1 $ inverter, drives at most seven switch gates
N67 u1 u1_b vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N175 u1_p d4 u1_b vss nmos_rvt l=20n nfin=1 $ ties the inner node to the output while d4 holds it off
* u3 = d4 and d5
N68 u3_b d4 vdd vdd pmos_rvt l=20n nfin=1 $ pull-up of the NAND, static, one fin
N69 u3_b d5 vdd vdd pmos_rvt l=20n nfin=1 $ matches the device above
N70 u3_b d4 u3_n vss nmos_rvt l=20n nfin=1 $ series pull-down of the NAND, one fin
N71 u3_n d5 vss vss nmos_rvt l=20n nfin=1 $ stacked with the device above
N72 u3 u3_b vdd vdd pmos_rvt l=20n nfin=1 $ inverter, drives at most seven switch gates
N73 u3 u3_b vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N176 u3_n d4 u3_b vdd pmos_rvt l=20n nfin=1 $ ties the inner node to the output while d4 holds it off
* v1 = d6 or d7
N74 v1_p d6 vdd vdd pmos_rvt l=20n nfin=1 $ series pull-up of the NOR, static, one fin
N75 v1_b d7 v1_p vdd pmos_rvt l=20n nfin=1 $ stacked with the device above
N76 v1_b d6 vss vss nmos_rvt l=20n nfin=1 $ pull-down of the NOR, one fin
N77 v1_b d7 vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N78 v1 v1_b vdd vdd pmos_rvt l=20n nfin=1 $ inverter, drives at most seven switch gates
N79 v1 v1_b vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N177 v1_p d6 v1_b vss nmos_rvt l=20n nfin=1 $ ties the inner node to the output while d6 holds it off
* v3 = d6 and d7
N80 v3_b d6 vdd vdd pmos_rvt l=20n nfin=1 $ pull-up of the NAND, static, one fin
N81 v3_b d7 vdd vdd pmos_rvt l=20n nfin=1 $ matches the device above
N82 v3_b d6 v3_n vss nmos_rvt l=20n nfin=1 $ series pull-down of the NAND, one fin
N83 v3_n d7 vss vss nmos_rvt l=20n nfin=1 $ stacked with the device above
N84 v3 v3_b vdd vdd pmos_rvt l=20n nfin=1 $ inverter, drives at most seven switch gates
N85 v3 v3_b vss vss nmos_rvt l=20n nfin=1 $ matches the device above
N178 v3_n d6 v3_b vdd pmos_rvt l=20n nfin=1 $ ties the inner node to the output while d6 holds it off
* d7 inverted, for the ties of units 9 to 11
N179 d7_b d7 vdd vdd pmos_rvt l=20n nfin=1 $ static, one fin
N180 d7_b d7 vss vss nmos_rvt l=20n nfin=1 $ matches the device above

* thermometer units, switched into the PMOS replica
* A unit carries 1.7 uA, so a stack reaches moderate inversion only with a few fins a
* device, which leaves it 10% or more off at 25 mV / sqrt(fins). Area is what matches it
* here: two 768-fin devices in weak inversion (gm/I near 50 /V at -40 C) put the unit
* within about 3% (0.5 LSB) per sigma. The unit switches are two fins, a few mV at 1.7 uA.
* unit 1
N86 vsp v1 t1 vss nmos_rvt l=20n nfin=2 $ upper pair 1 and above
N87 vsp u1 t1 vss nmos_rvt l=20n nfin=2 $ or lower pair 1 and above
N88 t1 vbl m1 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N89 m1 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N88
* unit 2
N90 vsp v1 t2 vss nmos_rvt l=20n nfin=2 $ upper pair 1 and above
N91 vsp d5 t2 vss nmos_rvt l=20n nfin=2 $ or lower pair 2 and above
N92 t2 vbl m2 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N93 m2 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N92
* unit 3
N94 vsp v1 t3 vss nmos_rvt l=20n nfin=2 $ upper pair 1 and above
N95 vsp u3 t3 vss nmos_rvt l=20n nfin=2 $ or lower pair 3 and above
N96 t3 vbl m3 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N97 m3 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N96
* unit 4
N98 vsp v1 t4 vss nmos_rvt l=20n nfin=2 $ upper pair 1 and above
N99 t4 vbl m4 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N100 m4 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N99
* unit 5
N101 vsp d7 t5 vss nmos_rvt l=20n nfin=2 $ upper pair 2 and above
N102 vsp v1 s5 vss nmos_rvt l=20n nfin=2 $ or upper pair 1 and above
N103 s5 u1 t5 vss nmos_rvt l=20n nfin=2 $ and lower pair 1 and above
N181 s5 v1_b t5 vss nmos_rvt l=20n nfin=1 $ ties s5 to the cell while the upper switch is off
N104 t5 vbl m5 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N105 m5 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N104
* unit 6
N106 vsp d7 t6 vss nmos_rvt l=20n nfin=2 $ upper pair 2 and above
N107 vsp v1 s6 vss nmos_rvt l=20n nfin=2 $ or upper pair 1 and above
N108 s6 d5 t6 vss nmos_rvt l=20n nfin=2 $ and lower pair 2 and above
N182 s6 v1_b t6 vss nmos_rvt l=20n nfin=1 $ ties s6 to the cell while the upper switch is off
N109 t6 vbl m6 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N110 m6 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N109
* unit 7
N111 vsp d7 t7 vss nmos_rvt l=20n nfin=2 $ upper pair 2 and above
N112 vsp v1 s7 vss nmos_rvt l=20n nfin=2 $ or upper pair 1 and above
N113 s7 u3 t7 vss nmos_rvt l=20n nfin=2 $ and lower pair 3 and above
N183 s7 v1_b t7 vss nmos_rvt l=20n nfin=1 $ ties s7 to the cell while the upper switch is off
N114 t7 vbl m7 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N115 m7 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N114
* unit 8
N116 vsp d7 t8 vss nmos_rvt l=20n nfin=2 $ upper pair 2 and above
N117 t8 vbl m8 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N118 m8 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N117
* unit 9
N119 vsp v3 t9 vss nmos_rvt l=20n nfin=2 $ upper pair 3 and above
N120 vsp d7 s9 vss nmos_rvt l=20n nfin=2 $ or upper pair 2 and above
N121 s9 u1 t9 vss nmos_rvt l=20n nfin=2 $ and lower pair 1 and above
N184 s9 d7_b t9 vss nmos_rvt l=20n nfin=1 $ ties s9 to the cell while the upper switch is off
N122 t9 vbl m9 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N123 m9 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N122
* unit 10
N124 vsp v3 t10 vss nmos_rvt l=20n nfin=2 $ upper pair 3 and above
N125 vsp d7 s10 vss nmos_rvt l=20n nfin=2 $ or upper pair 2 and above
N126 s10 d5 t10 vss nmos_rvt l=20n nfin=2 $ and lower pair 2 and above
N185 s10 d7_b t10 vss nmos_rvt l=20n nfin=1 $ ties s10 to the cell while the upper switch is off
N127 t10 vbl m10 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N128 m10 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N127
* unit 11
N129 vsp v3 t11 vss nmos_rvt l=20n nfin=2 $ upper pair 3 and above
N130 vsp d7 s11 vss nmos_rvt l=20n nfin=2 $ or upper pair 2 and above
N131 s11 u3 t11 vss nmos_rvt l=20n nfin=2 $ and lower pair 3 and above
N186 s11 d7_b t11 vss nmos_rvt l=20n nfin=1 $ ties s11 to the cell while the upper switch is off
N132 t11 vbl m11 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N133 m11 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N132
* unit 12
N134 vsp v3 t12 vss nmos_rvt l=20n nfin=2 $ upper pair 3 and above
N135 t12 vbl m12 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N136 m12 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N135
* unit 13
N137 vsp v3 s13 vss nmos_rvt l=20n nfin=2 $ upper pair 3
N138 s13 u1 t13 vss nmos_rvt l=20n nfin=2 $ and lower pair 1 and above
N187 s13 v3_b t13 vss nmos_rvt l=20n nfin=1 $ ties s13 to the cell while the upper switch is off
N139 t13 vbl m13 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N140 m13 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N139
* unit 14
N141 vsp v3 s14 vss nmos_rvt l=20n nfin=2 $ upper pair 3
N142 s14 d5 t14 vss nmos_rvt l=20n nfin=2 $ and lower pair 2 and above
N188 s14 v3_b t14 vss nmos_rvt l=20n nfin=1 $ ties s14 to the cell while the upper switch is off
N143 t14 vbl m14 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N144 m14 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N143
* unit 15
N145 vsp v3 s15 vss nmos_rvt l=20n nfin=2 $ upper pair 3
N146 s15 u3 t15 vss nmos_rvt l=20n nfin=2 $ and lower pair 3 and above
N189 s15 v3_b t15 vss nmos_rvt l=20n nfin=1 $ ties s15 to the cell while the upper switch is off
N147 t15 vbl m15 vss nmos_rvt l=20n nfin=768 $ unit cell, 16 LSBs
N148 m15 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N147

* binary cells of d0 to d3
* Each cell is a stack of four at twice the fins that a unit spends on its share, for four
* times the area of a plain share. At vbl a stack of four carries 3 to 4% less than its
* share, so every carry into a unit gains about 0.6 LSB of margin (nominal DNL +0.6 there
* and -0.03 on the binary steps).
N149 vsp d0 c0 vss nmos_rvt l=20n nfin=1 $ switch, never the limit at 0.1 uA
N150 c0 vbl x0 vss nmos_rvt l=20n nfin=96 $ 1 LSB, stack of four, twice the unit's 48 fins for it
N151 x0 vbl y0 vss nmos_rvt l=20n nfin=96 $ stacked with N150
N152 y0 vbl z0 vss nmos_rvt l=20n nfin=96 $ stacked with N150
N153 z0 vbl vss vss nmos_rvt l=20n nfin=96 $ stacked with N150
N154 vsp d1 c1 vss nmos_rvt l=20n nfin=1 $ switch, never the limit at 0.2 uA
N155 c1 vbl x1 vss nmos_rvt l=20n nfin=192 $ 2 LSBs, stack of four, twice the unit's 96 fins for it
N156 x1 vbl y1 vss nmos_rvt l=20n nfin=192 $ stacked with N155
N157 y1 vbl z1 vss nmos_rvt l=20n nfin=192 $ stacked with N155
N158 z1 vbl vss vss nmos_rvt l=20n nfin=192 $ stacked with N155
N159 vsp d2 c2 vss nmos_rvt l=20n nfin=1 $ switch, never the limit at 0.4 uA
N160 c2 vbl x2 vss nmos_rvt l=20n nfin=384 $ 4 LSBs, stack of four, twice the unit's 192 fins for it
N161 x2 vbl y2 vss nmos_rvt l=20n nfin=384 $ stacked with N160
N162 y2 vbl z2 vss nmos_rvt l=20n nfin=384 $ stacked with N160
N163 z2 vbl vss vss nmos_rvt l=20n nfin=384 $ stacked with N160
N164 vsp d3 c3 vss nmos_rvt l=20n nfin=2 $ switch, never the limit at 0.8 uA
N165 c3 vbl x3 vss nmos_rvt l=20n nfin=768 $ 8 LSBs, stack of four, twice the unit's 384 fins for it
N166 x3 vbl y3 vss nmos_rvt l=20n nfin=768 $ stacked with N165
N167 y3 vbl z3 vss nmos_rvt l=20n nfin=768 $ stacked with N165
N168 z3 vbl vss vss nmos_rvt l=20n nfin=768 $ stacked with N165

* PMOS replica diode
* Replicas have 32 fins a device, matched 1:1 to the first inverter stacks of every stage.
N169 rpx vsp vdd vdd pmos_rvt l=20n nfin=32 $ 1:1 with the stage PMOS stacks
N170 vsp vsp rpx vdd pmos_rvt l=20n nfin=32 $ stacked with N169

* mirror into the NMOS replica diode
N171 mpx vsp vdd vdd pmos_rvt l=20n nfin=32 $ copies the replica current 1:1
N172 vsn vsp mpx vdd pmos_rvt l=20n nfin=32 $ stacked with N171
N173 vsn vsn rnx vss nmos_rvt l=20n nfin=32 $ 1:1 with the stage NMOS stacks
N174 rnx vsn vss vss nmos_rvt l=20n nfin=32 $ stacked with N173

* bias decoupling
* Stage edges couple into vsn and vsp through the stack gates. 100 fF holds the
* ripple to a few mV, and the settling after a code change stays far below a logic cycle.
Cdn vsn vss {100e-15*cap_scale}
Cdp vsp vdd {100e-15*cap_scale}

* wire load
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_vbn_gated vbn_gated vss {0.15e-15*wire_scale}
Cw_vbl vbl vss {0.15e-15*wire_scale}
Cw_pl pl vss {0.15e-15*wire_scale}
Cw_bx bx vss {0.15e-15*wire_scale}
Cw_la la vss {0.15e-15*wire_scale}
Cw_lb lb vss {0.15e-15*wire_scale}
Cw_lc lc vss {0.15e-15*wire_scale}
Cw_pa pa vss {0.15e-15*wire_scale}
Cw_pb pb vss {0.15e-15*wire_scale}
Cw_pc pc vss {0.15e-15*wire_scale}
Cw_qa qa vss {0.15e-15*wire_scale}
Cw_qb qb vss {0.15e-15*wire_scale}
Cw_qc qc vss {0.15e-15*wire_scale}
Cw_r0 r0 vss {0.15e-15*wire_scale}
Cw_r1 r1 vss {0.15e-15*wire_scale}
Cw_r2 r2 vss {0.15e-15*wire_scale}
Cw_r3 r3 vss {0.15e-15*wire_scale}
Cw_r4 r4 vss {0.15e-15*wire_scale}
Cw_r5 r5 vss {0.15e-15*wire_scale}
Cw_u1_p u1_p vss {0.15e-15*wire_scale}
Cw_u1_b u1_b vss {0.15e-15*wire_scale}
Cw_u1 u1 vss {0.15e-15*wire_scale}
Cw_u3_b u3_b vss {0.15e-15*wire_scale}
Cw_u3_n u3_n vss {0.15e-15*wire_scale}
Cw_u3 u3 vss {0.15e-15*wire_scale}
Cw_v1_p v1_p vss {0.15e-15*wire_scale}
Cw_v1_b v1_b vss {0.15e-15*wire_scale}
Cw_v1 v1 vss {0.15e-15*wire_scale}
Cw_v3_b v3_b vss {0.15e-15*wire_scale}
Cw_v3_n v3_n vss {0.15e-15*wire_scale}
Cw_v3 v3 vss {0.15e-15*wire_scale}
Cw_t1 t1 vss {0.15e-15*wire_scale}
Cw_m1 m1 vss {0.15e-15*wire_scale}
Cw_t2 t2 vss {0.15e-15*wire_scale}
Cw_m2 m2 vss {0.15e-15*wire_scale}
Cw_t3 t3 vss {0.15e-15*wire_scale}
Cw_m3 m3 vss {0.15e-15*wire_scale}
Cw_t4 t4 vss {0.15e-15*wire_scale}
Cw_m4 m4 vss {0.15e-15*wire_scale}
Cw_t5 t5 vss {0.15e-15*wire_scale}
Cw_s5 s5 vss {0.15e-15*wire_scale}
Cw_m5 m5 vss {0.15e-15*wire_scale}
Cw_t6 t6 vss {0.15e-15*wire_scale}
Cw_s6 s6 vss {0.15e-15*wire_scale}
Cw_m6 m6 vss {0.15e-15*wire_scale}
Cw_t7 t7 vss {0.15e-15*wire_scale}
Cw_s7 s7 vss {0.15e-15*wire_scale}
Cw_m7 m7 vss {0.15e-15*wire_scale}
Cw_t8 t8 vss {0.15e-15*wire_scale}
Cw_m8 m8 vss {0.15e-15*wire_scale}
Cw_t9 t9 vss {0.15e-15*wire_scale}
Cw_s9 s9 vss {0.15e-15*wire_scale}
Cw_m9 m9 vss {0.15e-15*wire_scale}
Cw_t10 t10 vss {0.15e-15*wire_scale}
Cw_s10 s10 vss {0.15e-15*wire_scale}
Cw_m10 m10 vss {0.15e-15*wire_scale}
Cw_t11 t11 vss {0.15e-15*wire_scale}
Cw_s11 s11 vss {0.15e-15*wire_scale}
Cw_m11 m11 vss {0.15e-15*wire_scale}
Cw_t12 t12 vss {0.15e-15*wire_scale}
Cw_m12 m12 vss {0.15e-15*wire_scale}
Cw_s13 s13 vss {0.15e-15*wire_scale}
Cw_t13 t13 vss {0.15e-15*wire_scale}
Cw_m13 m13 vss {0.15e-15*wire_scale}
Cw_s14 s14 vss {0.15e-15*wire_scale}
Cw_t14 t14 vss {0.15e-15*wire_scale}
Cw_m14 m14 vss {0.15e-15*wire_scale}
Cw_s15 s15 vss {0.15e-15*wire_scale}
Cw_t15 t15 vss {0.15e-15*wire_scale}
Cw_m15 m15 vss {0.15e-15*wire_scale}
Cw_c0 c0 vss {0.15e-15*wire_scale}
Cw_x0 x0 vss {0.15e-15*wire_scale}
Cw_y0 y0 vss {0.15e-15*wire_scale}
Cw_z0 z0 vss {0.15e-15*wire_scale}
Cw_c1 c1 vss {0.15e-15*wire_scale}
Cw_x1 x1 vss {0.15e-15*wire_scale}
Cw_y1 y1 vss {0.15e-15*wire_scale}
Cw_z1 z1 vss {0.15e-15*wire_scale}
Cw_c2 c2 vss {0.15e-15*wire_scale}
Cw_x2 x2 vss {0.15e-15*wire_scale}
Cw_y2 y2 vss {0.15e-15*wire_scale}
Cw_z2 z2 vss {0.15e-15*wire_scale}
Cw_c3 c3 vss {0.15e-15*wire_scale}
Cw_x3 x3 vss {0.15e-15*wire_scale}
Cw_y3 y3 vss {0.15e-15*wire_scale}
Cw_z3 z3 vss {0.15e-15*wire_scale}
Cw_rpx rpx vss {0.15e-15*wire_scale}
Cw_mpx mpx vss {0.15e-15*wire_scale}
Cw_rnx rnx vss {0.15e-15*wire_scale}
Cw_d7_b d7_b vss {0.15e-15*wire_scale}
Cw_vsp vsp vss {0.15e-15*wire_scale}
Cw_vsn vsn vss {0.15e-15*wire_scale}
.ends ldv_dac
