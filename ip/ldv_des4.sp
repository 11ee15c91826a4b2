* ldv_des4 deserializer 1:4 and divide by 4
.subckt ldv_des4 vdd vss clk din rstb d0 d1 d2 d3 clk4

* Clock complement for the counter flops
Nckb_n clkb clk vss vss nmos_rvt l=20n nfin=2 $ eight TG gates
Nckb_p clkb clk vdd vdd pmos_rvt l=20n nfin=2 $ matches Nckb_n, eight TG gates

* Johnson counter, both flops capture on clk falling.
* Reset forces the slave and master nodes high through single devices
* instead of NAND gates, because a series stack whose middle node is cut
* off by two idle devices stops the operating point from converging cold.

* Counter flop 1 master (d = q2b)
Nm1_tn q2b clk m1 vss nmos_rvt l=20n nfin=1 $ minimum, runs at clk/4
Nm1_tp q2b clkb m1 vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Nm1_in mb1 m1 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Nm1_ip mb1 m1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Nm1_fn mf1 mb1 vss vss nmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Nm1_fp mf1 mb1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Nm1_gn mf1 clkb m1 vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nm1_gp mf1 clk m1 vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nm1_r mb1 rstb vdd vdd pmos_rvt l=20n nfin=3 $ overrides Nm1_in while clk is high in reset

* Counter flop 1 slave
Ns1_tn mb1 clkb s1 vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Ns1_tp mb1 clk s1 vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Ns1_in q1 s1 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Ns1_ip q1 s1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Ns1_fn q1b q1 vss vss nmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Ns1_fp q1b q1 vdd vdd pmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Ns1_gn q1b clk s1 vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Ns1_gp q1b clkb s1 vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Ns1_r s1 rstb vdd vdd pmos_rvt l=20n nfin=1 $ no contention, mb1 is forced high too

* Counter flop 2 master (d = q1)
Nm2_tn q1 clk m2 vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Nm2_tp q1 clkb m2 vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Nm2_in mb2 m2 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Nm2_ip mb2 m2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Nm2_fn mf2 mb2 vss vss nmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Nm2_fp mf2 mb2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Nm2_gn mf2 clkb m2 vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nm2_gp mf2 clk m2 vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nm2_r mb2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ no contention, d = q1 is low in reset

* Counter flop 2 slave
Ns2_tn mb2 clkb s2 vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Ns2_tp mb2 clk s2 vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the counter moves at clk/4
Ns2_in q2 s2 vss vss nmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Ns2_ip q2 s2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives a few gates once per clk4 period
Ns2_fn q2b q2 vss vss nmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Ns2_fp q2b q2 vdd vdd pmos_rvt l=20n nfin=1 $ minimum feedback, the pass gate overdrives it
Ns2_gn q2b clk s2 vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Ns2_gp q2b clkb s2 vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Ns2_r s2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ no contention, mb2 is forced high too

* Latch enables, each a clk high phase picked by the counter state.
* Pass-gate ANDs keep every node driven. The state moves only while clk
* is low, so an enable cannot glitch. Minimum devices, since an enable
* drives at most three latches.

* Enable a (clk and q1b), cycles 3 and 0
Nea_tn clk q1b ea vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Nea_tp clk q1 ea vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Nea_z ea q1 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the enable low while the gate is off
Nea_in eab ea vss vss nmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches
Nea_ip eab ea vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches

* Enable b (clk and q2b), cycles 0 and 1
Neb_tn clk q2b eb vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Neb_tp clk q2 eb vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Neb_z eb q2 vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the enable low while the gate is off
Neb_in ebb eb vss vss nmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches
Neb_ip ebb eb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches

* Enable d (clk and q2), cycles 2 and 3
Ned_tn clk q2 ed vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Ned_tp clk q2b ed vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Ned_z ed q2b vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the enable low while the gate is off
Ned_in edb ed vss vss nmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches
Ned_ip edb ed vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches

* Enable c (enable d and q1), cycle 2 only
Nec_tn ed q1 ec vss nmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Nec_tp ed q1b ec vdd pmos_rvt l=20n nfin=1 $ minimum pass gate, the enable drives at most three latches
Nec_z ec q1b vss vss nmos_rvt l=20n nfin=1 $ minimum, holds the enable low while the gate is off
Nec_in ecb ec vss vss nmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches
Nec_ip ecb ec vdd vdd pmos_rvt l=20n nfin=1 $ minimum, the inverted enable drives at most three latches

* Bits are latched at the end of a clk high phase, after din has settled.
* Bits 0 and 1 wait in hold latches until the output latches open in cycle 2.
* Minimum devices, since each output moves once per clk4 period into about 1 fF.

