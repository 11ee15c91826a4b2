* Ledvern analog top
.subckt ledvern_top vdd vss clk_in iref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 pia pib dummy_out
+ b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7
+ pia_es0 pia_es1 pia_os0 pia_os1 pia_w0 pia_w1 pia_w2 pia_w3
+ pib_es0 pib_es1 pib_os0 pib_os1 pib_w0 pib_w1 pib_w2 pib_w3
+ ph_en pia_en pib_en det_rst tail_en rstb dsm0 dsm1 dsm2 dsm3 clk4 s2 s4 s6

* bias and input
* ldv_bias has no tail_en and stays on in standby, so a wake needs no bias settle.
xbias vdd vss iref vbn vbp ldv_bias
xinbuf vdd vss clk_in line_in clk_cmp ldv_inbuf

* line with stage 0, eight stages, dummy stage and DAC
xline vdd vss line_in vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 b0 b1 b2 b3
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ldv_line

* tap buffers, one per tap
xtb0 vdd vss tap0 out0 aux0 ldv_tapbuf
xtb1 vdd vss tap1 out1 aux1 ldv_tapbuf
xtb2 vdd vss tap2 out2 aux2 ldv_tapbuf
xtb3 vdd vss tap3 out3 aux3 ldv_tapbuf
xtb4 vdd vss tap4 out4 aux4 ldv_tapbuf
xtb5 vdd vss tap5 out5 aux5 ldv_tapbuf
xtb6 vdd vss tap6 out6 aux6 ldv_tapbuf
xtb7 vdd vss tap7 out7 aux7 ldv_tapbuf
xtb8 vdd vss tap8 out8 aux8 ldv_tapbuf

* gated outputs, the ninth a dummy on tap 8
xob0 vdd vss out0 ph_en ph0 ldv_outbuf
xob1 vdd vss out1 ph_en ph1 ldv_outbuf
xob2 vdd vss out2 ph_en ph2 ldv_outbuf
xob3 vdd vss out3 ph_en ph3 ldv_outbuf
xob4 vdd vss out4 ph_en ph4 ldv_outbuf
xob5 vdd vss out5 ph_en ph5 ldv_outbuf
xob6 vdd vss out6 ph_en ph6 ldv_outbuf
xob7 vdd vss out7 ph_en ph7 ldv_outbuf
xob8 vdd vss out8 ph_en dummy_out ldv_outbuf

* false-lock samplers on tap 1
xs2 vdd vss aux1 aux2 s2 ldv_sampler
xs4 vdd vss aux1 aux4 s4 ldv_sampler
xs6 vdd vss aux1 aux6 s6 ldv_sampler

* Vernier delta-sigma detector and deserializer
xdet vdd vss aux0 aux8 aux4 aux6 clk_cmp vbn vbp tail_en det_rst dout doutb ldv_detector
xdes vdd vss clk_cmp dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

* interpolators
xpia vdd vss out0 out2 out4 out6 out1 out3 out5 out7 pia_es0 pia_es1 pia_os0 pia_os1
+ pia_w0 pia_w1 pia_w2 pia_w3 vbn tail_en pia_raw ldv_pi
xpib vdd vss out0 out2 out4 out6 out1 out3 out5 out7 pib_es0 pib_es1 pib_os0 pib_os1
+ pib_w0 pib_w1 pib_w2 pib_w3 vbn tail_en pib_raw ldv_pi
xoba vdd vss pia_raw pia_en pia ldv_outbuf
xobb vdd vss pib_raw pib_en pib ldv_outbuf
.ends ledvern_top
