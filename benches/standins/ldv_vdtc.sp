* Vernier DTC stand-in
* The select is latched on lclk. The RC constants of 33 and 20 ps give a step near 4 ps after the thresholds.
.subckt ldv_vdtc vdd vss t0 t8 bit lclk vbn vbp x0 x8
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
Ain [bit lclk] [dbit dlclk] tobit
Aff dbit dlclk NULL NULL dq dqb flop
Aout [dq] [q] tolevel
B0 x0 vss I = (v(x0) - {vdd}*0.5*(1 + tanh((v(t0)-{vdd}/2)/0.02))) * 1f/(0.693*(20p + 13p*v(q)/{vdd}))
C0 x0 vss 1f
B8 x8 vss I = (v(x8) - {vdd}*0.5*(1 + tanh((v(t8)-{vdd}/2)/0.02))) * 1f/(0.693*(33p - 13p*v(q)/{vdd}))
C8 x8 vss 1f
.ends ldv_vdtc
