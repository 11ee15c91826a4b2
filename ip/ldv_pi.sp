* Ledvern current-mode phase interpolator
.subckt ldv_pi vdd vss e0 e2 e4 e6 o1 o3 o5 o7 es0 es1 os0 os1 w0 w1 w2 w3 vbn tail_en out

* Gate the bias in standby
* Every tail takes vbn through a pass gate, so tail_en low stops all of them while ldv_bias runs on.
N155 tail_off tail_en vss vss nmos_rvt l=20n nfin=1 $ static control logic, one fin
N156 tail_off tail_en vdd vdd pmos_rvt l=20n nfin=1 $ static control logic, one fin
N157 vbn tail_en vbn_gated vss nmos_slvt l=20n nfin=8 $ slvt and eight fins, so the tail gates see vbn through a low resistance
N158 vbn tail_off vbn_gated vdd pmos_slvt l=20n nfin=2 $ keeps the pass gate on where the NMOS side is weak
N159 vbn_gated tail_off vss vss nmos_rvt l=20n nfin=1 $ one fin, only holds the gated bias at ground

* Decode even select
* Static code logic, so every gate uses one fin.
N1 es0_b es0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N2 es0_b es0 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N3 es1_b es1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N4 es1_b es1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N5 even_sel0 es1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N6 even_sel0 es0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N7 even_nor0 es1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N8 even_sel0 es0 even_nor0 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N9 even_sel1 es1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N10 even_sel1 es0_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N11 even_nor1 es1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N12 even_sel1 es0_b even_nor1 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N13 even_sel2 es1_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N14 even_sel2 es0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N15 even_nor2 es1_b vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N16 even_sel2 es0 even_nor2 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N17 even_sel3 es1_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N18 even_sel3 es0_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N19 even_nor3 es1_b vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N20 even_sel3 es0_b even_nor3 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N21 even_sel0_b even_sel0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N22 even_sel0_b even_sel0 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N23 even_sel1_b even_sel1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N24 even_sel1_b even_sel1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N25 even_sel2_b even_sel2 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N26 even_sel2_b even_sel2 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N27 even_sel3_b even_sel3 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N28 even_sel3_b even_sel3 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin

* Even tap multiplexer
* Each tap drives the inner pair of its own tristate inverter, so the four paths match and the tap load does not change with the code.
* One fin a side keeps the tap load small.
N31 even_mux_b e0 even_up0 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N32 even_up0 even_sel0_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N33 even_mux_b e0 even_down0 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N34 even_down0 even_sel0 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N35 even_mux_b e2 even_up1 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N36 even_up1 even_sel1_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N37 even_mux_b e2 even_down1 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N38 even_down1 even_sel1 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N39 even_mux_b e4 even_up2 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N40 even_up2 even_sel2_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N41 even_mux_b e4 even_down2 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N42 even_down2 even_sel2 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N43 even_mux_b e6 even_up3 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N44 even_up3 even_sel3_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N45 even_mux_b e6 even_down3 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N46 even_down3 even_sel3 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin

* Drive even pair gates
* One fin is enough for the pair gates, and the second inverter adds the same skew on both sides.
N47 even_clk even_mux_b vss vss nmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N48 even_clk even_mux_b vdd vdd pmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N49 even_clk_b even_clk vss vss nmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N50 even_clk_b even_clk vdd vdd pmos_rvt l=20n nfin=1 $ one fin drives the pair gates

* Decode odd select
* Same sizes as the even side
N51 os0_b os0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N52 os0_b os0 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N53 os1_b os1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N54 os1_b os1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N55 odd_sel0 os1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N56 odd_sel0 os0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N57 odd_nor0 os1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N58 odd_sel0 os0 odd_nor0 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N59 odd_sel1 os1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N60 odd_sel1 os0_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N61 odd_nor1 os1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N62 odd_sel1 os0_b odd_nor1 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N63 odd_sel2 os1_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N64 odd_sel2 os0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N65 odd_nor2 os1_b vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N66 odd_sel2 os0 odd_nor2 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N67 odd_sel3 os1_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N68 odd_sel3 os0_b vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N69 odd_nor3 os1_b vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N70 odd_sel3 os0_b odd_nor3 vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N71 odd_sel0_b odd_sel0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N72 odd_sel0_b odd_sel0 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N73 odd_sel1_b odd_sel1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N74 odd_sel1_b odd_sel1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N75 odd_sel2_b odd_sel2 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N76 odd_sel2_b odd_sel2 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N77 odd_sel3_b odd_sel3 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N78 odd_sel3_b odd_sel3 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin

