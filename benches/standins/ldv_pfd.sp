* PFD stand-in
* Flops are held in reset from their delayed reset until the next arm edge.
.subckt ldv_pfd vdd vss x0 x8 arm up upb dn dnb
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=25p fall_delay=5p)
.model orgate d_or(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model high d_pullup
Ahigh one high
Ain [x0 x8 arm] [dx0 dx8 darm] tobit
Aarm one darm NULL drst armq armqb flop
Aclr [drst armqb] dclr orgate
Aup one dx0 NULL dclr qup qupb flop
Adn one dx8 NULL dclr qdn qdnb flop
Arst [qup qdn] drst both
Aout [qup qupb qdn qdnb] [up upb dn dnb] tolevel
.ends ldv_pfd
