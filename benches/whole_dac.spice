* whole DAC with LSB probes: decoder, core, and terminations fed through 0 V probes

xdecoder clk pd rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vddd 0 miyodac_decoder
xcore t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 clk pd iref outp outn vdda vddd 0 miyodac_core
vprobe_p vdda tp 0
vprobe_n vdda tn 0
xtermp tp outp 0 miyodac_term
xtermn tn outn 0 miyodac_term

* next-stage load
cloadp outp 0 2p
cloadn outn 0 2p
