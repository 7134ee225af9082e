.subckt miyodac_driver a b
r1 a b 1k
.ends
