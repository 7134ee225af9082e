* miyodac cell switch pair
.subckt miyodac_switch tail gp gn outp outn vss weight=16
* 2 um of width per unit at minimum L keeps the tail near 0.5 V at ss_cold, so the unit source and cascode stay saturated
xmp outp gp tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}
xmn outn gn tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}
.ends miyodac_switch

* binary cell switch pair, with a dummy pair of 16 - weight fingers so that its driver sees the load of a 16-unit cell
.subckt miyodac_switch_binary tail gp gn outp outn vss weight=8
xmp outp gp tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}
xmn outn gn tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}

* dummy pair
* Its fingers are half as wide as the switch's. The dummy's channel sees the whole gate
* swing from vss, while a switch's source follows its gate, so at full width each dummy
* finger loaded the driver about twice as much as the switch finger it stands in for.
xdp vss gp vss vss sg13_lv_nmos w={1u*(16-weight)} l=0.13u ng={16-weight}
xdn vss gn vss vss sg13_lv_nmos w={1u*(16-weight)} l=0.13u ng={16-weight}
.ends miyodac_switch_binary
