* miyodac cell skew: clock to switch delay of each cell weight, as the model takes it
.include $ROOT/benches/cell_switching.spice

.control
set num_threads=1
save v(clk) i(vp_t7) i(vn_t7) i(vp_b3) i(vn_b3) i(vp_b2) i(vn_b2) i(vp_b1) i(vn_b1) i(vp_b0) i(vn_b0)
tran 50p 35n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata skew.dat v(clk) i(vp_t7) i(vn_t7) i(vp_b3) i(vn_b3) i(vp_b2) i(vn_b2) i(vp_b1) i(vn_b1) i(vp_b0) i(vn_b0)
.endc
.end
