* miyodac pd level shifter: vddd ramped from 0 to 1.08 V with vdda at 1.32 V, ff and 85 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.option reltol=1e-4 method=gear
.param vdd=1.32
.include $ROOT/ip/miyodac_bias.spice
.include $ROOT/ip/miyodac_array.spice
.include $ROOT/benches/reference.spice

* supplies: vdda up from the start, vddd ramped at 1 V/us from 100 ns
vdda vdda 0 {vdd}
vddd vddd 0 pwl(0 0 100n 0 1.18u 1.08)

* pd asks for operation throughout, so only the shifter keeps the bias down
vpd pdsrc 0 0
rpd pdsrc pd 50

* reference running, 0.3 pF on the pin
vsupply_ref vddref 0 {vdd}
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 0.3p

* bias into the array, outputs held near vdda
xbias iref vbn vcas pd vdda vddd 0 miyodac_bias
xarray vbn vcas tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail tail 0 miyodac_array
vtail vdda tail 0.7

.control
set num_threads=1
save v(vddd) v(xbias.pda) i(vdda) i(vtail) i(vprobe_ref) v(vbn)
tran 1n 1.4u

* vddd at which the bias leaves power-down, and the currents while vddd is still off
* The array leaks into its held outputs, which the macro's power-down figure also holds.
meas tran t_up when v(xbias.pda)=0.66 fall=1
meas tran vddd_threshold_v find v(vddd) at=t_up
meas tran idda_a avg i(vdda) from=20n to=90n
meas tran itail_a avg i(vtail) from=20n to=90n
meas tran iref_a avg i(vprobe_ref) from=20n to=90n
meas tran vbn_v avg v(vbn) from=1.3u to=1.4u
let idda_vddd_off_na = -idda_a*1e9
let array_leakage_na = itail_a*1e9
let bias_vddd_off_na = idda_vddd_off_na - array_leakage_na
let iref_vddd_off_na = iref_a*1e9
print vddd_threshold_v idda_vddd_off_na array_leakage_na bias_vddd_off_na iref_vddd_off_na vbn_v
.endc
.end