* Hold latch for bit 0
Nh0_tn din ea h0x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
Nh0_tp din eab h0x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
Nh0_in h0b h0x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
Nh0_ip h0b h0x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
Nh0_on h0 h0b vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one latch input
Nh0_op h0 h0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one latch input
Nh0_gn h0 eab h0x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nh0_gp h0 ea h0x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Hold latch for bit 1
Nh1_tn din eb h1x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
Nh1_tp din ebb h1x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
Nh1_in h1b h1x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
Nh1_ip h1b h1x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
Nh1_on h1 h1b vss vss nmos_rvt l=20n nfin=1 $ minimum, drives one latch input
Nh1_op h1 h1b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives one latch input
Nh1_gn h1 ebb h1x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
Nh1_gp h1 eb h1x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Output latch d0
No0_tn h0 ec o0x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No0_tp h0 ecb o0x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No0_in o0b o0x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No0_ip o0b o0x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No0_on d0 o0b vss vss nmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No0_op d0 o0b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No0_gn d0 ecb o0x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
No0_gp d0 ec o0x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Output latch d1
No1_tn h1 ec o1x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No1_tp h1 ecb o1x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No1_in o1b o1x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No1_ip o1b o1x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No1_on d1 o1b vss vss nmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No1_op d1 o1b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No1_gn d1 ecb o1x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
No1_gp d1 ec o1x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Output latch d2
No2_tn din ec o2x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No2_tp din ecb o2x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No2_in o2b o2x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No2_ip o2b o2x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No2_on d2 o2b vss vss nmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No2_op d2 o2b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No2_gn d2 ecb o2x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
No2_gp d2 ec o2x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Output latch d3
No3_tn din ed o3x vss nmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No3_tp din edb o3x vdd pmos_rvt l=20n nfin=1 $ minimum, the latch moves once per clk4 period
No3_in o3b o3x vss vss nmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No3_ip o3b o3x vdd vdd pmos_rvt l=20n nfin=1 $ minimum, drives the output inverter only
No3_on d3 o3b vss vss nmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No3_op d3 o3b vdd vdd pmos_rvt l=20n nfin=1 $ minimum, about 1 fF of logic input once per clk4 period
No3_gn d3 edb o3x vss nmos_rvt l=20n nfin=1 $ minimum feedback pass gate
No3_gp d3 ed o3x vdd pmos_rvt l=20n nfin=1 $ minimum feedback pass gate

* Quarter-rate clock buffer
Nc4_n clk4 q1b vss vss nmos_rvt l=20n nfin=2 $ isolates q1 from the logic bridge
Nc4_p clk4 q1b vdd vdd pmos_rvt l=20n nfin=2 $ matches Nc4_n

* Wire load
Cw_clkb clkb vss {0.15e-15*wire_scale}
Cw_m1 m1 vss {0.15e-15*wire_scale}
Cw_mb1 mb1 vss {0.15e-15*wire_scale}
Cw_mf1 mf1 vss {0.15e-15*wire_scale}
Cw_s1 s1 vss {0.15e-15*wire_scale}
Cw_q1 q1 vss {0.15e-15*wire_scale}
Cw_q1b q1b vss {0.15e-15*wire_scale}
Cw_m2 m2 vss {0.15e-15*wire_scale}
Cw_mb2 mb2 vss {0.15e-15*wire_scale}
Cw_mf2 mf2 vss {0.15e-15*wire_scale}
Cw_s2 s2 vss {0.15e-15*wire_scale}
Cw_q2 q2 vss {0.15e-15*wire_scale}
Cw_q2b q2b vss {0.15e-15*wire_scale}
Cw_eab eab vss {0.15e-15*wire_scale}
Cw_ea ea vss {0.15e-15*wire_scale}
Cw_ebb ebb vss {0.15e-15*wire_scale}
Cw_eb eb vss {0.15e-15*wire_scale}
Cw_ecb ecb vss {0.15e-15*wire_scale}
Cw_ec ec vss {0.15e-15*wire_scale}
Cw_edb edb vss {0.15e-15*wire_scale}
Cw_ed ed vss {0.15e-15*wire_scale}
Cw_h0x h0x vss {0.15e-15*wire_scale}
Cw_h0b h0b vss {0.15e-15*wire_scale}
Cw_h0 h0 vss {0.15e-15*wire_scale}
Cw_h1x h1x vss {0.15e-15*wire_scale}
Cw_h1b h1b vss {0.15e-15*wire_scale}
Cw_h1 h1 vss {0.15e-15*wire_scale}
Cw_o0x o0x vss {0.15e-15*wire_scale}
Cw_o0b o0b vss {0.15e-15*wire_scale}
Cw_d0 d0 vss {0.15e-15*wire_scale}
Cw_o1x o1x vss {0.15e-15*wire_scale}
Cw_o1b o1b vss {0.15e-15*wire_scale}
Cw_d1 d1 vss {0.15e-15*wire_scale}
Cw_o2x o2x vss {0.15e-15*wire_scale}
Cw_o2b o2b vss {0.15e-15*wire_scale}
Cw_d2 d2 vss {0.15e-15*wire_scale}
Cw_o3x o3x vss {0.15e-15*wire_scale}
Cw_o3b o3b vss {0.15e-15*wire_scale}
Cw_d3 d3 vss {0.15e-15*wire_scale}
Cw_clk4 clk4 vss {0.15e-15*wire_scale}

.ends ldv_des4
