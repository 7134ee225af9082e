* miyodac power-down at split supplies: macro with the decoder in d_cosim, code 0, the supplies stepped in power-down
.model code_sequence d_source(input_file="$ROOT/tests/cases/powerdown_split.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.3p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/ip/miyodac.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/stimulus.spice

* Supplies at the corner until pd is high, then four phases: both at 1.32 V for 2 us,
* then for 1 us each vddd down to 1.08 V, vdda down to 1.08 V, vddd back up to 1.32 V.
* The first phase is longer because the leakage still falls after pd rises.
* Code 0 leaves every decoder output low, so the bridges' fixed high level never
* meets a driver whose vddd has moved.
vdda vdda 0 pwl(0 {vdd} 100n {vdd} 150n 1.32 3.1u 1.32 3.15u 1.08)
vddd vddd 0 pwl(0 {vddd} 100n {vddd} 150n 1.32 2.1u 1.32 2.15u 1.08 4.1u 1.08 4.15u 1.32)
vpd pdsrc 0 pwl(0 0 57n 0 57.1n {vddd} 100n {vddd} 150n 1.32 2.1u 1.32 2.15u 1.08 4.1u 1.08 4.15u 1.32)

* reference on a supply that follows vdda, so its pin never rises above the macro's rail
vsupply_ref vddref 0 pwl(0 {vdd} 100n {vdd} 150n 1.32 3.1u 1.32 3.15u 1.08)
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 {cref}

xdac code0 code1 code2 code3 code4 code5 code6 code7 clk pd rst_n iref outp outn vdda vddd 0 miyodac
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save i(vdda) i(vddd) i(vprobe_ref) v(vdda) v(vddd) v(clk)

* the clock stops low at 61 ns, so the solver takes long steps through the phases
stop when time > 61n
tran 1n 5.1u 0 20n
alter @vclk[pulse] = [ 0 0 5n 100p 100p 4.9n 10n ]
delete all
resume

* the last 200 ns of each phase
echo "phase = 1.32 1.32 1.9e-6 2.1e-6" > powerdown_split.marks
echo "phase = 1.32 1.08 2.9e-6 3.1e-6" >> powerdown_split.marks
echo "phase = 1.08 1.08 3.9e-6 4.1e-6" >> powerdown_split.marks
echo "phase = 1.08 1.32 4.9e-6 5.1e-6" >> powerdown_split.marks
let idda = -i(vdda)
let iddd = -i(vddd)
let iref_pin = i(vprobe_ref)
let supply_a = v(vdda)
let supply_d = v(vddd)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerdown_split.dat idda iddd iref_pin supply_a supply_d
.endc
.end
