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
xckgn2 ckgs clk vss vss sg13_lv_nmos w=3u l=0.13u ; ckb fall, no leak: xckgh holds its drain at vss in power-down
xckgh ckgs pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; holder, minimum

* clock inverter
xckp ck ckb vddd vddd sg13_lv_pmos w=1.2u l=0.15u ; ck rise into 8 fF of track, leaks 1.4 nA more than 0.6u at ff_hot
xckn ck ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ; ck fall closes the slave early, shorter launch overlap

* master latch
xmtn d ckb ma vss sg13_lv_nmos w=0.3u l=0.13u ; half a period to settle
xmtp d ck ma vddd sg13_lv_pmos w=0.3u l=0.15u ; same as xmtn
xmip mb ma vddd vddd sg13_lv_pmos w=0.6u l=0.15u ; drives the inner stage
xmin mb ma vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xmip
xmfp1 mfp ckb vddd vddd sg13_lv_pmos w=0.3u l=0.2u ; feedback, weak
xmfp2 ma mb mfp vddd sg13_lv_pmos w=0.3u l=0.2u ; feedback, weak
xmfn2 ma mb mfn vss sg13_lv_nmos w=0.15u l=0.13u ; feedback, weak
xmfn1 mfn ck vss vss sg13_lv_nmos w=0.15u l=0.13u ; feedback, weak

* clocked inner stage
* The inner stage falls fast and rises slowly, and the output inverters rise fast
* and fall slowly, so gp and gn cross above 0.85 of vddd at every corner. Both
* switches stay on through a change and the tail node hardly moves.
xpip piu mb vddd vddd sg13_lv_pmos w=0.5u l=0.15u ; slow rise
xpip2 pi ckb piu vddd sg13_lv_pmos w=0.5u l=0.15u ; slow rise
xpin2 pi ck pis vss sg13_lv_nmos w=1u l=0.13u ; fast fall
xpin pis mb vss vss sg13_lv_nmos w=1u l=0.13u ; fast fall
xnip niu ma vddd vddd sg13_lv_pmos w=0.5u l=0.15u ; mirror of xpip
xnip2 ni ckb niu vddd sg13_lv_pmos w=0.5u l=0.15u ; mirror of xpip2
xnin2 ni ck nis vss sg13_lv_nmos w=1u l=0.13u ; mirror of xpin2
xnin nis ma vss vss sg13_lv_nmos w=1u l=0.13u ; mirror of xpin

* inner keeper
xkpp pi ni vddd vddd sg13_lv_pmos w=0.3u l=0.15u ; holds pi while clk is low
xkpn pi ni vss vss sg13_lv_nmos w=0.15u l=0.13u ; loses to the clocked stage
xknp ni pi vddd vddd sg13_lv_pmos w=0.3u l=0.15u ; holds ni while clk is low
xknn ni pi vss vss sg13_lv_nmos w=0.15u l=0.13u ; loses to the clocked stage

* output inverters, static so no clock edge reaches the switch gates
xgpp gp ni vddd vddd sg13_lv_pmos w=3u l=0.15u ; fast rise into the switch gate
xgpn gp ni vss vss sg13_lv_nmos w=1.5u l=0.13u ; slow fall, sets the crossing; 1.5u from 0.7u holds a low gate against the clock kick, crossing 0.88 of vddd at ff_hot extracted
xgnp gn pi vddd vddd sg13_lv_pmos w=3u l=0.15u ; mirror of xgpp
xgnn gn pi vss vss sg13_lv_nmos w=1.5u l=0.13u ; mirror of xgpn

.ends
