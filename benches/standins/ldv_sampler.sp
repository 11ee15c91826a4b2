* Sampler stand-in
.subckt ldv_sampler vdd vss clk d q
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
Ain [clk d] [dclk dd] tobit
Aff dd dclk NULL NULL dq dqb flop
Aout [dq] [q] tolevel
.ends ldv_sampler
