* miyodac cell currents: bias, array and switch pairs at DC, every cell on its own probe

* supplies and reference
.include $ROOT/benches/reference.spice
.param cref=0.2p
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsupply_ref vddref 0 {vdd}
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 {cref}
vpd pd 0 0

* terminations through probes
* The outp probe lowers its pin by 0.1 V in the last point, for the output conductance.
vprobe_p vdda tp 0
vprobe_n vdda tn 0
xtermp tp outp 0 miyodac_term
xtermn tn outn 0 miyodac_term

* bias and array
xbias iref vbn vcas pd vdda vddd 0 miyodac_bias
xarray vbn vcas tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tb0 tb1 tb2 tb3 0 miyodac_array

* every switch pair steered to the same side, at driver levels
vgp gp 0 {vddd}
vgn gn 0 0

* switch pairs, each drain pair on its own probe
xsw_t0 tm0 gp gn cp_t0 cn_t0 0 miyodac_switch16
xsw_t1 tm1 gp gn cp_t1 cn_t1 0 miyodac_switch16
xsw_t2 tm2 gp gn cp_t2 cn_t2 0 miyodac_switch16
xsw_t3 tm3 gp gn cp_t3 cn_t3 0 miyodac_switch16
xsw_t4 tm4 gp gn cp_t4 cn_t4 0 miyodac_switch16
xsw_t5 tm5 gp gn cp_t5 cn_t5 0 miyodac_switch16
xsw_t6 tm6 gp gn cp_t6 cn_t6 0 miyodac_switch16
xsw_t7 tm7 gp gn cp_t7 cn_t7 0 miyodac_switch16
xsw_t8 tm8 gp gn cp_t8 cn_t8 0 miyodac_switch16
xsw_t9 tm9 gp gn cp_t9 cn_t9 0 miyodac_switch16
xsw_t10 tm10 gp gn cp_t10 cn_t10 0 miyodac_switch16
xsw_t11 tm11 gp gn cp_t11 cn_t11 0 miyodac_switch16
xsw_t12 tm12 gp gn cp_t12 cn_t12 0 miyodac_switch16
xsw_t13 tm13 gp gn cp_t13 cn_t13 0 miyodac_switch16
xsw_t14 tm14 gp gn cp_t14 cn_t14 0 miyodac_switch16
xsw_b0 tb0 gp gn cp_b0 cn_b0 0 miyodac_switch1
xsw_b1 tb1 gp gn cp_b1 cn_b1 0 miyodac_switch2
xsw_b2 tb2 gp gn cp_b2 cn_b2 0 miyodac_switch4
xsw_b3 tb3 gp gn cp_b3 cn_b3 0 miyodac_switch8
vcp_t0 outp cp_t0 0
vcn_t0 outn cn_t0 0
vcp_t1 outp cp_t1 0
vcn_t1 outn cn_t1 0
vcp_t2 outp cp_t2 0
vcn_t2 outn cn_t2 0
vcp_t3 outp cp_t3 0
vcn_t3 outn cn_t3 0
vcp_t4 outp cp_t4 0
vcn_t4 outn cn_t4 0
vcp_t5 outp cp_t5 0
vcn_t5 outn cn_t5 0
vcp_t6 outp cp_t6 0
vcn_t6 outn cn_t6 0
vcp_t7 outp cp_t7 0
vcn_t7 outn cn_t7 0
vcp_t8 outp cp_t8 0
vcn_t8 outn cn_t8 0
vcp_t9 outp cp_t9 0
vcn_t9 outn cn_t9 0
vcp_t10 outp cp_t10 0
vcn_t10 outn cn_t10 0
vcp_t11 outp cp_t11 0
vcn_t11 outn cn_t11 0
vcp_t12 outp cp_t12 0
vcn_t12 outn cn_t12 0
vcp_t13 outp cp_t13 0
vcn_t13 outn cn_t13 0
vcp_t14 outp cp_t14 0
vcn_t14 outn cn_t14 0
vcp_b0 outp cp_b0 0
vcn_b0 outn cn_b0 0
vcp_b1 outp cp_b1 0
vcn_b1 outn cn_b1 0
vcp_b2 outp cp_b2 0
vcn_b2 outn cn_b2 0
vcp_b3 outp cp_b3 0
vcn_b3 outn cn_b3 0

.control
set num_threads=1
option numdgt=12
* Source stepping in place of gmin stepping, which ran for over 30 minutes without
* converging on the first operating point of one mismatch sample.
option gminsteps=0
set cells = ( t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 )

* all cells on outp
op
let gate_high = v(gp)
set gate_level = "$&gate_high"
echo "vdda $&v(vdda)" > cells.dat
echo "vout_p $&v(outp)" >> cells.dat
foreach cell $cells
  let current = i(vcp_$cell)
  echo "on_p $cell $&current" >> cells.dat
end

* all cells on outn
alter vgp dc=0
alter vgn dc=$gate_level
op
echo "vout_n $&v(outn)" >> cells.dat
foreach cell $cells
  let current = i(vcn_$cell)
  echo "on_n $cell $&current" >> cells.dat
end

* all cells on outp, with outp 0.1 V lower
alter vgp dc=$gate_level
alter vgn dc=0
alter vprobe_p dc=0.1
op
echo "vout_low $&v(outp)" >> cells.dat
foreach cell $cells
  let current = i(vcp_$cell)
  echo "low_p $cell $&current" >> cells.dat
end
.endc
.end
