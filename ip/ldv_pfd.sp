* PFD with delayed reset and arming
.subckt ldv_pfd vdd vss x0 x8 arm up upb dn dnb

* capture en on x0 (up flop)
* Unit fins except the clock inverters and the NOR pull-ups, which set the clock to output delay.
N1 uckb x0 vdd vdd pmos_rvt l=20n nfin=2 $ sharp uckb into four pass gates, sets the capture delay
N2 uckb x0 vss vss nmos_rvt l=20n nfin=2 $ matches N1
N3 en uckb um1 vss nmos_rvt l=20n nfin=1 $ unit pass gate, en feeds both flops
N4 en x0 um1 vdd pmos_rvt l=20n nfin=1 $ matches N3
N5 um2 um1 vdd vdd pmos_rvt l=20n nfin=1 $ unit NAND, drives one pass gate and the keeper
N6 um2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ unit NAND, drives one pass gate and the keeper
N7 um2 um1 umn vss nmos_rvt l=20n nfin=1 $ unit NAND, drives one pass gate and the keeper
N8 umn rstb vss vss nmos_rvt l=20n nfin=1 $ unit NAND, drives one pass gate and the keeper
N9 um3 um2 vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper, overridden by the pass gate
N10 um3 um2 vss vss nmos_rvt l=20n nfin=1 $ unit keeper
N11 um3 x0 um1 vss nmos_rvt l=20n nfin=1 $ unit keeper pass gate
N12 um3 uckb um1 vdd pmos_rvt l=20n nfin=1 $ unit keeper pass gate
N13 um2 x0 us1 vss nmos_rvt l=20n nfin=1 $ unit, drives the NOR gates alone
N14 um2 uckb us1 vdd pmos_rvt l=20n nfin=1 $ matches N13
N15 usp us1 vdd vdd pmos_rvt l=20n nfin=2 $ two in series pull up as fast as one pulls down
N16 qu rst usp vdd pmos_rvt l=20n nfin=2 $ same as N15
N17 qu us1 vss vss nmos_rvt l=20n nfin=1 $ unit, qu drives the NAND, the keeper and a two-fin driver
N18 qu rst vss vss nmos_rvt l=20n nfin=1 $ unit, reset only has to pull qu low
N19 us3 qu vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper
N20 us3 qu vss vss nmos_rvt l=20n nfin=1 $ unit keeper
N21 us3 uckb us1 vss nmos_rvt l=20n nfin=1 $ unit keeper pass gate
N22 us3 x0 us1 vdd pmos_rvt l=20n nfin=1 $ unit keeper pass gate

* capture en on x8 (down flop)
N23 dckb x8 vdd vdd pmos_rvt l=20n nfin=2 $ same as the up flop, so both edges see one delay
N24 dckb x8 vss vss nmos_rvt l=20n nfin=2 $ matches N23
N25 en dckb dm1 vss nmos_rvt l=20n nfin=1 $ same as N3
N26 en x8 dm1 vdd pmos_rvt l=20n nfin=1 $ same as N4
N27 dm2 dm1 vdd vdd pmos_rvt l=20n nfin=1 $ same as N5
N28 dm2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ same as N6
N29 dm2 dm1 dmn vss nmos_rvt l=20n nfin=1 $ same as N7
N30 dmn rstb vss vss nmos_rvt l=20n nfin=1 $ same as N8
N31 dm3 dm2 vdd vdd pmos_rvt l=20n nfin=1 $ same as N9
N32 dm3 dm2 vss vss nmos_rvt l=20n nfin=1 $ same as N10
N33 dm3 x8 dm1 vss nmos_rvt l=20n nfin=1 $ same as N11
N34 dm3 dckb dm1 vdd pmos_rvt l=20n nfin=1 $ same as N12
N35 dm2 x8 ds1 vss nmos_rvt l=20n nfin=1 $ same as N13
N36 dm2 dckb ds1 vdd pmos_rvt l=20n nfin=1 $ same as N14
N37 dsp ds1 vdd vdd pmos_rvt l=20n nfin=2 $ same as N15
N38 qd rst dsp vdd pmos_rvt l=20n nfin=2 $ same as N16
N39 qd ds1 vss vss nmos_rvt l=20n nfin=1 $ same as N17
N40 qd rst vss vss nmos_rvt l=20n nfin=1 $ same as N18
N41 ds3 qd vdd vdd pmos_rvt l=20n nfin=1 $ same as N19
N42 ds3 qd vss vss nmos_rvt l=20n nfin=1 $ same as N20
N43 ds3 dckb ds1 vss nmos_rvt l=20n nfin=1 $ same as N21
N44 ds3 x8 ds1 vdd pmos_rvt l=20n nfin=1 $ same as N22

