* miyodac power-down: macro netlist, code 255 clocked in, pd high, a long sleep, then clk and codes running
.model code_sequence d_source(input_file="$ROOT/tests/cases/powerdown.vec")
.param cref=0.2p

* the routed decoder on the kit's cells, written by make from the flow's netlist
.include $ROOT/build/flow/miyodac_decoder.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/ip/miyodac.spice
.include $ROOT/benches/sources.spice

* pd rises at 57 ns, with code 255 at the outputs
vpd pdsrc 0 pwl(0 0 57n 0 57.1n {vddd})

xdac code0 code1 code2 code3 code4 code5 code6 code7 clk pd rst_n iref outp outn vdda vddd 0 miyodac
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save i(vdda) i(vddd) i(vprobe_ref) v(clk) v(vddd)
+ v(xdac.xcore.gp_t0) v(xdac.xcore.gn_t0) v(xdac.xcore.gp_t1) v(xdac.xcore.gn_t1) v(xdac.xcore.gp_t2) v(xdac.xcore.gn_t2)
+ v(xdac.xcore.gp_t3) v(xdac.xcore.gn_t3) v(xdac.xcore.gp_t4) v(xdac.xcore.gn_t4) v(xdac.xcore.gp_t5) v(xdac.xcore.gn_t5)
+ v(xdac.xcore.gp_t6) v(xdac.xcore.gn_t6) v(xdac.xcore.gp_t7) v(xdac.xcore.gn_t7) v(xdac.xcore.gp_t8) v(xdac.xcore.gn_t8)
+ v(xdac.xcore.gp_t9) v(xdac.xcore.gn_t9) v(xdac.xcore.gp_t10) v(xdac.xcore.gn_t10) v(xdac.xcore.gp_t11) v(xdac.xcore.gn_t11)
+ v(xdac.xcore.gp_t12) v(xdac.xcore.gn_t12) v(xdac.xcore.gp_t13) v(xdac.xcore.gn_t13) v(xdac.xcore.gp_t14) v(xdac.xcore.gn_t14)
+ v(xdac.xcore.gp_b0) v(xdac.xcore.gn_b0) v(xdac.xcore.gp_b1) v(xdac.xcore.gn_b1) v(xdac.xcore.gp_b2) v(xdac.xcore.gn_b2)
+ v(xdac.xcore.gp_b3) v(xdac.xcore.gn_b3) v(outp) v(outn)
* The clock stops low from 61 ns to 2061 ns (tests/cases/powerdown.marks), so the
* solver takes long steps through the sleep while the leakage settles. It then runs
* with the codes moving, and the current is taken over windows of whole cycles.
let clock_shape = @vclk[pulse]
let clock_high = clock_shape[1]
stop when time > 61n
tran 500p 2.21u 0 10n
alter @vclk[pulse] = [ 0 0 5n 100p 100p 4.9n 10n ]
delete all
stop when time > 2061n
resume
delete all
alter @vclk[pulse] = [ 0 $&clock_high 5n 100p 100p 4.9n 10n ]
resume

* the macro must have reached code 255 before power-down, or the decoder never ran
meas tran outp_active avg v(outp) from=52n to=55n
meas tran outn_active avg v(outn) from=52n to=55n
let decoded = (outn_active - outp_active) gt 0.08
if decoded
  shell cp $ROOT/tests/cases/powerdown.marks powerdown.marks
  meas tran vddd_v avg v(vddd)
  echo "vddd = $&vddd_v" >> powerdown.marks
  echo "tolerance = 0.05" >> powerdown.marks
  let idda = -i(vdda)
  let iddd = -i(vddd)
  let iref_pin = i(vprobe_ref)
  let clk = v(clk)
  set wr_singlescale
  set wr_vecnames
  option numdgt=12
  set gates = ( )
  foreach cell t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
    let gate_p_$cell = v(xdac.xcore.gp_$cell)
    let gate_n_$cell = v(xdac.xcore.gn_$cell)
    set gates = ( $gates gate_p_$cell gate_n_$cell )
  end
  wrdata powerdown.dat idda iddd iref_pin clk $gates
else
  echo "code 255 did not reach the outputs before power-down"
end
.endc
.end
