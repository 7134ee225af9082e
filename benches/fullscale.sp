* miyodac full scale: codes 255 and 0 clocked in after reset and warm-up
.model code_sequence d_source(input_file="$ROOT/tests/cases/fullscale.vec")
.model miyodac_decoder_vvp d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/miyodac_decoder.vvp"]
.param cref=0.2p
.include $ROOT/benches/decoder_cosim.spice
.include $ROOT/ip/miyodac_core.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/whole_dac.spice
vpd pdsrc 0 0

* replicas of unit source, cascode and switch of cell t0, for their Vdsat
* The array and the switch may be extracted netlists, whose devices cannot be probed by
* name, so copies of their terminal voltages bias kit devices of their size.
erep_gate rep_gate 0 xcore.vbn 0 1
erep_cgate rep_cgate 0 xcore.vcas 0 1
erep_unit rep_unit 0 xcore.xarray.sm0_0 0 1
erep_tail rep_tail 0 xcore.tm0 0 1
xrep_unit rep_unit rep_gate 0 0 sg13_lv_nmos w=1.2u l=3.4u
xrep_cascode rep_tail rep_cgate rep_unit 0 sg13_lv_nmos w=1.2u l=0.5u
erep_sgate rep_sgate 0 xcore.gp_t0 0 1
erep_out rep_out 0 outp 0 1
xrep_switch rep_out rep_sgate rep_tail 0 sg13_lv_nmos w=32u l=0.13u ng=16

* replicas of the bias block's PMOS diode, first output and its cascode, for their Vdsat,
* biased the same way, because the bias too may be an extracted netlist
erep_pg rep_pg 0 xcore.xbias.pg 0 1
erep_pcas rep_pcas 0 xcore.xbias.pcas 0 1
erep_xp1 rep_xp1 0 xcore.xbias.xp1 0 1
erep_xp3 rep_xp3 0 xcore.xbias.xp3 0 1
erep_vbn rep_vbn 0 xcore.vbn 0 1
xrep_mp1 rep_xp1 rep_pg vdda vdda sg13_lv_pmos w=50.25u l=1.25u ng=5
xrep_mp3 rep_xp3 rep_pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xrep_mp4 rep_vbn rep_pcas rep_xp3 rep_xp3 sg13_lv_pmos w=200u l=0.3u ng=16

.control
set num_threads=1
save i(vprobe_p) i(vprobe_n) v(clk) v(vdda) v(xcore.vbn) v(xcore.vcas) v(xcore.xbias.pg) v(xcore.xbias.pcas)
+ v(xcore.xbias.xp1) v(xcore.xbias.xp3) v(xcore.gp_t0) v(xcore.tm0) v(outp) v(xcore.xarray.sm0_0)
+ @n.xrep_mp1.nsg13_lv_pmos[vdss] @n.xrep_mp3.nsg13_lv_pmos[vdss] @n.xrep_mp4.nsg13_lv_pmos[vdss]
+ @n.xrep_unit.nsg13_lv_nmos[vdss] @n.xrep_cascode.nsg13_lv_nmos[vdss] @n.xrep_switch.nsg13_lv_nmos[vdss]
tran 100p 126n

* code 255 is held from 45 ns to 85 ns and code 0 from 85 ns to 125 ns
meas tran outp_a avg i(vprobe_p) from=82n to=85n
meas tran outn_a avg i(vprobe_n) from=122n to=125n
let outp_ma = outp_a*1e3
let outn_ma = outn_a*1e3
print outp_ma outn_ma

* operating point at code 255
meas tran supply find v(vdda) at=84n
meas tran vbn find v(xcore.vbn) at=84n
meas tran pg find v(xcore.xbias.pg) at=84n
meas tran pcas find v(xcore.xbias.pcas) at=84n
meas tran xp1 find v(xcore.xbias.xp1) at=84n
meas tran xp3 find v(xcore.xbias.xp3) at=84n
meas tran gate find v(xcore.gp_t0) at=84n
meas tran tail find v(xcore.tm0) at=84n
meas tran outp_v find v(outp) at=84n
meas tran unit find v(xcore.xarray.sm0_0) at=84n
meas tran vcas find v(xcore.vcas) at=84n
meas tran mp1_vdsat find @n.xrep_mp1.nsg13_lv_pmos[vdss] at=84n
meas tran mp3_vdsat find @n.xrep_mp3.nsg13_lv_pmos[vdss] at=84n
meas tran mp4_vdsat find @n.xrep_mp4.nsg13_lv_pmos[vdss] at=84n
meas tran unit_vdsat find @n.xrep_unit.nsg13_lv_nmos[vdss] at=84n
meas tran cascode_vdsat find @n.xrep_cascode.nsg13_lv_nmos[vdss] at=84n
meas tran switch_vdsat find @n.xrep_switch.nsg13_lv_nmos[vdss] at=84n
let headroom_v = supply - vbn
let pmos_diode_vds_v = supply - xp1
let pmos_out_vds_v = supply - xp3
let pmos_out_cascode_vds_v = xp3 - vbn
let pmos_diode_margin_v = pmos_diode_vds_v - mp1_vdsat
let pmos_out_margin_v = pmos_out_vds_v - mp3_vdsat
let pmos_out_cascode_margin_v = pmos_out_cascode_vds_v - mp4_vdsat
let switch_vgs_v = gate - tail
let switch_vds_v = outp_v - tail
let cascode_vds_v = tail - unit
print headroom_v pmos_diode_vds_v pmos_out_vds_v pmos_out_cascode_vds_v
print pmos_diode_margin_v pmos_out_margin_v pmos_out_cascode_margin_v
let unit_margin_v = unit - unit_vdsat
let cascode_margin_v = cascode_vds_v - cascode_vdsat
let switch_margin_v = switch_vds_v - switch_vdsat
print switch_vgs_v switch_vds_v cascode_vds_v unit vcas tail
print unit_margin_v cascode_margin_v switch_margin_v
.endc
.end
