* miyodac bias
.subckt miyodac_bias iref vbn vcas pd vdda vss

* power-down inverter
xipdp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.2u
xipdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.2u

* input cascode diode, 10 uA, gates stay on iref in power-down
xmi1 ni iref vss vss sg13_lv_nmos w=1u l=2u
xmi2 iref iref ni vss sg13_lv_nmos w=8u l=2u

* mirror gate switch and park
xtgn iref pdb ng vss sg13_lv_nmos w=1u l=0.13u
xtgp iref pd ng vdda sg13_lv_pmos w=2u l=0.13u
xngp ng pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS 1:4 into the PMOS diode
xmn1a nn1a ng vss vss sg13_lv_nmos w=1u l=2u
xmn1b nn1b ng vss vss sg13_lv_nmos w=1u l=2u
xmn1c nn1c ng vss vss sg13_lv_nmos w=1u l=2u
xmn1d nn1d ng vss vss sg13_lv_nmos w=1u l=2u
xmn2a pg ng nn1a vss sg13_lv_nmos w=8u l=2u
xmn2b pg ng nn1b vss sg13_lv_nmos w=8u l=2u
xmn2c pg ng nn1c vss sg13_lv_nmos w=8u l=2u
xmn2d pg ng nn1d vss sg13_lv_nmos w=8u l=2u

* NMOS 1:1 for the PMOS cascode bias
xmn3 nn3 ng vss vss sg13_lv_nmos w=1u l=2u
xmn4 pcas ng nn3 vss sg13_lv_nmos w=8u l=2u

* PMOS cascode bias, 10 uA
xmpc pcas pcas vdda vdda sg13_lv_pmos w=1.5u l=1u

* PMOS diode, 40 uA, wide-swing cascode
xmp1 xp1 pg vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4
xmp2 pg pcas xp1 vdda sg13_lv_pmos w=40u l=0.2u ng=4

* PMOS 1:5 into vbn, 200 uA
xmp3 xp3 pg vdda vdda sg13_lv_pmos w=200u l=0.5u ng=20
xmp4 vbn pcas xp3 vdda sg13_lv_pmos w=200u l=0.2u ng=20

* PMOS 1:4 into the vcas stack, 10 uA
xmp5 xp5 pg vdda vdda sg13_lv_pmos w=10u l=0.5u
xmp6 vcas pcas xp5 vdda sg13_lv_pmos w=10u l=0.2u

* vcas stack
xmvt vcas vcas yv vss sg13_lv_nmos w=3u l=0.5u
xmvb yv vcas vss vss sg13_lv_nmos w=1u l=3u

* park in power-down
xpgp pg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u
xpcp pcas pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xvbp vbn pd vss vss sg13_lv_nmos w=2u l=0.13u
xvcp vcas pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends miyodac_bias