* Odd tap multiplexer
* Same sizes as the even side
N81 odd_mux_b o1 odd_up0 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N82 odd_up0 odd_sel0_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N83 odd_mux_b o1 odd_down0 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N84 odd_down0 odd_sel0 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N85 odd_mux_b o3 odd_up1 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N86 odd_up1 odd_sel1_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N87 odd_mux_b o3 odd_down1 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N88 odd_down1 odd_sel1 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N89 odd_mux_b o5 odd_up2 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N90 odd_up2 odd_sel2_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N91 odd_mux_b o5 odd_down2 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N92 odd_down2 odd_sel2 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N93 odd_mux_b o7 odd_up3 vdd pmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N94 odd_up3 odd_sel3_b vdd vdd pmos_rvt l=20n nfin=1 $ in series with the tap device, same fin
N95 odd_mux_b o7 odd_down3 vss nmos_rvt l=20n nfin=1 $ one fin keeps the tap load small
N96 odd_down3 odd_sel3 vss vss nmos_rvt l=20n nfin=1 $ in series with the tap device, same fin

* Drive odd pair gates
N97 odd_clk odd_mux_b vss vss nmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N98 odd_clk odd_mux_b vdd vdd pmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N99 odd_clk_b odd_clk vss vss nmos_rvt l=20n nfin=1 $ one fin drives the pair gates
N100 odd_clk_b odd_clk vdd vdd pmos_rvt l=20n nfin=1 $ one fin drives the pair gates

* Invert weight bits
N101 w0_b w0 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N102 w0_b w0 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N103 w1_b w1 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N104 w1_b w1 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N105 w2_b w2 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N106 w2_b w2 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin
N107 w3_b w3 vss vss nmos_rvt l=20n nfin=1 $ static code logic, one fin
N108 w3_b w3 vdd vdd pmos_rvt l=20n nfin=1 $ static code logic, one fin

* Unit tail currents
* Each unit is two vbn stacks (5 uA), so 20 uA in all. Four fins a device keep the unit current mismatch down.
N111 tail0 vbn_gated tail_mid0 vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N112 tail_mid0 vbn_gated vss vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N113 tail1 vbn_gated tail_mid1 vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N114 tail_mid1 vbn_gated vss vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N115 tail2 vbn_gated tail_mid2 vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N116 tail_mid2 vbn_gated vss vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N117 tail3 vbn_gated tail_mid3 vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching
N118 tail_mid3 vbn_gated vss vss nmos_rvt l=20n nfin=4 $ 5 uA unit, four fins for matching

* Steer units to odd or even pair
* Two fins keep the switch drop at 5 uA small against the tail headroom.
N121 odd_source w0 tail0 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N122 even_source w0_b tail0 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N123 odd_source w1 tail1 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N124 even_source w1_b tail1 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N125 odd_source w2 tail2 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N126 even_source w2_b tail2 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N127 odd_source w3 tail3 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA
N128 even_source w3_b tail3 vss nmos_rvt l=20n nfin=2 $ small drop at 5 uA

* Input pairs
* The CMOS gate swing switches them fully, and two fins keep the drain load on the summing nodes low.
N131 sum_n even_clk even_source vss nmos_rvt l=20n nfin=2 $ full switching, small drain load
N132 sum_p even_clk_b even_source vss nmos_rvt l=20n nfin=2 $ full switching, small drain load
N133 sum_n odd_clk odd_source vss nmos_rvt l=20n nfin=2 $ full switching, small drain load
N134 sum_p odd_clk_b odd_source vss nmos_rvt l=20n nfin=2 $ full switching, small drain load

