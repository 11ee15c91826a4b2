* ldv_sampler sense-amplifier flip-flop
.subckt ldv_sampler vdd vss clk d q

* Sense stage, evaluates while clk is high.
* The reference side has its gate at vdd and half the fins of the d side,
* so the decision threshold sits near mid-rail with no static current.
* Nshort joins the input drains, so the winning side keeps a path to the tail
* when d falls during evaluation. Without it a tap falling a few ps after the
* clock left sd halfway down for the whole evaluation at every corner.
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 $ fast regeneration
Nin_d xd d tail vss nmos_rvt l=20n nfin=2 $ small load on the tap buffer
Nin_r xr vdd tail vss nmos_rvt l=20n nfin=1 $ half of the d side sets the threshold
Nshort xd vdd xr vss nmos_rvt l=20n nfin=1 $ one fin keeps the winning side's path to the tail, least loss of input gain
Nlat_nd sd sr xd vss nmos_rvt l=20n nfin=2 $ regeneration gain
Nlat_nr sr sd xr vss nmos_rvt l=20n nfin=2 $ matches Nlat_nd
Nlat_pd sd sr vdd vdd pmos_rvt l=20n nfin=1 $ only restores the winning side
Nlat_pr sr sd vdd vdd pmos_rvt l=20n nfin=1 $ matches Nlat_pd

* Precharge while clk is low
Npre_sd sd clk vdd vdd pmos_rvt l=20n nfin=1 $ precharge in half a period, smallest device
Npre_sr sr clk vdd vdd pmos_rvt l=20n nfin=1 $ matches Npre_sd
Npre_xd xd clk vdd vdd pmos_rvt l=20n nfin=1 $ clears the memory of the last decision
Npre_xr xr clk vdd vdd pmos_rvt l=20n nfin=1 $ matches Npre_xd

* Set-reset latch, holds q through precharge, minimum devices
Nsr_qan q sd qa vss nmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_qbn qa qb vss vss nmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_qap q sd vdd vdd pmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_qbp q qb vdd vdd pmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_ban qb sr qba vss nmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_bbn qba q vss vss nmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_bap qb sr vdd vdd pmos_rvt l=20n nfin=1 $ latch only holds q, minimum
Nsr_bbp qb q vdd vdd pmos_rvt l=20n nfin=1 $ latch only holds q, minimum

* Wire load
Cw_tail tail vss {0.15e-15*wire_scale}
Cw_xd xd vss {0.15e-15*wire_scale}
Cw_xr xr vss {0.15e-15*wire_scale}
Cw_sd sd vss {0.15e-15*wire_scale}
Cw_sr sr vss {0.15e-15*wire_scale}
Cw_qa qa vss {0.15e-15*wire_scale}
Cw_qba qba vss {0.15e-15*wire_scale}
Cw_q q vss {0.15e-15*wire_scale}
Cw_qb qb vss {0.15e-15*wire_scale}

.ends ldv_sampler
