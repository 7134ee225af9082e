* miyodac wake step: code 127 through a 300 ns sleep, pd released, then the 127 to 128 step 199.5 ns later
.model code_sequence d_source(input_file="$ROOT/tests/cases/wake_step.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice

* released 0.5 ns after the rising edge at 355 ns; the sequence switches 128 at the edge at 555 ns
vpd pdsrc 0 pwl(0 0 57n 0 57.1n {vddd} 355.5n {vddd} 355.6n 0)

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(clk) v(pd)
* The step is capped at 1 ns, not at the 100 ps print step, which cuts a fifth of the run time
tran 100p 566n 0 1n

meas tran clk_high max v(clk)
let clk_half = 0.5*clk_high
meas tran t_release when v(pd)=clk_half fall=1
meas tran t_edge when v(clk)=clk_half rise=56
let t_initial0 = t_edge - 3n
let t_final0 = t_edge + 7n
let t_final1 = t_edge + 9.9n
echo "t_release = $&t_release" > wake_step.marks
echo "t_edge = $&t_edge" >> wake_step.marks
echo "t_initial0 = $&t_initial0" >> wake_step.marks
echo "t_initial1 = $&t_edge" >> wake_step.marks
echo "t_final0 = $&t_final0" >> wake_step.marks
echo "t_final1 = $&t_final1" >> wake_step.marks
echo "lsb = 3.921569e-06" >> wake_step.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake_step.dat ip in
.endc
.end
