* bench reference: 10 uA from a cascoded PMOS mirror on its own supply
.subckt miyodac_reference out vdd vss
xstage out vdd vss vdd miyodac_reference_enabled
.ends miyodac_reference

* The same stage with an output enable, for a reference that sleeps with the macro.
* While enable is low, the output cascode gate pco sits above vdd and the stage delivers
* nothing, and the mirror inside keeps running so that it delivers 10 uA from the
* moment enable rises.
.subckt miyodac_reference_enabled out vdd vss enable

* ideal 10 uA into the diode
iin pgr vss 10u

* cascode gate below the diode gate, so the mirror devices keep about 0.15 V of Vds
vshift pgr pcs 0.2
eenable pco pcs vdd enable 1

* mirror and cascodes
* Mismatch is switched off (mm_ok=0), so the mismatch samples see the macro alone. Devices
* large enough to make it negligible (10,000 um2 at L = 25 um) store about 1.5 pC of channel
* charge, which they push into the pin for some 100 ns after every power-down, so the
* devices are kept short.
xmr1 xr1 pgr vdd vdd sg13_lv_pmos w=50u l=1u ng=2 mm_ok=0
xmr3 xr3 pgr vdd vdd sg13_lv_pmos w=50u l=1u ng=2 mm_ok=0
xmr2 pgr pcs xr1 vdd sg13_lv_pmos w=20u l=0.3u ng=2 mm_ok=0
xmr4 out pco xr3 vdd sg13_lv_pmos w=20u l=0.3u ng=2 mm_ok=0
.ends miyodac_reference_enabled
