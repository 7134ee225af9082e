* miyodac code walk: every cell weight switched on its own, each code held two cycles
.model code_sequence d_source(input_file="$ROOT/tests/cases/codes.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice
vpd pdsrc 0 0

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n)
* The step is capped at 1 ns, not at the 100 ps print step, which cuts a fifth of the run time
tran 100p 316n 0 1n
shell cp $ROOT/tests/cases/codes.marks codes.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata codes.dat ip in
.endc
.end
