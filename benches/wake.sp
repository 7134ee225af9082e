* miyodac wake: code 255 clocked in, pd high for 300 ns, then released; benches/wake_phases.py runs it once in each clk phase
.model code_sequence d_source(input_file="$ROOT/tests/cases/wake.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice

* release 2.5 ns after a rising edge of clk (high) or 2.5 ns after a falling edge (low)
.param release=357.5n
vpd pdsrc 0 pwl(0 0 57n 0 57.1n {vddd} {release} {vddd} {release+1e-10} 0)

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(clk) v(pd) v(vddd) v(iref)
+ v(xcore.xbias.ng) v(xcore.xbias.pg) v(xcore.xbias.pcas) v(xcore.vbn) v(xcore.vcas)
+ v(xcore.gp_t0) v(xcore.gn_t0) v(xcore.gp_t1) v(xcore.gn_t1) v(xcore.gp_t2) v(xcore.gn_t2)
+ v(xcore.gp_t3) v(xcore.gn_t3) v(xcore.gp_t4) v(xcore.gn_t4) v(xcore.gp_t5) v(xcore.gn_t5)
+ v(xcore.gp_t6) v(xcore.gn_t6) v(xcore.gp_t7) v(xcore.gn_t7) v(xcore.gp_t8) v(xcore.gn_t8)
+ v(xcore.gp_t9) v(xcore.gn_t9) v(xcore.gp_t10) v(xcore.gn_t10) v(xcore.gp_t11) v(xcore.gn_t11)
+ v(xcore.gp_t12) v(xcore.gn_t12) v(xcore.gp_t13) v(xcore.gn_t13) v(xcore.gp_t14) v(xcore.gn_t14)
+ v(xcore.gp_b0) v(xcore.gn_b0) v(xcore.gp_b1) v(xcore.gn_b1) v(xcore.gp_b2) v(xcore.gn_b2)
+ v(xcore.gp_b3) v(xcore.gn_b3)
tran 100p 665n

* release from the waveform, final window 260 to 300 ns after it
meas tran vddd_v avg v(vddd)
let pd_half = 0.5*vddd_v
meas tran t_release when v(pd)=pd_half fall=1
let t_final0 = t_release + 260n
let t_final1 = t_release + 300n
echo "t_release = $&t_release" > wake.marks
echo "t_final0 = $&t_final0" >> wake.marks
echo "t_final1 = $&t_final1" >> wake.marks
echo "lsb = 3.921569e-06" >> wake.marks
echo "vddd = $&vddd_v" >> wake.marks
echo "tolerance = 0.05" >> wake.marks

let ip = i(vprobe_p)
let in = i(vprobe_n)
let clk = v(clk)
let iref = v(iref)
let ng = v(xcore.xbias.ng)
let pg = v(xcore.xbias.pg)
let pcas = v(xcore.xbias.pcas)
let vbn = v(xcore.vbn)
let vcas = v(xcore.vcas)
set gates = ( )
foreach cell t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3
  let gate_p_$cell = v(xcore.gp_$cell)
  let gate_n_$cell = v(xcore.gn_$cell)
  set gates = ( $gates gate_p_$cell gate_n_$cell )
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat ip in clk iref ng pg pcas vbn vcas $gates
.endc
.end
