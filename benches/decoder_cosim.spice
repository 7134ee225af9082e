* miyodac_decoder through ngspice d_cosim with Icarus

* The including deck must define the compiled model, with the project root
* written out, and the global parameter vddd:
* .model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p
* + sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]

.subckt miyodac_decoder clk pd rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vddd vss

* Icarus hands each vector port over most significant bit first, in the
* module's port order (clk, pd, rst_n, code, t, b). The vddd pin carries no
* current because the dac bridges take their high level from the vddd parameter.
* An X from the register comes out at half of vddd. Releasing pd while clk is
* low gives one on every bit whose code pin is high, until the next falling edge.

* Inputs
ainputs [%vd(clk vss) %vd(pd vss) %vd(rst_n vss)
+ %vd(code7 vss) %vd(code6 vss) %vd(code5 vss) %vd(code4 vss)
+ %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ [dclk dpd drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ decoder_in
.model decoder_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
+ rise_delay=100p fall_delay=100p

* Logic
alogic [dclk dpd drst_n dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 db3 db2 db1 db0]
+ miyodac_decoder_vvp

* Outputs
aoutputs [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3]
+ [%vd(t0 vss) %vd(t1 vss) %vd(t2 vss) %vd(t3 vss) %vd(t4 vss)
+ %vd(t5 vss) %vd(t6 vss) %vd(t7 vss) %vd(t8 vss) %vd(t9 vss)
+ %vd(t10 vss) %vd(t11 vss) %vd(t12 vss) %vd(t13 vss) %vd(t14 vss)
+ %vd(b0 vss) %vd(b1 vss) %vd(b2 vss) %vd(b3 vss)]
+ decoder_out
.model decoder_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=100p t_fall=100p

.ends miyodac_decoder
