* miyodac cell switch pair
.subckt miyodac_switch tail gp gn outp outn vss weight=16
* 0.5 um of width per unit at minimum L: the 16-unit pair keeps about 0.1 V of Vov at 63 uA
xmp outp gp tail vss sg13_lv_nmos w={0.5u*weight} l=0.13u ng={weight}
xmn outn gn tail vss sg13_lv_nmos w={0.5u*weight} l=0.13u ng={weight}
.ends miyodac_switch
