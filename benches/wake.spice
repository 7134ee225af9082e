* miyodac wake from a long sleep at code 255, shared by the four wake decks
* The including deck defines the decoder model miyodac_decoder_vvp and the parameters
* release (the fall of pd) and drained (1 for a reference that starts with the release).
.param stop={release+291n}
.csparam stop={stop}
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/whole_dac.spice
.include $ROOT/benches/reference.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference with 0.3 pF on the pin, the most that the datasheet allows
* A drained reference is asleep until the release, and its pin starts at vss.
vsupply_ref vddref 0 {vdd}
venable_ref enable_ref 0 pwl(0 {drained ? 0 : vdd} {release} {drained ? 0 : vdd} {release+1n} {vdd})
xref refout vddref 0 enable_ref miyodac_reference_enabled
vprobe_ref refout iref 0
cref iref 0 0.3p

* clock, 100 MHz, rising edges at 5 ns + k * 10 ns
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* reset released and code 255 held through the sleep, 50 ohm each
rrst vddd rst_n 50
rcode0 vddd code0 50
rcode1 vddd code1 50
rcode2 vddd code2 50
rcode3 vddd code3 50
rcode4 vddd code4 50
rcode5 vddd code5 50
rcode6 vddd code6 50
rcode7 vddd code7 50

* power-down from the start, released at {release} with a 100 ps edge
vpd pdsrc 0 pwl(0 {vddd} {release} {vddd} {release+100p} 0)
rpd pdsrc pd 50

* state of a long sleep
* The transient starts from the operating point in power-down, where every node
* that only its own capacitance holds has settled at its leakage level. The cell
* latches are set to code 255, which they held when the sleep began.
.ic v(iref)={drained ? 0 : vdd}
.ic v(xcore.xdrv_t0.pi)={vddd} v(xcore.xdrv_t0.ni)=0 v(xcore.xdrv_t1.pi)={vddd} v(xcore.xdrv_t1.ni)=0
.ic v(xcore.xdrv_t2.pi)={vddd} v(xcore.xdrv_t2.ni)=0 v(xcore.xdrv_t3.pi)={vddd} v(xcore.xdrv_t3.ni)=0
.ic v(xcore.xdrv_t4.pi)={vddd} v(xcore.xdrv_t4.ni)=0 v(xcore.xdrv_t5.pi)={vddd} v(xcore.xdrv_t5.ni)=0
.ic v(xcore.xdrv_t6.pi)={vddd} v(xcore.xdrv_t6.ni)=0 v(xcore.xdrv_t7.pi)={vddd} v(xcore.xdrv_t7.ni)=0
.ic v(xcore.xdrv_t8.pi)={vddd} v(xcore.xdrv_t8.ni)=0 v(xcore.xdrv_t9.pi)={vddd} v(xcore.xdrv_t9.ni)=0
.ic v(xcore.xdrv_t10.pi)={vddd} v(xcore.xdrv_t10.ni)=0 v(xcore.xdrv_t11.pi)={vddd} v(xcore.xdrv_t11.ni)=0
.ic v(xcore.xdrv_t12.pi)={vddd} v(xcore.xdrv_t12.ni)=0 v(xcore.xdrv_t13.pi)={vddd} v(xcore.xdrv_t13.ni)=0
.ic v(xcore.xdrv_t14.pi)={vddd} v(xcore.xdrv_t14.ni)=0
.ic v(xcore.xdrv_b0.pi)={vddd} v(xcore.xdrv_b0.ni)=0 v(xcore.xdrv_b1.pi)={vddd} v(xcore.xdrv_b1.ni)=0
.ic v(xcore.xdrv_b2.pi)={vddd} v(xcore.xdrv_b2.ni)=0 v(xcore.xdrv_b3.pi)={vddd} v(xcore.xdrv_b3.ni)=0

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(clk) v(pd) v(vdda) v(vddd) v(iref)
+ v(xcore.xbias.ng) v(xcore.xbias.gt) v(xcore.xbias.pg) v(xcore.xbias.pcas) v(xcore.vbn) v(xcore.vcas)
+ v(xcore.xbias.link) v(xcore.xbias.link2) v(xcore.gp_t0) v(xcore.gn_t0) v(xcore.gp_t1) v(xcore.gn_t1) v(xcore.gp_t2) v(xcore.gn_t2)
+ v(xcore.gp_t3) v(xcore.gn_t3) v(xcore.gp_t4) v(xcore.gn_t4) v(xcore.gp_t5) v(xcore.gn_t5)
+ v(xcore.gp_t6) v(xcore.gn_t6) v(xcore.gp_t7) v(xcore.gn_t7) v(xcore.gp_t8) v(xcore.gn_t8)
+ v(xcore.gp_t9) v(xcore.gn_t9) v(xcore.gp_t10) v(xcore.gn_t10) v(xcore.gp_t11) v(xcore.gn_t11)
+ v(xcore.gp_t12) v(xcore.gn_t12) v(xcore.gp_t13) v(xcore.gn_t13) v(xcore.gp_t14) v(xcore.gn_t14)
+ v(xcore.gp_b0) v(xcore.gn_b0) v(xcore.gp_b1) v(xcore.gn_b1) v(xcore.gp_b2) v(xcore.gn_b2)
+ v(xcore.gp_b3) v(xcore.gn_b3)
tran 100p $&stop

* release and the ends of both preset windows from the waveforms, final window 250 to 290 ns after the release
meas tran vddd_v avg v(vddd)
let pd_half = 0.5*vddd_v
meas tran t_release when v(pd)=pd_half fall=1
meas tran vdda_v avg v(vdda)
let link_half = 0.5*vdda_v
meas tran t_preset_end when v(xcore.xbias.link)=link_half fall=1
meas tran t_preset2_end when v(xcore.xbias.link2)=link_half fall=1
let t_final0 = t_release + 250n
let t_final1 = t_release + 290n
echo "t_release = $&t_release" > wake.marks
echo "t_preset_end = $&t_preset_end" >> wake.marks
echo "t_preset2_end = $&t_preset2_end" >> wake.marks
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
let gt_node = v(xcore.xbias.gt)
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
wrdata wake.dat ip in clk iref ng gt_node pg pcas vbn vcas $gates
.endc
