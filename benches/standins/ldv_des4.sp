* Deserializer stand-in
* Bits are shifted on the falling clock edge and loaded on the falling edge of clk4.
.subckt ldv_des4 vdd vss clk din rstb d0 d1 d2 d3 clk4
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
Ain [clk din rstb] [dclk ddin drstb] tobit
Ainv1 dclk dclkb invert
Ainv2 drstb drst invert
* divide by four
Adiv1 q2b dclk NULL drst q1 q1b flop
Adiv2 q1 dclk NULL drst q2 q2b flop
* shift register
Ash3 ddin dclkb NULL NULL s3 s3b flop
Ash2 s3 dclkb NULL NULL s2 s2b flop
Ash1 s2 dclkb NULL NULL s1 s1b flop
Ash0 s1 dclkb NULL NULL s0 s0b flop
* parallel load on clk4 falling
Ainv3 q2 q2n invert
Ald3 s3 q2n NULL NULL p3 p3b flop
Ald2 s2 q2n NULL NULL p2 p2b flop
Ald1 s1 q2n NULL NULL p1 p1b flop
Ald0 s0 q2n NULL NULL p0 p0b flop
Aout [p0 p1 p2 p3 q2] [d0 d1 d2 d3 clk4] tolevel
.ends ldv_des4
