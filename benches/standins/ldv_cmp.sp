* Comparator stand-in
.subckt ldv_cmp vdd vss v1p v1n v2p v2n clk dout doutb
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=30p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
Bsum sum vss V = {vdd}/2 + 20*(2*(v(v1p)-v(v1n)) + 1*(v(v2p)-v(v2n)))
Ain [sum clk] [dsum dclk] tobit
Aff dsum dclk NULL NULL dq dqb flop
Aout [dq dqb] [dout doutb] tolevel
.ends ldv_cmp
