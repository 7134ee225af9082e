* miyodac bias
.subckt miyodac_bias iref vbn vcas pd vdda vss

* power-down inverter
xipdp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.2u ; long for leakage
xipdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.2u ; long for leakage

* reference switch, opens the iref path in power-down
* A transmission gate, because the pin sits too close to vdda at ss_cold for an NMOS alone.
xsrn iref pdb gt vss sg13_lv_nmos w=2u l=0.13u
xsrp iref pd gt vdda sg13_lv_pmos w=4u l=0.13u

* input, 10 uA
* The drop across xrin lifts the cascode gates gt above the mirror gate ng, so both
* sides see the same Vds. The cascodes are wide (W/L 40) for a low Vdsat, which lets the
* bottom devices keep 40 to 60 mV over their Vdsat. At the edge of saturation their gds/Id
* of 0.3 to 0.5 /V turned the cascode mismatch and the output's extra 15 mV of Vds at
* ff_hot into ratio error.
xrin gt ng vss rppd w=0.5u l=20u ; about 10 kohm
xmi1 ni ng vss vss sg13_lv_nmos w=3u l=6u ; 18 um2, a compromise of the 1:4 sigma and the wake time
xmi2 ng gt ni vss sg13_lv_nmos w=16u l=0.4u

* NMOS 1:4 into the PMOS diode, 40 uA
* Same L as the input and four times its width. Equal-area devices with the ratio in L
* moved by 5 to 14 percent over the corners in this kit.
xmn1 nn ng vss vss sg13_lv_nmos w=12u l=6u ng=4 ; 4 x xmi1
xmn2 pcas gt nn vss sg13_lv_nmos w=64u l=0.4u ng=4 ; 4 x xmi2

* PMOS diode, 40 uA, wide-swing cascode biased by the drop across xrp
* pcas comes from the same 40 uA as pg, so it follows pg without lag.
* The cascodes sit in wells of their own with the body on the source. Without body
* effect their Vsg is about 35 mV lower, which the 1.08 V corners need. At W/L 667 their
* Vsg is low enough for a small xrp drop, which leaves pcas high enough for the NMOS
* output stack at 1.08 V and still gives every mirror device 50 mV over Vdsat at ff.
* xmp1 is 0.35% wider than its copies. That centres full scale, because the array's outputs
* sit above its diode at vbn and mirror 0.3% high at tt and 0.7% high at ff_hot.
xmp1 xp1 pg vdda vdda sg13_lv_pmos w=50.175u l=1.25u ng=5
xmp2 pg pcas xp1 xp1 sg13_lv_pmos w=200u l=0.3u ng=16
xrp pg pcas vss rppd w=0.5u l=4.5u ; about 2.4 kohm

* PMOS 1:5 into vbn, 200 uA
xmp3 xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5 ; the first of five, its name read by the fullscale bench
xmp3b xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xmp3c xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xmp3d xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xmp3e xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xmp4 vbn pcas xp3 xp3 sg13_lv_pmos w=200u l=0.3u ng=16
xmp4b vbn pcas xp3 xp3 sg13_lv_pmos w=200u l=0.3u ng=16
xmp4c vbn pcas xp3 xp3 sg13_lv_pmos w=200u l=0.3u ng=16
xmp4d vbn pcas xp3 xp3 sg13_lv_pmos w=200u l=0.3u ng=16
xmp4e vbn pcas xp3 xp3 sg13_lv_pmos w=200u l=0.3u ng=16

* PMOS copy into the vcas stack, 40 uA
* A full copy of xmp1, because a shorter copy ran 15% low at ff_hot and took 30 mV
* off the unit source margin.
xmp5 xp5 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5
xmp6 vcas pcas xp5 xp5 sg13_lv_pmos w=200u l=0.3u ng=16

* vcas stack
* The top is a unit cascode replica (1.2 um fingers) and the bottom a short triode device.
* Its Vds follows the unit source Vdsat over process and temperature, so every unit
* keeps 40 to 57 mV over Vdsat with the 2 um per unit switch.
xmvt vcas vcas yv vss sg13_lv_nmos w=12u l=0.5u ng=10
xmvb yv vcas vss vss sg13_lv_nmos w=1u l=0.6u

* park in power-down
xgtn gt pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xngn ng pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xpgp pg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xpcp pcas pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xvbn vbn pd vss vss sg13_lv_nmos w=2u l=0.13u
xvcn vcas pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends miyodac_bias
