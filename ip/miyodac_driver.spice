* miyodac cell driver

* NMOS devices stay at minimum length on purpose. At ff and 85 C the lv NMOS
* off-current grows with length in this kit (1.9 nA/um at 0.13 um, 2.7 nA/um at
* 0.15 um), so only the PMOS devices get a longer channel.

.subckt miyodac_driver d clk pd gp gn vddd vss

* power-down inverter
xpdp pdb pd vddd vddd sg13_lv_pmos w=0.3u l=0.2u ; static, long for leakage
xpdn pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; static, minimum

* clock gate
* xckgh holds the stack node at vss in power-down. Left floating, the running clock
* pumps it below ground and xckgn1 then leaks about 30 nA from vddd at ff_hot.
xckgp1 ckb clk vddd vddd sg13_lv_pmos w=1u l=0.15u ; ckb rise is not critical
xckgp2 ckb pdb vddd vddd sg13_lv_pmos w=0.6u l=0.15u ; holds ckb against clk coupling
xckgn1 ckb pdb ckgs vss sg13_lv_nmos w=2u l=0.13u ; ckb fall starts gp or gn rise
xckgn2 ckgs clk vss vss sg13_lv_nmos w=2u l=0.13u ; same as xckgn1
xckgh ckgs pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; holder, minimum

* clock inverter
xckp ck ckb vddd vddd sg13_lv_pmos w=0.6u l=0.15u ; sets the pull-down lag
xckn ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u ; ck fall is not critical

* master latch
xmtn d ckb ma vss sg13_lv_nmos w=0.3u l=0.13u ; half a period to settle
xmtp d ck ma vddd sg13_lv_pmos w=0.3u l=0.15u ; same as xmtn
xmip mb ma vddd vddd sg13_lv_pmos w=0.6u l=0.15u ; drives 4.7 um of output gates
xmin mb ma vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xmip
xmfp1 mfp ckb vddd vddd sg13_lv_pmos w=0.3u l=0.2u ; feedback, weak
xmfp2 ma mb mfp vddd sg13_lv_pmos w=0.3u l=0.2u ; feedback, weak
xmfn2 ma mb mfn vss sg13_lv_nmos w=0.15u l=0.13u ; feedback, weak
xmfn1 mfn ck vss vss sg13_lv_nmos w=0.15u l=0.13u ; feedback, weak

* clocked output stage
* The pull-ups switch on ckb, one inverter ahead of the pull-downs on ck, and the
* pull-downs are weak. The rising gate therefore leads and the falling one trails,
* which puts the gp and gn crossing near 0.7 of vddd.
xgpp1 gpu mb vddd vddd sg13_lv_pmos w=4u l=0.15u ; fast rise into the switch gate
xgpp2 gp ckb gpu vddd sg13_lv_pmos w=4u l=0.15u ; fast rise into the switch gate
xgpn2 gp ck gps vss sg13_lv_nmos w=0.7u l=0.13u ; slow fall, sets the crossing
xgpn1 gps mb vss vss sg13_lv_nmos w=0.7u l=0.13u ; slow fall, sets the crossing
xgnp1 gnu ma vddd vddd sg13_lv_pmos w=4u l=0.15u ; mirror of xgpp1
xgnp2 gn ckb gnu vddd sg13_lv_pmos w=4u l=0.15u ; mirror of xgpp2
xgnn2 gn ck gns vss sg13_lv_nmos w=0.7u l=0.13u ; mirror of xgpn2
xgnn1 gns ma vss vss sg13_lv_nmos w=0.7u l=0.13u ; mirror of xgpn1

* output keeper
xkpp gp gn vddd vddd sg13_lv_pmos w=0.3u l=0.15u ; holds gp while clk is low
xkpn gp gn vss vss sg13_lv_nmos w=0.15u l=0.13u ; loses to xgpp1 and xgpp2
xknp gn gp vddd vddd sg13_lv_pmos w=0.3u l=0.15u ; holds gn while clk is low
xknn gn gp vss vss sg13_lv_nmos w=0.15u l=0.13u ; loses to xgnp1 and xgnp2

* estimated wiring
cwgp gp vss 10f
cwgn gn vss 10f

.ends
