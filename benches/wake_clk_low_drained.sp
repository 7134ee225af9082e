* miyodac wake, pd released 2.5 ns after a falling edge of clk, reference starting with the release, its pin drained
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder_held.vvp"]
.param release=22.5n drained=1
.include $ROOT/benches/wake.spice
.end
