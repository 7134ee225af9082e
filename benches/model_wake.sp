* miyodac model block run: bias and array released from power-down, every cell steered to a held outp
.include $ROOT/benches/cell_bench.spice

* pd released at 20 ns
vpd pdsrc 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)

vhold hold 0 {vdd-0.05}
vprobe hold vo 0
xsw_t0 tm0 vddd 0 vo vo 0 miyodac_switch16
xsw_t1 tm1 vddd 0 vo vo 0 miyodac_switch16
xsw_t2 tm2 vddd 0 vo vo 0 miyodac_switch16
xsw_t3 tm3 vddd 0 vo vo 0 miyodac_switch16
xsw_t4 tm4 vddd 0 vo vo 0 miyodac_switch16
xsw_t5 tm5 vddd 0 vo vo 0 miyodac_switch16
xsw_t6 tm6 vddd 0 vo vo 0 miyodac_switch16
xsw_t7 tm7 vddd 0 vo vo 0 miyodac_switch16
xsw_t8 tm8 vddd 0 vo vo 0 miyodac_switch16
xsw_t9 tm9 vddd 0 vo vo 0 miyodac_switch16
xsw_t10 tm10 vddd 0 vo vo 0 miyodac_switch16
xsw_t11 tm11 vddd 0 vo vo 0 miyodac_switch16
xsw_t12 tm12 vddd 0 vo vo 0 miyodac_switch16
xsw_t13 tm13 vddd 0 vo vo 0 miyodac_switch16
xsw_t14 tm14 vddd 0 vo vo 0 miyodac_switch16
xsw_b0 tb0 vddd 0 vo vo 0 miyodac_switch1
xsw_b1 tb1 vddd 0 vo vo 0 miyodac_switch2
xsw_b2 tb2 vddd 0 vo vo 0 miyodac_switch4
xsw_b3 tb3 vddd 0 vo vo 0 miyodac_switch8

.control
set num_threads=1
save i(vprobe)
tran 0.5n 220n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat i(vprobe)
.endc
.end
