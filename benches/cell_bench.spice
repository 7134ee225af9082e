* supplies, reference, bias and array for the benches of single cells
* The including deck defines the pd source pdsrc.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference, as in the whole-DAC benches
.include $ROOT/benches/reference.spice
vsupply_ref vddref 0 {vdd}
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 0.2p
rpd pdsrc pd 50

* bias and array
xbias iref vbn vcas pd vdda vddd 0 miyodac_bias
xarray vbn vcas tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tb0 tb1 tb2 tb3 0 miyodac_array