* Summing load
* Triode loads of two fins give about 70 mV of swing at tt and stay out of saturation at ss, where one fin saturates at 20 uA.
* The 22 fF slows the summing edges until taps 62.5 ps apart overlap, so the weighted crossing moves in even steps. It was picked from a sweep at tt and ss.
N135 sum_p vss vdd vdd pmos_rvt l=20n nfin=2 $ triode load, about 70 mV swing
N136 sum_n vss vdd vdd pmos_rvt l=20n nfin=2 $ triode load, about 70 mV swing
C1 sum_p vss {22e-15*cap_scale}
C2 sum_n vss {22e-15*cap_scale}

* Convert to CMOS
* Mirror-load amplifier with a 10 uA tail (four vbn stacks) and an NMOS mirror, so conv_out swings nearly rail to rail from the small summing swing.
N141 conv_tail vbn_gated conv_mid vss nmos_rvt l=20n nfin=8 $ 10 uA tail, four vbn units
N142 conv_mid vbn_gated vss vss nmos_rvt l=20n nfin=8 $ 10 uA tail, four vbn units
N143 conv_p sum_p conv_tail vss nmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N144 conv_n sum_n conv_tail vss nmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N145 conv_p conv_p vdd vdd pmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N146 conv_n conv_n vdd vdd pmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N147 conv_out conv_p vdd vdd pmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N148 conv_mirror conv_n vdd vdd pmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N149 conv_mirror conv_mirror vss vss nmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
N150 conv_out conv_mirror vss vss nmos_rvt l=20n nfin=2 $ mirror amplifier, two fins at 5 uA
* With the tails off both devices on conv_out leak, so it is pulled high to keep the output
* inverters out of a crowbar.
N160 conv_out tail_en vdd vdd pmos_rvt l=20n nfin=1 $ one fin, only holds conv_out in standby

* Output inverters
* The second stage has two fins for the clock input of ldv_outbuf.
N151 drive_b conv_out vss vss nmos_rvt l=20n nfin=1 $ first inverter, one fin on conv_out
N152 drive_b conv_out vdd vdd pmos_rvt l=20n nfin=1 $ first inverter, one fin on conv_out
N153 out drive_b vss vss nmos_rvt l=20n nfin=2 $ two fins for the ldv_outbuf clock
N154 out drive_b vdd vdd pmos_rvt l=20n nfin=2 $ two fins for the ldv_outbuf clock

