* miyodac bias alone: its output into a copy of the array's 51-unit reference diode
* The diode is the array's unit source and cascode, 51 fingers of each, with the cascode
* gate on the block's own vcas, so vbn sits where the array holds it.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0

* reference from vdda, the bench reference of the whole-DAC benches
.include $ROOT/benches/reference.spice
xref iref vdda 0 miyodac_reference

xbias iref vbn vcas pd vdda vddd 0 miyodac_bias

* 51-unit diode through a 0 V probe
vprobe vbn diode 0
xcascode diode vcas unit 0 sg13_lv_nmos w=61.2u l=0.5u ng=51
xsource unit diode 0 0 sg13_lv_nmos w=61.2u l=3.4u ng=51

.control
set num_threads=1
op
let vbn_ua = i(vprobe)*1e6
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print vbn_ua vbn_v vcas_v
.endc
.end
