* bench reference: 10 uA from a cascoded PMOS mirror on its own supply
.subckt miyodac_reference out vdd vss

* ideal 10 uA into the diode
iin pgr vss 10u

* cascode gate below the diode gate, so the mirror devices keep about 0.15 V of Vds
vshift pgr pcr 0.2

* mirror, 20,000 um2 a device, so that its own mismatch stays below 0.05%
xmr1 xr1 pgr vdd vdd sg13_lv_pmos w=1000u l=20u ng=20
xmr3 xr3 pgr vdd vdd sg13_lv_pmos w=1000u l=20u ng=20

* cascodes, wide for a low Vdsat at the top of the compliance range
xmr2 pgr pcr xr1 vdd sg13_lv_pmos w=800u l=1u ng=20
xmr4 out pcr xr3 vdd sg13_lv_pmos w=800u l=1u ng=20
.ends miyodac_reference