* Wire load
Cw_es0_b es0_b vss {0.15e-15*wire_scale}
Cw_es1_b es1_b vss {0.15e-15*wire_scale}
Cw_os0_b os0_b vss {0.15e-15*wire_scale}
Cw_os1_b os1_b vss {0.15e-15*wire_scale}
Cw_even_nor0 even_nor0 vss {0.15e-15*wire_scale}
Cw_even_nor1 even_nor1 vss {0.15e-15*wire_scale}
Cw_even_nor2 even_nor2 vss {0.15e-15*wire_scale}
Cw_even_nor3 even_nor3 vss {0.15e-15*wire_scale}
Cw_odd_nor0 odd_nor0 vss {0.15e-15*wire_scale}
Cw_odd_nor1 odd_nor1 vss {0.15e-15*wire_scale}
Cw_odd_nor2 odd_nor2 vss {0.15e-15*wire_scale}
Cw_odd_nor3 odd_nor3 vss {0.15e-15*wire_scale}
Cw_even_sel0 even_sel0 vss {0.15e-15*wire_scale}
Cw_even_sel1 even_sel1 vss {0.15e-15*wire_scale}
Cw_even_sel2 even_sel2 vss {0.15e-15*wire_scale}
Cw_even_sel3 even_sel3 vss {0.15e-15*wire_scale}
Cw_odd_sel0 odd_sel0 vss {0.15e-15*wire_scale}
Cw_odd_sel1 odd_sel1 vss {0.15e-15*wire_scale}
Cw_odd_sel2 odd_sel2 vss {0.15e-15*wire_scale}
Cw_odd_sel3 odd_sel3 vss {0.15e-15*wire_scale}
Cw_even_sel0_b even_sel0_b vss {0.15e-15*wire_scale}
Cw_even_sel1_b even_sel1_b vss {0.15e-15*wire_scale}
Cw_even_sel2_b even_sel2_b vss {0.15e-15*wire_scale}
Cw_even_sel3_b even_sel3_b vss {0.15e-15*wire_scale}
Cw_odd_sel0_b odd_sel0_b vss {0.15e-15*wire_scale}
Cw_odd_sel1_b odd_sel1_b vss {0.15e-15*wire_scale}
Cw_odd_sel2_b odd_sel2_b vss {0.15e-15*wire_scale}
Cw_odd_sel3_b odd_sel3_b vss {0.15e-15*wire_scale}
Cw_even_up0 even_up0 vss {0.15e-15*wire_scale}
Cw_even_up1 even_up1 vss {0.15e-15*wire_scale}
Cw_even_up2 even_up2 vss {0.15e-15*wire_scale}
Cw_even_up3 even_up3 vss {0.15e-15*wire_scale}
Cw_even_down0 even_down0 vss {0.15e-15*wire_scale}
Cw_even_down1 even_down1 vss {0.15e-15*wire_scale}
Cw_even_down2 even_down2 vss {0.15e-15*wire_scale}
Cw_even_down3 even_down3 vss {0.15e-15*wire_scale}
Cw_odd_up0 odd_up0 vss {0.15e-15*wire_scale}
Cw_odd_up1 odd_up1 vss {0.15e-15*wire_scale}
Cw_odd_up2 odd_up2 vss {0.15e-15*wire_scale}
Cw_odd_up3 odd_up3 vss {0.15e-15*wire_scale}
Cw_odd_down0 odd_down0 vss {0.15e-15*wire_scale}
Cw_odd_down1 odd_down1 vss {0.15e-15*wire_scale}
Cw_odd_down2 odd_down2 vss {0.15e-15*wire_scale}
Cw_odd_down3 odd_down3 vss {0.15e-15*wire_scale}
Cw_even_mux_b even_mux_b vss {0.15e-15*wire_scale}
Cw_odd_mux_b odd_mux_b vss {0.15e-15*wire_scale}
Cw_even_clk even_clk vss {0.15e-15*wire_scale}
Cw_even_clk_b even_clk_b vss {0.15e-15*wire_scale}
Cw_odd_clk odd_clk vss {0.15e-15*wire_scale}
Cw_odd_clk_b odd_clk_b vss {0.15e-15*wire_scale}
Cw_w0_b w0_b vss {0.15e-15*wire_scale}
Cw_w1_b w1_b vss {0.15e-15*wire_scale}
Cw_w2_b w2_b vss {0.15e-15*wire_scale}
Cw_w3_b w3_b vss {0.15e-15*wire_scale}
Cw_tail_mid0 tail_mid0 vss {0.15e-15*wire_scale}
Cw_tail_mid1 tail_mid1 vss {0.15e-15*wire_scale}
Cw_tail_mid2 tail_mid2 vss {0.15e-15*wire_scale}
Cw_tail_mid3 tail_mid3 vss {0.15e-15*wire_scale}
Cw_tail0 tail0 vss {0.15e-15*wire_scale}
Cw_tail1 tail1 vss {0.15e-15*wire_scale}
Cw_tail2 tail2 vss {0.15e-15*wire_scale}
Cw_tail3 tail3 vss {0.15e-15*wire_scale}
Cw_even_source even_source vss {0.15e-15*wire_scale}
Cw_odd_source odd_source vss {0.15e-15*wire_scale}
Cw_sum_p sum_p vss {0.15e-15*wire_scale}
Cw_sum_n sum_n vss {0.15e-15*wire_scale}
Cw_conv_mid conv_mid vss {0.15e-15*wire_scale}
Cw_tail_off tail_off vss {0.15e-15*wire_scale}
Cw_vbn_gated vbn_gated vss {0.15e-15*wire_scale}
Cw_conv_tail conv_tail vss {0.15e-15*wire_scale}
Cw_conv_p conv_p vss {0.15e-15*wire_scale}
Cw_conv_n conv_n vss {0.15e-15*wire_scale}
Cw_conv_mirror conv_mirror vss {0.15e-15*wire_scale}
Cw_conv_out conv_out vss {0.15e-15*wire_scale}
Cw_drive_b drive_b vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
.ends ldv_pi
