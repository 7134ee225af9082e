* miyodac switch pairs alone: tail margin of each cell weight at its full current
* Each tail sinks its cell's current with the outp side on, and a replica of the array's
* unit (source under cascode, biased as in the macro) holds its drain at a copy of that
* tail. What the unit needs below the tail is its cascode's source voltage plus the
* cascode's Vdsat, so the margin is the replica cascode's Vds less its Vdsat.
.param unit={1m/255}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* lowest output level: 1 mA in 135 ohm, the termination at its high resistor corner and 85 C
vout out 0 {vdd-0.135}

* vbn from one unit of the array's reference diode at the unit current
iunit vdda vbn {unit}
xsd sd vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xcd vbn vcas sd 0 sg13_lv_nmos w=1.2u l=0.5u

* vcas stack at 40 uA, as the bias block's
icas vdda vcas 40u
xmvt vcas vcas yv 0 sg13_lv_nmos w=12u l=0.5u ng=10
xmvb yv vcas 0 0 sg13_lv_nmos w=1u l=0.6u

* cells at their full current, gp at vddd and gn at vss
xsw16 tail16 vddd 0 out out 0 miyodac_switch16
xsw8 tail8 vddd 0 out out 0 miyodac_switch8
xsw4 tail4 vddd 0 out out 0 miyodac_switch4
xsw2 tail2 vddd 0 out out 0 miyodac_switch2
xsw1 tail1 vddd 0 out out 0 miyodac_switch1
itail16 tail16 0 {16*unit}
itail8 tail8 0 {8*unit}
itail4 tail4 0 {4*unit}
itail2 tail2 0 {2*unit}
itail1 tail1 0 {unit}

* replica units, drains on copies of the tails
etail16 copy16 0 tail16 0 1
etail8 copy8 0 tail8 0 1
etail4 copy4 0 tail4 0 1
etail2 copy2 0 tail2 0 1
etail1 copy1 0 tail1 0 1
xsu16 su16 vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xsu8 su8 vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xsu4 su4 vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xsu2 su2 vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xsu1 su1 vbn 0 0 sg13_lv_nmos w=1.2u l=3.4u
xcu16 copy16 vcas su16 0 sg13_lv_nmos w=1.2u l=0.5u
xcu8 copy8 vcas su8 0 sg13_lv_nmos w=1.2u l=0.5u
xcu4 copy4 vcas su4 0 sg13_lv_nmos w=1.2u l=0.5u
xcu2 copy2 vcas su2 0 sg13_lv_nmos w=1.2u l=0.5u
xcu1 copy1 vcas su1 0 sg13_lv_nmos w=1.2u l=0.5u

.control
set num_threads=1
op
let vdsat16 = @n.xcu16.nsg13_lv_nmos[vdss]
let vdsat8 = @n.xcu8.nsg13_lv_nmos[vdss]
let vdsat4 = @n.xcu4.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xcu2.nsg13_lv_nmos[vdss]
let vdsat1 = @n.xcu1.nsg13_lv_nmos[vdss]
let tail_margin_v = 1
foreach weight 16 8 4 2 1
  let tail = v(tail$weight)
  let need = v(su$weight) + vdsat$weight
  let margin = tail - need
  let tail_{$weight}_v = tail
  let need_{$weight}_v = need
  let tail_margin_{$weight}_v = margin
  print tail_{$weight}_v need_{$weight}_v tail_margin_{$weight}_v
  if margin lt tail_margin_v
    let tail_margin_v = margin
  end
end
print tail_margin_v
.endc
.end
