* miyodac termination: resistance at 1 mA, top at the supply as in the macro

vtop top 0 {vdd}
iforce bottom 0 1m
xterm top bottom 0 miyodac_term

.control
set num_threads=1
op
let resistance_ohm = (v(top) - v(bottom)) / 1m
print resistance_ohm
.endc
.end
