* miyodac array alone: full scale from its own 51-unit diode
* The vcas stack repeats the bias block's own (40 uA into xmvt over xmvb), so vcas
* follows the corners as it does in the macro.

vdda vdda 0 {vdd}

* 200 uA into the diode, with the 10 Mohm output resistance of the bias leg
iref vdda vbn 200u
rref vdda vbn 10meg

* vcas stack at 40 uA
icas vdda vcas 40u
xmvt vcas vcas yv 0 sg13_lv_nmos w=12u l=0.5u ng=10
xmvb yv vcas 0 0 sg13_lv_nmos w=1u l=0.6u

* outputs held at a tail voltage through 0 V probes
vtail tail 0 0.5
vp0 tail tm0 0
vp1 tail tm1 0
vp2 tail tm2 0
vp3 tail tm3 0
vp4 tail tm4 0
vp5 tail tm5 0
vp6 tail tm6 0
vp7 tail tm7 0
vp8 tail tm8 0
vp9 tail tm9 0
vp10 tail tm10 0
vp11 tail tm11 0
vp12 tail tm12 0
vp13 tail tm13 0
vp14 tail tm14 0
vpb0 tail tb0 0
vpb1 tail tb1 0
vpb2 tail tb2 0
vpb3 tail tb3 0

xarray vbn vcas tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 tm8 tm9 tm10 tm11 tm12 tm13 tm14 tb0 tb1 tb2 tb3 0 miyodac_array

.control
set num_threads=1
op
let thermometer = i(vp0) + i(vp1) + i(vp2) + i(vp3) + i(vp4) + i(vp5) + i(vp6) + i(vp7)
+ + i(vp8) + i(vp9) + i(vp10) + i(vp11) + i(vp12) + i(vp13) + i(vp14)
let binary = i(vpb0) + i(vpb1) + i(vpb2) + i(vpb3)
let full_scale_ma = (thermometer + binary)*1e3
let lsb_ua = i(vpb0)*1e6
let msb_cell_ua = i(vp7)*1e6
let vbn_v = v(vbn)
let vcas_v = v(vcas)
print full_scale_ma lsb_ua msb_cell_ua vbn_v vcas_v

* each cell against its weight in units of full scale over 255
let unit = (thermometer + binary) / 255
let cell_error_lsb = 0
foreach probe vp0 vp1 vp2 vp3 vp4 vp5 vp6 vp7 vp8 vp9 vp10 vp11 vp12 vp13 vp14
  let error = abs(i($probe) / unit - 16)
  if error gt cell_error_lsb
    let cell_error_lsb = error
  end
end
let weight = 1
foreach probe vpb0 vpb1 vpb2 vpb3
  let error = abs(i($probe) / unit - weight)
  if error gt cell_error_lsb
    let cell_error_lsb = error
  end
  let weight = 2 * weight
end
print cell_error_lsb
.endc
.end
