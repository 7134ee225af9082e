* miyodac model block run: one cell of each weight switched from the clock, with its tail and the idle cells
.include $ROOT/benches/cell_switching.spice

.control
set num_threads=1
save v(clk) i(vp_t7) i(vn_t7) i(vp_b3) i(vn_b3) i(vp_b2) i(vn_b2) i(vp_b1) i(vn_b1) i(vp_b0) i(vn_b0)
+ v(tm7) v(tb3) v(tb2) v(tb1) v(tb0) i(vidle_p) i(vidle_n)
tran 50p 35n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata switching.dat v(clk) i(vp_t7) i(vn_t7) i(vp_b3) i(vn_b3) i(vp_b2) i(vn_b2) i(vp_b1) i(vn_b1) i(vp_b0) i(vn_b0)
+ v(tm7) v(tb3) v(tb2) v(tb1) v(tb0) i(vidle_p) i(vidle_n)
.endc
.end