* set the arm flop on arm and clear it with the others
N45 ackb arm vdd vdd pmos_rvt l=20n nfin=2 $ same clock inverter as the up and down flops
N46 ackb arm vss vss nmos_rvt l=20n nfin=2 $ matches N45
N47 vdd ackb am1 vss nmos_rvt l=20n nfin=1 $ unit flop, arm has a quarter period to settle
N48 vdd arm am1 vdd pmos_rvt l=20n nfin=1 $ matches N47
N49 am2 am1 vdd vdd pmos_rvt l=20n nfin=1 $ unit NAND, arm has a quarter period to settle
N50 am2 rstb vdd vdd pmos_rvt l=20n nfin=1 $ unit NAND, arm has a quarter period to settle
N51 am2 am1 amn vss nmos_rvt l=20n nfin=1 $ unit NAND, arm has a quarter period to settle
N52 amn rstb vss vss nmos_rvt l=20n nfin=1 $ unit NAND, arm has a quarter period to settle
N53 am3 am2 vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper
N54 am3 am2 vss vss nmos_rvt l=20n nfin=1 $ unit keeper
N55 am3 arm am1 vss nmos_rvt l=20n nfin=1 $ unit keeper pass gate
N56 am3 ackb am1 vdd pmos_rvt l=20n nfin=1 $ unit keeper pass gate
N57 am2 arm as1 vss nmos_rvt l=20n nfin=1 $ unit slave pass gate
N58 am2 ackb as1 vdd pmos_rvt l=20n nfin=1 $ unit slave pass gate
N59 asp as1 vdd vdd pmos_rvt l=20n nfin=2 $ two in series, en drives both master gates
N60 en rst asp vdd pmos_rvt l=20n nfin=2 $ same as N59
N61 en as1 vss vss nmos_rvt l=20n nfin=1 $ unit, en drives two master gates and the keeper
N62 en rst vss vss nmos_rvt l=20n nfin=1 $ unit, reset only has to pull en low
N63 as3 en vdd vdd pmos_rvt l=20n nfin=1 $ unit keeper
N64 as3 en vss vss nmos_rvt l=20n nfin=1 $ unit keeper
N65 as3 ackb as1 vss nmos_rvt l=20n nfin=1 $ unit keeper pass gate
N66 as3 arm as1 vdd pmos_rvt l=20n nfin=1 $ unit keeper pass gate
* drive the pump switches
N67 upb qu vdd vdd pmos_rvt l=20n nfin=2 $ four pump switch gates each
N68 upb qu vss vss nmos_rvt l=20n nfin=2 $ matches N67
N69 up upb vdd vdd pmos_rvt l=20n nfin=2 $ two fins drive four pump switch gates
N70 up upb vss vss nmos_rvt l=20n nfin=2 $ matches N69
N71 dnb qd vdd vdd pmos_rvt l=20n nfin=2 $ same as N67, so up and dn see one delay
N72 dnb qd vss vss nmos_rvt l=20n nfin=2 $ same as N68
N73 dn dnb vdd vdd pmos_rvt l=20n nfin=2 $ same as N69
N74 dn dnb vss vss nmos_rvt l=20n nfin=2 $ same as N70

* reset when both are up
* The reset is taken from the flop outputs ahead of the switch drivers, so the shortest pulse is
* the NAND, one inverter and the NOR, near 35 ps at tt.
N75 rstb qu vdd vdd pmos_rvt l=20n nfin=2 $ drives three NAND gates and the rst inverter
N76 rstb qd vdd vdd pmos_rvt l=20n nfin=2 $ matches N75
N77 rstb qu bn vss nmos_rvt l=20n nfin=2 $ two fins in series pull down as fast as one pulls up
N78 bn qd vss vss nmos_rvt l=20n nfin=2 $ stacked with N77
N79 rst rstb vdd vdd pmos_rvt l=20n nfin=2 $ drives three NOR gates
N80 rst rstb vss vss nmos_rvt l=20n nfin=2 $ matches N79

* clear the masters directly
* The master still holds the captured one while the clock is high, and a short reset can end
* before its loop flips, which sets the flop again. The up and down master nodes are pulled low directly.
N81 um1 rst vss vss nmos_rvt l=20n nfin=1 $ unit, only has to beat the unit master keeper
N82 dm1 rst vss vss nmos_rvt l=20n nfin=1 $ same as N81

* add wire loads
Cw_uckb uckb vss {0.15e-15*wire_scale}
Cw_um1 um1 vss {0.15e-15*wire_scale}
Cw_um2 um2 vss {0.15e-15*wire_scale}
Cw_umn umn vss {0.15e-15*wire_scale}
Cw_um3 um3 vss {0.15e-15*wire_scale}
Cw_us1 us1 vss {0.15e-15*wire_scale}
Cw_usp usp vss {0.15e-15*wire_scale}
Cw_qu qu vss {0.15e-15*wire_scale}
Cw_us3 us3 vss {0.15e-15*wire_scale}
Cw_dckb dckb vss {0.15e-15*wire_scale}
Cw_dm1 dm1 vss {0.15e-15*wire_scale}
Cw_dm2 dm2 vss {0.15e-15*wire_scale}
Cw_dmn dmn vss {0.15e-15*wire_scale}
Cw_dm3 dm3 vss {0.15e-15*wire_scale}
Cw_ds1 ds1 vss {0.15e-15*wire_scale}
Cw_dsp dsp vss {0.15e-15*wire_scale}
Cw_qd qd vss {0.15e-15*wire_scale}
Cw_ds3 ds3 vss {0.15e-15*wire_scale}
Cw_ackb ackb vss {0.15e-15*wire_scale}
Cw_am1 am1 vss {0.15e-15*wire_scale}
Cw_am2 am2 vss {0.15e-15*wire_scale}
Cw_amn amn vss {0.15e-15*wire_scale}
Cw_am3 am3 vss {0.15e-15*wire_scale}
Cw_as1 as1 vss {0.15e-15*wire_scale}
Cw_asp asp vss {0.15e-15*wire_scale}
Cw_en en vss {0.15e-15*wire_scale}
Cw_as3 as3 vss {0.15e-15*wire_scale}
Cw_upb upb vss {0.15e-15*wire_scale}
Cw_up up vss {0.15e-15*wire_scale}
Cw_dnb dnb vss {0.15e-15*wire_scale}
Cw_dn dn vss {0.15e-15*wire_scale}
Cw_bn bn vss {0.15e-15*wire_scale}
Cw_rstb rstb vss {0.15e-15*wire_scale}
Cw_rst rst vss {0.15e-15*wire_scale}
.ends ldv_pfd
