* miyodac driver: level at which gp and gn cross, into the gate load of a 16-unit switch pair

vddd vddd 0 {vddd}
vpd pdsrc 0 0
rpd pdsrc pd 50

* clock as in the whole-DAC benches, with the core's estimated clock wire
vclk clksrc 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
cwclk clk 0 0.1p

* data, two cycles high and two low, changing 0.2 ns after a falling clk edge as the decoder's register does
vd dsrc 0 pulse(0 {vddd} 10.2n 100p 100p 19.9n 40n)
rd dsrc d 50

xdrv d clk pd gp gn vddd 0 miyodac_driver

* Gate load as kit devices rather than the switch subcircuit: the switch pair of a
* 16-unit cell, drains at the output level, tail fed by 16 units of 3.922 uA.
vhold vo 0 {vdd-0.05}
xmp vo gp tail 0 sg13_lv_nmos w=32u l=0.13u ng=16
xmn vo gn tail 0 sg13_lv_nmos w=32u l=0.13u ng=16
itail tail 0 62.75u

.control
set num_threads=1
save v(gp) v(gn) v(d) v(clk) v(tail) v(vddd)
tran 10p 80n

* d rises for the clk edge at 55 ns and falls for the one at 75 ns
meas tran rise_v find v(gp) when v(gp)=v(gn) td=52n cross=1
meas tran fall_v find v(gp) when v(gp)=v(gn) td=72n cross=1
meas tran supply find v(vddd) at=50n
let crossing_rise = rise_v / supply
let crossing_fall = fall_v / supply
print crossing_rise crossing_fall
let crossing_level = crossing_rise
if crossing_fall lt crossing_rise
  let crossing_level = crossing_fall
end
print crossing_level

* clock to crossing on each edge, the later one held, and the lowest tail level for the record
let half = supply / 2
meas tran clock_rise_t when v(clk)=$&half rise=6
meas tran clock_fall_t when v(clk)=$&half rise=8
meas tran rise_t when v(gp)=v(gn) td=52n cross=1
meas tran fall_t when v(gp)=v(gn) td=72n cross=1
let delay_rise_ps = (rise_t - clock_rise_t) * 1e12
let delay_fall_ps = (fall_t - clock_fall_t) * 1e12
print delay_rise_ps delay_fall_ps
let delay_ps = delay_rise_ps
if delay_fall_ps gt delay_rise_ps
  let delay_ps = delay_fall_ps
end
print delay_ps
meas tran tail_min min v(tail) from=52n to=80n
meas tran tail_settled find v(tail) at=70n
.endc
.end
