* miyodac bias
.subckt miyodac_bias iref vbn vcas pd vdda vss

* power-down inverter
xipdp pdb pd vdda vdda sg13_lv_pmos w=0.5u l=0.2u ; static, long for leakage
xipdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.2u ; static, long for leakage

* input cascode diode, 10 uA
* The mirror gates stay on iref in power-down, and the output legs are opened
* instead. The pin and ng then keep their level, so nothing recharges at 10 uA on wake.
xmi1 ni iref vss vss sg13_lv_nmos w=1u l=2u ; long for ratio accuracy
xmi2 iref iref ni vss sg13_lv_nmos w=8u l=2u ; 8x wider, keeps xmi1 saturated near 0.25 V

* NMOS 1:4 into the PMOS diode, 40 uA
xmn1a nn1a iref vss vss sg13_lv_nmos w=1u l=2u ; copy of xmi1
xmn1b nn1b iref vss vss sg13_lv_nmos w=1u l=2u ; copy of xmi1
xmn1c nn1c iref vss vss sg13_lv_nmos w=1u l=2u ; copy of xmi1
xmn1d nn1d iref vss vss sg13_lv_nmos w=1u l=2u ; copy of xmi1
xmn2a nd1 iref nn1a vss sg13_lv_nmos w=8u l=2u ; copy of xmi2, high output resistance
xmn2b nd1 iref nn1b vss sg13_lv_nmos w=8u l=2u ; copy of xmi2
xmn2c nd1 iref nn1c vss sg13_lv_nmos w=8u l=2u ; copy of xmi2
xmn2d nd1 iref nn1d vss sg13_lv_nmos w=8u l=2u ; copy of xmi2
xsn1 pg pdb nd1 vss sg13_lv_nmos w=4u l=0.13u ; leg switch, 10 mV at 40 uA

* NMOS 1:1 for the PMOS cascode bias, 10 uA
xmn3 nn3 iref vss vss sg13_lv_nmos w=1u l=2u ; copy of xmi1
xmn4 nd3 iref nn3 vss sg13_lv_nmos w=8u l=2u ; copy of xmi2
xsn3 pcas pdb nd3 vss sg13_lv_nmos w=1u l=0.13u ; leg switch

* PMOS cascode bias, 10 uA
xmpc pcas pcas vdda vdda sg13_lv_pmos w=1.5u l=1u ; keeps xmp1 and xmp3 about 0.1 V over Vdsat

* PMOS diode, 40 uA, wide-swing cascode
xmp1 xp1 pg vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4 ; W/L 80 at 40 uA, low Vdsat
xmp2 pg pcas xp1 vdda sg13_lv_pmos w=40u l=0.2u ng=4 ; short cascode, low Vdsat

* PMOS 1:5 into vbn, 200 uA
xmp3 xp3 pg vdda vdda sg13_lv_pmos w=200u l=0.5u ng=20 ; five copies of xmp1
xmp4 vbn pcas xp3 vdda sg13_lv_pmos w=200u l=0.2u ng=20 ; five copies of xmp2

* PMOS 1:1 into the vcas stack, 40 uA
* 40 uA, not 10 uA, because the 306 cascode gates and their wiring hold about 2.3 pF.
xmp5 xp5 pg vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4 ; copy of xmp1
xmp6 vcas pcas xp5 vdda sg13_lv_pmos w=40u l=0.2u ng=4 ; copy of xmp2

* vcas stack, about 0.25 V across each unit source at tt and 0.2 V at ss_cold
xmvt vcas vcas yv vss sg13_lv_nmos w=12u l=0.5u ng=4 ; unit cascode density
xmvb yv vcas vss vss sg13_lv_nmos w=4u l=3u ; triode, its Vds sets the unit Vds

* park in power-down
xpgp pg pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ; PMOS mirror off
xpcp pcas pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ; PMOS cascodes off
xvbp vbn pd vss vss sg13_lv_nmos w=2u l=0.13u ; array sources off
xvcp vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ; array cascodes off
.ends miyodac_bias
