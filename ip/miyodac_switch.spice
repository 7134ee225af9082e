* miyodac cell switch pair
.subckt miyodac_switch tail gp gn outp outn vss weight=16
* 2 um of width per unit at minimum L keeps the tail near 0.5 V at ss_cold, so the unit source and cascode stay saturated
xmp outp gp tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}
xmn outn gn tail vss sg13_lv_nmos w={2u*weight} l=0.13u ng={weight}
.ends miyodac_switch
