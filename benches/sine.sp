* miyodac sine: one quarter of a 1 MHz full-scale sine at 100 MS/s, run for each quarter by benches/sine_quarters.py
.model code_sequence d_source(input_file="$ROOT/tests/cases/sine_q0.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice
vpd pdsrc 0 0

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) i(vdda) i(vddd) v(vdda) v(vddd)
* The step is capped at 1 ns, not at the 100 ps print step, which cuts a fifth of the run time
tran 100p 316n 0 1n
shell cp $ROOT/tests/cases/sine_q0.marks sine.marks
meas tran vdda_v avg v(vdda)
meas tran vddd_v avg v(vddd)
echo "vdda = $&vdda_v" >> sine.marks
echo "vddd = $&vddd_v" >> sine.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
let idda = -i(vdda)
let iddd = -i(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sine.dat ip in idda iddd
.endc
.end
