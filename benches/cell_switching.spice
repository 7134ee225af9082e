* one cell of each weight switched from the clock by its own driver, every drain held at the output level
* The cells are those of the 127 to 128 step, in which the 16-unit cell t7 turns on as the
* binary cells turn off, and the next clock edge turns them back. The other thermometer
* cells sit as at code 128, t0 to t6 on outp and t8 to t14 on outn, with the drains of
* each side on one probe, because a switching tail couples into its neighbours' tails.
* The including deck saves what it needs.

.include $ROOT/benches/cell_bench.spice
vpd pdsrc 0 0

* clock as in the whole-DAC benches, with the core's estimated clock wire
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
cwclk clk 0 0.1p

* output level and the probes of the idle cells
vhold vo 0 {vdd-0.05}
vidle_p vo idle_p 0
vidle_n vo idle_n 0

* data, changing 0.2 ns after each falling clk edge as the decoder's register does
vdon don 0 pulse(0 {vddd} 10.2n 100p 100p 9.9n 20n)
vdoff doff 0 pulse({vddd} 0 10.2n 100p 100p 9.9n 20n)

* idle thermometer cells
xsw_t0 tm0 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t1 tm1 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t2 tm2 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t3 tm3 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t4 tm4 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t5 tm5 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t6 tm6 vddd 0 idle_p idle_n 0 miyodac_switch16
xsw_t8 tm8 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t9 tm9 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t10 tm10 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t11 tm11 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t12 tm12 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t13 tm13 0 vddd idle_p idle_n 0 miyodac_switch16
xsw_t14 tm14 0 vddd idle_p idle_n 0 miyodac_switch16

* switching cells, each drain on its own probe
xdrv_t7 don clk pd gp_t7 gn_t7 vddd 0 miyodac_driver
xsw_t7 tm7 gp_t7 gn_t7 op_t7 on_t7 0 miyodac_switch16
vp_t7 vo op_t7 0
vn_t7 vo on_t7 0
xdrv_b3 doff clk pd gp_b3 gn_b3 vddd 0 miyodac_driver
xsw_b3 tb3 gp_b3 gn_b3 op_b3 on_b3 0 miyodac_switch8
vp_b3 vo op_b3 0
vn_b3 vo on_b3 0
xdrv_b2 doff clk pd gp_b2 gn_b2 vddd 0 miyodac_driver
xsw_b2 tb2 gp_b2 gn_b2 op_b2 on_b2 0 miyodac_switch4
vp_b2 vo op_b2 0
vn_b2 vo on_b2 0
xdrv_b1 doff clk pd gp_b1 gn_b1 vddd 0 miyodac_driver
xsw_b1 tb1 gp_b1 gn_b1 op_b1 on_b1 0 miyodac_switch2
vp_b1 vo op_b1 0
vn_b1 vo on_b1 0
xdrv_b0 doff clk pd gp_b0 gn_b0 vddd 0 miyodac_driver
xsw_b0 tb0 gp_b0 gn_b0 op_b0 on_b0 0 miyodac_switch1
vp_b0 vo op_b0 0
vn_b0 vo on_b0 0
