* Vernier DTC
.subckt ldv_vdtc vdd vss t0 t8 bit lclk vbn vbp x0 x8

* invert the select clock
* Unit fins in the flop, because it switches once a cycle near 0.75 T while both DTC inputs are
* low. The master input gate and inverter have two fins to shorten the setup for a late bit.
N1 lclkb lclk vdd vdd pmos_rvt l=20n nfin=1 $ unit, drives four pass gates of the flop
N2 lclkb lclk vss vss nmos_rvt l=20n nfin=1 $ matches N1

* sample the bit while lclk is low
N3 bit lclkb m1 vss nmos_rvt l=20n nfin=2 $ two fins for a short setup on a late bit
N4 bit lclk m1 vdd pmos_rvt l=20n nfin=2 $ matches N3
N5 m2 m1 vdd vdd pmos_rvt l=20n nfin=2 $ two fins, drives the slave pass gate and the feedback
N6 m2 m1 vss vss nmos_rvt l=20n nfin=2 $ matches N5
N7 m3 m2 vdd vdd pmos_rvt l=20n nfin=1 $ unit feedback, the input gate overrides it
N8 m3 m2 vss vss nmos_rvt l=20n nfin=1 $ unit feedback, the input gate overrides it
N9 m3 lclk m1 vss nmos_rvt l=20n nfin=1 $ unit feedback pass gate
N10 m3 lclkb m1 vdd pmos_rvt l=20n nfin=1 $ unit feedback pass gate

* pass it to the select on the rising lclk
N11 m2 lclk s1 vss nmos_rvt l=20n nfin=1 $ unit, the select has a quarter period before the next edges
N12 m2 lclkb s1 vdd pmos_rvt l=20n nfin=1 $ matches N11
N13 sq s1 vdd vdd pmos_rvt l=20n nfin=1 $ unit, drives the sb driver and the feedback
N14 sq s1 vss vss nmos_rvt l=20n nfin=1 $ unit, drives the sb driver and the feedback
N15 s3 sq vdd vdd pmos_rvt l=20n nfin=1 $ unit feedback, the pass gate overrides it
N16 s3 sq vss vss nmos_rvt l=20n nfin=1 $ unit feedback, the pass gate overrides it
N17 s3 lclkb s1 vss nmos_rvt l=20n nfin=1 $ unit feedback pass gate
N18 s3 lclk s1 vdd pmos_rvt l=20n nfin=1 $ unit feedback pass gate

* drive q and sb, eight switches each
N19 sb sq vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins settle 64 fins of switch gates well before the next edges
N20 sb sq vss vss nmos_rvt l=20n nfin=8 $ matches N19
N21 q sb vdd vdd pmos_rvt l=20n nfin=8 $ same as the sb driver, so q and sb switch together
N22 q sb vss vss nmos_rvt l=20n nfin=8 $ same as the sb driver, so q and sb switch together

* buffer t0 and t8 with equal loads
* These stages and the steering gates stay in one path whatever the select, so their
* threshold mismatch is an offset of the detector. No device of theirs is under 8 fins.
N23 i0 t0 vdd vdd pmos_rvt l=20n nfin=8 $ 8 fins for matching, trip point sigma 6 mV
N24 i0 t0 vss vss nmos_rvt l=20n nfin=16 $ times the falling i0 edge, so the larger share of the fins
N25 i8 t8 vdd vdd pmos_rvt l=20n nfin=8 $ same as the t0 buffer, so both taps see one load
N26 i8 t8 vss vss nmos_rvt l=20n nfin=16 $ same as the t0 buffer, so both taps see one load

* steer t0 into the long element when q is high, else t8
* Transmission gates rather than tristate inverters, because the idle tristate stack leaves a
* node with no DC path that stops the ff operating point.
N27 i0 q ma vss nmos_rvt l=20n nfin=8 $ 8 fins for matching, and a sharp edge into the element switch
N28 i0 sb ma vdd pmos_rvt l=20n nfin=8 $ matches N27
N29 i8 sb ma vss nmos_rvt l=20n nfin=8 $ same as N27, both paths alike
N30 i8 q ma vdd pmos_rvt l=20n nfin=8 $ same as N27, both paths alike

* steer t8 into the short element when q is high, else t0
N31 i8 q mb vss nmos_rvt l=20n nfin=8 $ same as N27, both paths alike
N32 i8 sb mb vdd pmos_rvt l=20n nfin=8 $ same as N27, both paths alike
N33 i0 sb mb vss nmos_rvt l=20n nfin=8 $ same as N27, both paths alike
N34 i0 q mb vdd pmos_rvt l=20n nfin=8 $ same as N27, both paths alike

