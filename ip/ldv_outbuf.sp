* Ledvern gated output buffer
.subckt ldv_outbuf vdd vss clk en out

* clock complement
N1 clkb clk vss vss nmos_rvt l=20n nfin=1 $ drives the latch gates only
N2 clkb clk vdd vdd pmos_rvt l=20n nfin=1 $ drives the latch gates only

* enable synchronizer
* en is asynchronous to clk. Latches A and B form a flop on the falling edge, and latch C
* with the gate latch a second one, so a late en can only upset latch A, which then
* has a full period to settle. A single gate latch gave runts down to 0.2 T when en
* arrived within a fraction of a picosecond of its closing edge.

* latch A, transparent while clk is high
N3 en clk sa vss nmos_rvt l=20n nfin=1 $ all latch devices minimum, en moves once per clk4 cycle at most
N4 en clkb sa vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N5 sab sa vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N6 sab sa vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N7 sa clkb n7 vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N8 n7 sab vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N9 sa clk p9 vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N10 p9 sab vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most

* latch B, transparent while clk is low
N11 sab clkb sb vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N12 sab clk sb vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N13 sbb sb vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N14 sbb sb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N15 sb clk n15 vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N16 n15 sbb vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N17 sb clkb p17 vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N18 p17 sbb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most

* latch C, transparent while clk is high
N19 sbb clk sc vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N20 sbb clkb sc vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N21 scb sc vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N22 scb sc vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N23 sc clkb n23 vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N24 n23 scb vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N25 sc clk p25 vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N26 p25 scb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most

* gate latch, transparent while clk is low
N27 sc clkb lat vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N28 sc clk lat vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N29 latb lat vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N30 latb lat vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N31 lat clk n31 vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N32 n31 latb vss vss nmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N33 lat clkb p33 vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most
N34 p33 latb vdd vdd pmos_rvt l=20n nfin=1 $ minimum, en moves once per clk4 cycle at most

* clock gate
N35 gate clk n35 vss nmos_rvt l=20n nfin=3 $ clk on the top device for the faster edge
N36 n35 lat vss vss nmos_rvt l=20n nfin=3 $ matches N35
N37 gate clk vdd vdd pmos_rvt l=20n nfin=2 $ NAND pull-up, balances the three-fin NMOS stack
N38 gate lat vdd vdd pmos_rvt l=20n nfin=2 $ NAND pull-up, balances the three-fin NMOS stack

* output driver
N39 out gate vss vss nmos_rvt l=20n nfin=6 $ about 20 ps edges into 5 fF at ss
N40 out gate vdd vdd pmos_rvt l=20n nfin=8 $ PMOS is the weaker device here

* wire load
Cw_clkb clkb vss {0.15e-15*wire_scale}
Cw_sa sa vss {0.15e-15*wire_scale}
Cw_sab sab vss {0.15e-15*wire_scale}
Cw_n7 n7 vss {0.15e-15*wire_scale}
Cw_p9 p9 vss {0.15e-15*wire_scale}
Cw_sb sb vss {0.15e-15*wire_scale}
Cw_sbb sbb vss {0.15e-15*wire_scale}
Cw_n15 n15 vss {0.15e-15*wire_scale}
Cw_p17 p17 vss {0.15e-15*wire_scale}
Cw_sc sc vss {0.15e-15*wire_scale}
Cw_scb scb vss {0.15e-15*wire_scale}
Cw_n23 n23 vss {0.15e-15*wire_scale}
Cw_p25 p25 vss {0.15e-15*wire_scale}
Cw_lat lat vss {0.15e-15*wire_scale}
Cw_latb latb vss {0.15e-15*wire_scale}
Cw_n31 n31 vss {0.15e-15*wire_scale}
Cw_p33 p33 vss {0.15e-15*wire_scale}
Cw_n35 n35 vss {0.15e-15*wire_scale}
Cw_gate gate vss {0.15e-15*wire_scale}
Cw_out out vss {0.15e-15*wire_scale}
.ends ldv_outbuf
