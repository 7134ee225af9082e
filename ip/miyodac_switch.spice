* miyodac cell switch pairs, one subcircuit and one drawn cell per cell weight
* A binary cell of weight w carries a dummy pair of 16 - w fingers with source, drain and
* body on vss, so that its driver sees the load of a 16-unit cell. A dummy finger is
* narrower than a switch finger, because its channel sees the whole gate swing from vss
* while a switch's source follows its gate. The dummy width is set on the extracted cells,
* where every finger is a device of its own: the kit's model switches one device of ng
* fingers faster than ng single fingers of the same junction areas, so the schematic puts
* the binary cells up to 27 ps later than the extracted cells do at tt.

.subckt miyodac_switch16 tail gp gn outp outn vss
xmp outp gp tail vss sg13_lv_nmos w=32u l=0.13u ng=16 ; 2 um a unit at minimum L keeps the tail near 0.5 V at ss_cold
xmn outn gn tail vss sg13_lv_nmos w=32u l=0.13u ng=16 ; the same as xmp
.ends miyodac_switch16

.subckt miyodac_switch8 tail gp gn outp outn vss
xmp outp gp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 2 um a unit, the 16-unit cell's current density
xmn outn gn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 ; the same as xmp
xdp vss gp vss vss sg13_lv_nmos w=10.4u l=0.13u ng=8 ; 8 fingers of 1.3 um, 16 - 8
xdn vss gn vss vss sg13_lv_nmos w=10.4u l=0.13u ng=8 ; the same as xdp
.ends miyodac_switch8

.subckt miyodac_switch4 tail gp gn outp outn vss
xmp outp gp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 2 um a unit, the 16-unit cell's current density
xmn outn gn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ; the same as xmp
xdp vss gp vss vss sg13_lv_nmos w=15.6u l=0.13u ng=12 ; 12 fingers of 1.3 um, 16 - 4
xdn vss gn vss vss sg13_lv_nmos w=15.6u l=0.13u ng=12 ; the same as xdp
.ends miyodac_switch4

.subckt miyodac_switch2 tail gp gn outp outn vss
xmp outp gp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 2 um a unit, the 16-unit cell's current density
xmn outn gn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; the same as xmp
xdp vss gp vss vss sg13_lv_nmos w=18.2u l=0.13u ng=14 ; 14 fingers of 1.3 um, 16 - 2
xdn vss gn vss vss sg13_lv_nmos w=18.2u l=0.13u ng=14 ; the same as xdp
.ends miyodac_switch2

.subckt miyodac_switch1 tail gp gn outp outn vss
xmp outp gp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; 2 um a unit, the 16-unit cell's current density
xmn outn gn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; the same as xmp
xdp vss gp vss vss sg13_lv_nmos w=19.5u l=0.13u ng=15 ; 15 fingers of 1.3 um, 16 - 1
xdn vss gn vss vss sg13_lv_nmos w=19.5u l=0.13u ng=15 ; the same as xdp
.ends miyodac_switch1
