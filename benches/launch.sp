* miyodac launch race: the routed decoder into the 19 drivers and switch pairs, ideal tails
.model code_sequence d_source(input_file="$ROOT/tests/cases/launch.vec")
.param cref=0.2p
.param unit=3.921569u

* the routed decoder on the kit's cells, written by make from the flow's netlist
.include $ROOT/build/flow/miyodac_decoder.spice
.include $ROOT/benches/sources.spice
vpd pdsrc 0 0

xdecoder clk pd rst_n code0 code1 code2 code3 code4 code5 code6 code7
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 vddd 0 miyodac_decoder

* The array and bias are left out, so each tail is an ideal source of its cell's current.
xdrv_t0 t0 clk pd gp_t0 gn_t0 vddd 0 miyodac_driver
xsw_t0 tail_t0 gp_t0 gn_t0 outp outn 0 miyodac_switch16
itail_t0 tail_t0 0 {16*unit}
xdrv_t1 t1 clk pd gp_t1 gn_t1 vddd 0 miyodac_driver
xsw_t1 tail_t1 gp_t1 gn_t1 outp outn 0 miyodac_switch16
itail_t1 tail_t1 0 {16*unit}
xdrv_t2 t2 clk pd gp_t2 gn_t2 vddd 0 miyodac_driver
xsw_t2 tail_t2 gp_t2 gn_t2 outp outn 0 miyodac_switch16
itail_t2 tail_t2 0 {16*unit}
xdrv_t3 t3 clk pd gp_t3 gn_t3 vddd 0 miyodac_driver
xsw_t3 tail_t3 gp_t3 gn_t3 outp outn 0 miyodac_switch16
itail_t3 tail_t3 0 {16*unit}
xdrv_t4 t4 clk pd gp_t4 gn_t4 vddd 0 miyodac_driver
xsw_t4 tail_t4 gp_t4 gn_t4 outp outn 0 miyodac_switch16
itail_t4 tail_t4 0 {16*unit}
xdrv_t5 t5 clk pd gp_t5 gn_t5 vddd 0 miyodac_driver
xsw_t5 tail_t5 gp_t5 gn_t5 outp outn 0 miyodac_switch16
itail_t5 tail_t5 0 {16*unit}
xdrv_t6 t6 clk pd gp_t6 gn_t6 vddd 0 miyodac_driver
xsw_t6 tail_t6 gp_t6 gn_t6 outp outn 0 miyodac_switch16
itail_t6 tail_t6 0 {16*unit}
xdrv_t7 t7 clk pd gp_t7 gn_t7 vddd 0 miyodac_driver
xsw_t7 tail_t7 gp_t7 gn_t7 outp outn 0 miyodac_switch16
itail_t7 tail_t7 0 {16*unit}
xdrv_t8 t8 clk pd gp_t8 gn_t8 vddd 0 miyodac_driver
xsw_t8 tail_t8 gp_t8 gn_t8 outp outn 0 miyodac_switch16
itail_t8 tail_t8 0 {16*unit}
xdrv_t9 t9 clk pd gp_t9 gn_t9 vddd 0 miyodac_driver
xsw_t9 tail_t9 gp_t9 gn_t9 outp outn 0 miyodac_switch16
itail_t9 tail_t9 0 {16*unit}
xdrv_t10 t10 clk pd gp_t10 gn_t10 vddd 0 miyodac_driver
xsw_t10 tail_t10 gp_t10 gn_t10 outp outn 0 miyodac_switch16
itail_t10 tail_t10 0 {16*unit}
xdrv_t11 t11 clk pd gp_t11 gn_t11 vddd 0 miyodac_driver
xsw_t11 tail_t11 gp_t11 gn_t11 outp outn 0 miyodac_switch16
itail_t11 tail_t11 0 {16*unit}
xdrv_t12 t12 clk pd gp_t12 gn_t12 vddd 0 miyodac_driver
xsw_t12 tail_t12 gp_t12 gn_t12 outp outn 0 miyodac_switch16
itail_t12 tail_t12 0 {16*unit}
xdrv_t13 t13 clk pd gp_t13 gn_t13 vddd 0 miyodac_driver
xsw_t13 tail_t13 gp_t13 gn_t13 outp outn 0 miyodac_switch16
itail_t13 tail_t13 0 {16*unit}
xdrv_t14 t14 clk pd gp_t14 gn_t14 vddd 0 miyodac_driver
xsw_t14 tail_t14 gp_t14 gn_t14 outp outn 0 miyodac_switch16
itail_t14 tail_t14 0 {16*unit}
xdrv_b0 b0 clk pd gp_b0 gn_b0 vddd 0 miyodac_driver
xsw_b0 tail_b0 gp_b0 gn_b0 outp outn 0 miyodac_switch1
itail_b0 tail_b0 0 {1*unit}
xdrv_b1 b1 clk pd gp_b1 gn_b1 vddd 0 miyodac_driver
xsw_b1 tail_b1 gp_b1 gn_b1 outp outn 0 miyodac_switch2
itail_b1 tail_b1 0 {2*unit}
xdrv_b2 b2 clk pd gp_b2 gn_b2 vddd 0 miyodac_driver
xsw_b2 tail_b2 gp_b2 gn_b2 outp outn 0 miyodac_switch4
itail_b2 tail_b2 0 {4*unit}
xdrv_b3 b3 clk pd gp_b3 gn_b3 vddd 0 miyodac_driver
xsw_b3 tail_b3 gp_b3 gn_b3 outp outn 0 miyodac_switch8
itail_b3 tail_b3 0 {8*unit}

