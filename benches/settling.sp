* miyodac settling: codes 127 and 128 alternating every cycle, the last 127 to 128 step measured
.model code_sequence d_source(input_file="$ROOT/tests/cases/settling.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice
vpd pdsrc 0 0

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(clk)
tran 50p 106n

* the last 128 is switched by the 10th rising edge of clk, at 95 ns
meas tran clk_high max v(clk)
let clk_half = 0.5*clk_high
meas tran t_edge when v(clk)=clk_half rise=10
let t_initial0 = t_edge - 3n
let t_final0 = t_edge + 7n
let t_final1 = t_edge + 9.9n
echo "t_edge = $&t_edge" > settling.marks
echo "t_initial0 = $&t_initial0" >> settling.marks
echo "t_initial1 = $&t_edge" >> settling.marks
echo "t_final0 = $&t_final0" >> settling.marks
echo "t_final1 = $&t_final1" >> settling.marks
echo "lsb = 3.921569e-06" >> settling.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata settling.dat ip in
.endc
.end
