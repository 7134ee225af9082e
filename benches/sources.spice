* bench sources for the whole DAC: supplies and reference, then the stimulus
* The including deck defines the model code_sequence, the parameter cref and the pd source pdsrc.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference, a cascoded output stage on a supply of its own, so its current stays out of vdda
.include $ROOT/benches/reference.spice
vsupply_ref vddref 0 {vdd}
xref refout vddref 0 miyodac_reference
vprobe_ref refout iref 0
cref iref 0 {cref}

.include $ROOT/benches/stimulus.spice
