* Fine DAC stand-in
* vsn carries the starving strength, 0.30 at code 0 to 0.40 at code 255, and falls to vss
* with tail_en
.subckt ldv_dac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp
Bcode code vss V = (v(d0)+2*v(d1)+4*v(d2)+8*v(d3)+16*v(d4)+32*v(d5)+64*v(d6)+128*v(d7))/{vdd}
Rcode code vss 1meg
Bn vsn vss V = (0.30 + 0.10*v(code)/255)*v(tail_en)/{vdd}
Bp vsp vss V = {vdd} - v(vsn)
.ends ldv_dac
