* miyodac wake: code 255 held, pd high for 200 ns, then released while clk is high
.model code_sequence d_source(input_file="$ROOT/tests/cases/wake.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice

* pd rises at 57 ns and is released at 257 ns, in the high phase of clk
vpd pdsrc 0 pwl(0 0 57n 0 57.1n {vddd} 257n {vddd} 257.1n 0)

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(iref) v(xcore.xbias.pg) v(xcore.vcas) v(xcore.vbn)
tran 100p 757n
echo "t_release = 257.05e-9" > wake.marks
echo "t_final0 = 707e-9" >> wake.marks
echo "t_final1 = 757e-9" >> wake.marks
echo "lsb = 7.843137e-06" >> wake.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
let pgate = v(xcore.xbias.pg)
let vcas = v(xcore.vcas)
let vbn = v(xcore.vbn)
let iref = v(iref)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat ip in iref pgate vcas vbn
.endc
.end
