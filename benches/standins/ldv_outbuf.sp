* Output buffer stand-in
* The enable is latched while clk is low and ANDed with clk.
.subckt ldv_outbuf vdd vss clk en out
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model latch d_dlatch(data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=5p fall_delay=5p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
Aclk [clk en] [dclk den] tobit
Ainv dclk dclkb invert
Alatch den dclkb NULL NULL denl denlb latch
Aand [dclk denl] dout gate
Aout [dout] [out] tolevel
.ends ldv_outbuf
