* miyodac output termination
.subckt miyodac_term top bottom vss
* 100 ohm at tt and 27 C: 7 ohm/sq over 13.5 squares plus two 1.1 ohm heads
* 4 um wide for 0.25 mA/um at full scale
xr top bottom vss rsil w=4u l=56.15u
.ends miyodac_term