* terminations, next-stage load and the core's estimated wiring
xtermp vdda outp 0 miyodac_term
xtermn vdda outn 0 miyodac_term
cloadp outp 0 2p
cloadn outn 0 2p
cwoutp outp 0 0.15p
cwoutn outn 0 0.15p
cwclk clk 0 0.1p
cwpd pd 0 50f

.control
set num_threads=1
save v(clk) v(vddd)
+ v(t0) v(gp_t0) v(xdrv_t0.ck) v(xdrv_t0.ckb)
+ v(t1) v(gp_t1) v(xdrv_t1.ck) v(xdrv_t1.ckb)
+ v(t2) v(gp_t2) v(xdrv_t2.ck) v(xdrv_t2.ckb)
+ v(t3) v(gp_t3) v(xdrv_t3.ck) v(xdrv_t3.ckb)
+ v(t4) v(gp_t4) v(xdrv_t4.ck) v(xdrv_t4.ckb)
+ v(t5) v(gp_t5) v(xdrv_t5.ck) v(xdrv_t5.ckb)
+ v(t6) v(gp_t6) v(xdrv_t6.ck) v(xdrv_t6.ckb)
+ v(t7) v(gp_t7) v(xdrv_t7.ck) v(xdrv_t7.ckb)
+ v(t8) v(gp_t8) v(xdrv_t8.ck) v(xdrv_t8.ckb)
+ v(t9) v(gp_t9) v(xdrv_t9.ck) v(xdrv_t9.ckb)
+ v(t10) v(gp_t10) v(xdrv_t10.ck) v(xdrv_t10.ckb)
+ v(t11) v(gp_t11) v(xdrv_t11.ck) v(xdrv_t11.ckb)
+ v(t12) v(gp_t12) v(xdrv_t12.ck) v(xdrv_t12.ckb)
+ v(t13) v(gp_t13) v(xdrv_t13.ck) v(xdrv_t13.ckb)
+ v(t14) v(gp_t14) v(xdrv_t14.ck) v(xdrv_t14.ckb)
+ v(b0) v(gp_b0) v(xdrv_b0.ck) v(xdrv_b0.ckb)
+ v(b1) v(gp_b1) v(xdrv_b1.ck) v(xdrv_b1.ckb)
+ v(b2) v(gp_b2) v(xdrv_b2.ck) v(xdrv_b2.ckb)
+ v(b3) v(gp_b3) v(xdrv_b3.ck) v(xdrv_b3.ckb)
tran 50p 116n

meas tran vddd_v avg v(vddd)
shell cp $ROOT/tests/cases/launch.marks launch.marks
echo "vddd = $&vddd_v" >> launch.marks
let clk = v(clk)
set columns = ( clk )
foreach cell t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
  let d_$cell = v($cell)
  let gate_$cell = v(gp_$cell)
  let slave_$cell = v(xdrv_{$cell}.ck)
  let master_$cell = v(xdrv_{$cell}.ckb)
  set columns = ( $columns d_$cell gate_$cell slave_$cell master_$cell )
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata launch.dat $columns
.endc
.end