* delay each edge in identical starved inverters
* The ramp on ea and eb is set by a bias current, not by gate strength, so the step
* tau_v = Cva Vm / I tracks the capacitor and the supply rather than the gate delay.
N35 pa1 vbp vdd vdd pmos_rvt l=20n nfin=128 $ 64 units, 160 uA with 1.2 fF of Cva, so stack mismatch moves tau_v little
N36 pa2 vbp pa1 vdd pmos_rvt l=20n nfin=128 $ stacked with N35 for flicker
N37 ea ma pa2 vdd pmos_slvt l=20n nfin=32 $ slvt switch well above 160 uA at ss, so its threshold barely moves the ramp
N38 ea ma na2 vss nmos_rvt l=20n nfin=4 $ same as N37, the stack sets the falling ramp too
N39 na2 vbn na1 vss nmos_rvt l=20n nfin=16 $ starves the falling edge alike, so both edges leave early
N40 na1 vbn vss vss nmos_rvt l=20n nfin=16 $ stacked with N39 for flicker
N41 pb1 vbp vdd vdd pmos_rvt l=20n nfin=128 $ same stack as the long element, so the paths differ by Cva alone
N42 pb2 vbp pb1 vdd pmos_rvt l=20n nfin=128 $ stacked with N41 for flicker
N43 eb mb pb2 vdd pmos_slvt l=20n nfin=32 $ same as N37
N44 eb mb nb2 vss nmos_rvt l=20n nfin=4 $ same as N38
N45 nb2 vbn nb1 vss nmos_rvt l=20n nfin=16 $ same as N39
N46 nb1 vbn vss vss nmos_rvt l=20n nfin=16 $ stacked with N45 for flicker

* add the Vernier step
* The long element differs from the short one by this capacitor alone.
Cva ea vss {1.2e-15*cap_scale}

* return the long element to x0 when q is high
N47 ea q n0 vss nmos_slvt l=20n nfin=8 $ slvt and 8 fins, since each return gate passes one element's ramp in one state
N48 ea sb n0 vdd pmos_slvt l=20n nfin=8 $ matches N47
N49 eb sb n0 vss nmos_slvt l=20n nfin=8 $ same as N47, both paths alike
N50 eb q n0 vdd pmos_slvt l=20n nfin=8 $ same as N47, both paths alike

* return the short element to x8 when q is high
N51 eb q n8 vss nmos_slvt l=20n nfin=8 $ same as N47, both paths alike
N52 eb sb n8 vdd pmos_slvt l=20n nfin=8 $ same as N47, both paths alike
N53 ea sb n8 vss nmos_slvt l=20n nfin=8 $ same as N47, both paths alike
N54 ea q n8 vdd pmos_slvt l=20n nfin=8 $ same as N47, both paths alike

* restore the edges and drive the PFD clocks
N55 o0 n0 vdd vdd pmos_rvt l=20n nfin=2 $ squares the starved ramp
N56 o0 n0 vss vss nmos_rvt l=20n nfin=2 $ matches N55
N57 x0 o0 vdd vdd pmos_rvt l=20n nfin=2 $ PFD clock inverter and master gate, under 1 fF
N58 x0 o0 vss vss nmos_rvt l=20n nfin=2 $ matches N57
N59 o8 n8 vdd vdd pmos_rvt l=20n nfin=2 $ same as N55, both paths alike
N60 o8 n8 vss vss nmos_rvt l=20n nfin=2 $ same as N55, both paths alike
N61 x8 o8 vdd vdd pmos_rvt l=20n nfin=2 $ same as N57, both paths alike
N62 x8 o8 vss vss nmos_rvt l=20n nfin=2 $ same as N57, both paths alike

* add wire loads
Cw_lclkb lclkb vss {0.15e-15*wire_scale}
Cw_m1 m1 vss {0.15e-15*wire_scale}
Cw_m2 m2 vss {0.15e-15*wire_scale}
Cw_m3 m3 vss {0.15e-15*wire_scale}
Cw_s1 s1 vss {0.15e-15*wire_scale}
Cw_sq sq vss {0.15e-15*wire_scale}
Cw_s3 s3 vss {0.15e-15*wire_scale}
Cw_sb sb vss {0.15e-15*wire_scale}
Cw_q q vss {0.15e-15*wire_scale}
Cw_i0 i0 vss {0.15e-15*wire_scale}
Cw_i8 i8 vss {0.15e-15*wire_scale}
Cw_ma ma vss {0.15e-15*wire_scale}
Cw_mb mb vss {0.15e-15*wire_scale}
Cw_pa1 pa1 vss {0.15e-15*wire_scale}
Cw_pa2 pa2 vss {0.15e-15*wire_scale}
Cw_na1 na1 vss {0.15e-15*wire_scale}
Cw_na2 na2 vss {0.15e-15*wire_scale}
Cw_pb1 pb1 vss {0.15e-15*wire_scale}
Cw_pb2 pb2 vss {0.15e-15*wire_scale}
Cw_nb1 nb1 vss {0.15e-15*wire_scale}
Cw_nb2 nb2 vss {0.15e-15*wire_scale}
Cw_ea ea vss {0.15e-15*wire_scale}
Cw_eb eb vss {0.15e-15*wire_scale}
Cw_n0 n0 vss {0.15e-15*wire_scale}
Cw_n8 n8 vss {0.15e-15*wire_scale}
Cw_o0 o0 vss {0.15e-15*wire_scale}
Cw_o8 o8 vss {0.15e-15*wire_scale}
Cw_x0 x0 vss {0.15e-15*wire_scale}
Cw_x8 x8 vss {0.15e-15*wire_scale}
.ends ldv_vdtc
