* miyodac bias
.subckt miyodac_bias iref vbn vcas pd vdda vddd vss

* pd into the vdda domain
* A cross-coupled shifter, so no static current flows. xlsd pulls lsy to vdda while
* vddd is low and vdda is up, so the bias stays powered down until vddd is there.
xlsip pdd pd vddd vddd sg13_lv_pmos w=0.3u l=0.3u ; L 0.3 um for leakage
xlsin pdd pd vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum
xlsn1 lsx pd vss vss sg13_lv_nmos w=0.6u l=0.13u ; overrides xlsp1
xlsn2 lsy pdd vss vss sg13_lv_nmos w=0.6u l=0.13u ; overrides xlsp2 and xlsd
xlsp1 lsx lsy vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; latch, weak
xlsp2 lsy lsx vdda vdda sg13_lv_pmos w=0.3u l=0.3u ; latch, weak
xlsd lsy vddd vdda vdda sg13_lv_pmos w=0.15u l=2u ; default, weak enough for xlsn2 above about 0.5 V

* pda and pdab at vdda levels
xpdbp pdab lsy vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; L 0.3 um for leakage
xpdbn pdab lsy vss vss sg13_lv_nmos w=0.9u l=0.13u
xpdap pda pdab vdda vdda sg13_lv_pmos w=3u l=0.3u ; drives xsrp and the parking gates
xpdan pda pdab vss vss sg13_lv_nmos w=1.5u l=0.13u

* reference switch, opens the iref path in power-down
* A transmission gate, because the pin sits too close to vdda at ss_cold for an NMOS alone.
xsrn iref pdab gt vss sg13_lv_nmos w=2u l=0.13u
xsrp iref pda gt vdda sg13_lv_pmos w=4u l=0.13u

* input, 10 uA
* The drop across xrin lifts the cascode gates gt above the mirror gate ng, so both
* sides see the same Vds. The cascodes are wide (W/L 40) for a low Vdsat, which lets the
* bottom devices keep 40 to 60 mV over their Vdsat. At the edge of saturation their gds/Id
* of 0.3 to 0.5 /V turned the cascode mismatch and the output's extra 15 mV of Vds at
* ff_hot into ratio error.
xrin gt ng vss rppd w=0.5u l=20u ; about 10 kohm
xmi1 ni ng vss vss sg13_lv_nmos w=4u l=4.5u ; 18 um2 for the 1:4 sigma, W/L 0.9 for a low overdrive and so a short T0
xmi2 ng gt ni vss sg13_lv_nmos w=16u l=0.4u

* NMOS 1:4 into the PMOS diode, 40 uA
* Same L as the input and four times its width. Equal-area devices with the ratio in L
* moved by 5 to 14 percent over the corners in this kit.
xmn1 nn ng vss vss sg13_lv_nmos w=16u l=4.5u ng=4 ; 4 x xmi1
xmn2 pcas gt nn vss sg13_lv_nmos w=64u l=0.4u ng=4 ; 4 x xmi2

* PMOS diode, 40 uA, wide-swing cascode biased by the drop across xrp
* pcas comes from the same 40 uA as pg, so it follows pg without lag.
* The cascodes sit in wells of their own with the body on the source. Without body
* effect their Vsg is about 35 mV lower, which the 1.08 V corners need. At W/L 667 their
* Vsg is low enough for a small xrp drop, which leaves pcas high enough for the NMOS
* output stack at 1.08 V and still gives every mirror device 50 mV over Vdsat at ff.
* xmp1 is 0.5% wider than its copies. That centres full scale, because the array's outputs
* sit above its diode at vbn and mirror 0.3% high at tt and 0.7% high at ff_hot.
xmp1 xp1 pg vdda vdda sg13_lv_pmos w=50.25u l=1.25u ng=5
xmp2 pg pcas xp1 xp1 sg13_lv_pmos w=200u l=0.3u ng=16
xrp pg pcas vss rppd w=0.5u l=4.5u ; about 2.4 kohm

* PMOS 1:5 into vbn, 200 uA
xmp3 xp3 pg vdda vdda sg13_lv_pmos w=50u l=1.25u ng=5 ; five copies of xmp1 without its trim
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
xgtn gt pda vss vss sg13_lv_nmos w=0.5u l=0.13u
xngn ng pda vss vss sg13_lv_nmos w=0.5u l=0.13u
xpgp pg pdab vdda vdda sg13_lv_pmos w=1u l=0.13u
xpcp pcas pdab vdda vdda sg13_lv_pmos w=1u l=0.13u
xvbn vbn pda vss vss sg13_lv_nmos w=2u l=0.13u
xvcn vcas pda vss vss sg13_lv_nmos w=1u l=0.13u

* presets at release
* After the release, link ties ng and gt, and link2 ties pg, pcas, vbn and vcas, to a
* replica of their own diode, which a resistor feeds from the supply. The feed stays
* below the replica's current at the node's final level at every corner, at most 0.9
* of it at ff, -20 C and 1.32 V, so the node lands below final (pg and pcas above)
* whatever charge the iref pin brought. The reference then finishes the approach from
* below. link2 opens 15 to 20 ns after link, once ng has come up far enough to hold
* the pg preset, so no output falls back when the later nodes are let go.

* preset windows
* link falls when dly crosses the threshold of xd1, and feed about 2 ns later, so the
* presets end as the links open and no replica without its feed pulls a node down.
* link2 and feed2 repeat that from d2. The gates are three times the minimum, because
* dly and dly2 cross their thresholds slowly: at the minimum the drawn wiring on d1, e1
* and the links made both windows end 13 and 21 ns late at ss, 85 C and 1.08 V.
xdlr pdab dly vss rppd w=0.5u l=77u ; about 40 kohm, sets the window
xdlc vss dly vss vss sg13_lv_nmos w=6u l=10u ; about 0.9 pF, at vss in power-down because its gate leaks 0.2 uA at vdda
xd1p d1 dly vdda vdda sg13_lv_pmos w=0.9u l=0.3u ; L 0.3 um for leakage
xd1n d1 dly vss vss sg13_lv_nmos w=0.45u l=0.13u
xd2p d2 d1 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xlkp1 lkm pda vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; NOR of pda and d2
xlkp2 linkn d2 lkm vdda sg13_lv_pmos w=1.8u l=0.3u
xlkn1 linkn pda vss vss sg13_lv_nmos w=0.45u l=0.13u
xlkn2 linkn d2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xlbp linkb linkn vdda vdda sg13_lv_pmos w=3u l=0.3u ; drives the link PMOS gates
xlbn linkb linkn vss vss sg13_lv_nmos w=0.9u l=0.13u
xlap link linkb vdda vdda sg13_lv_pmos w=3u l=0.3u ; drives the link NMOS gates
xlan link linkb vss vss sg13_lv_nmos w=1.8u l=0.13u
xhr d2 he vss rppd w=0.5u l=38u ; about 20 kohm, with xhc the 2 ns from link to feed
xhc vss he vss vss sg13_lv_nmos w=1u l=6u ; about 0.1 pF, at vss in power-down
xh1p h1 he vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xh1n h1 he vss vss sg13_lv_nmos w=0.45u l=0.13u
xh2p h2 h1 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xh2n h2 h1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xfdp1 fdm pda vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; NOR of pda and h2
xfdp2 feedn h2 fdm vdda sg13_lv_pmos w=1.8u l=0.3u
xfdn1 feedn pda vss vss sg13_lv_nmos w=0.45u l=0.13u
xfdn2 feedn h2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xfbp feedb feedn vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; drives the feed PMOS gates
xfbn feedb feedn vss vss sg13_lv_nmos w=0.9u l=0.13u
xfsp feed feedb vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; drives the pg feed
xfsn feed feedb vss vss sg13_lv_nmos w=0.9u l=0.13u

* later window for pg, pcas, vbn and vcas
xdlr2 d2 dly2 vss rppd w=0.5u l=58u ; about 30 kohm, sets the delay of link2
xdlc2 vss dly2 vss vss sg13_lv_nmos w=6u l=10u ; about 0.9 pF, at vss in power-down
xe1p e1 dly2 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xe1n e1 dly2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xe2p e2 e1 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xe2n e2 e1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xlk2p1 lk2m pda vdda vdda sg13_lv_pmos w=1.8u l=0.3u ; NOR of pda and e2
xlk2p2 link2n e2 lk2m vdda sg13_lv_pmos w=1.8u l=0.3u
xlk2n1 link2n pda vss vss sg13_lv_nmos w=0.45u l=0.13u
xlk2n2 link2n e2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xlb2p linkb2 link2n vdda vdda sg13_lv_pmos w=3u l=0.3u
xlb2n linkb2 link2n vss vss sg13_lv_nmos w=0.9u l=0.13u
xla2p link2 linkb2 vdda vdda sg13_lv_pmos w=3u l=0.3u
xla2n link2 linkb2 vss vss sg13_lv_nmos w=1.8u l=0.13u
xhr2 e2 he2 vss rppd w=0.5u l=38u ; about 20 kohm, with xhc2 the 2 ns from link2 to feed2
xhc2 vss he2 vss vss sg13_lv_nmos w=1u l=6u ; about 0.1 pF, at vss in power-down
xk1p k1 he2 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xk1n k1 he2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xk2p k2 k1 vdda vdda sg13_lv_pmos w=0.9u l=0.3u
xk2n k2 k1 vss vss sg13_lv_nmos w=0.45u l=0.13u
xfd2p1 fd2m pda vdda vdda sg13_lv_pmos w=1.8u l=0.3u
xfd2p2 feed2n k2 fd2m vdda sg13_lv_pmos w=1.8u l=0.3u
xfd2n1 feed2n pda vss vss sg13_lv_nmos w=0.45u l=0.13u
xfd2n2 feed2n k2 vss vss sg13_lv_nmos w=0.45u l=0.13u
xfb2p feedb2 feed2n vdda vdda sg13_lv_pmos w=1.8u l=0.3u
xfb2n feedb2 feed2n vss vss sg13_lv_nmos w=0.9u l=0.13u
xfs2p feed2 feedb2 vdda vdda sg13_lv_pmos w=1.8u l=0.3u
xfs2n feed2 feedb2 vss vss sg13_lv_nmos w=0.9u l=0.13u

* ng and gt preset
* The replica and xgqr are the input branch scaled up about ten times, so gtq sits 0.1 V above ngq
* as gt does above ng. L of 2 um keeps the ratio to xmi1 within 4% over the corners.
xngr ngq ngq vss vss sg13_lv_nmos w=17.8u l=2u ng=2 ; replica, 10.2 to 10.6 times xmi1 at final ng
xgqr gtq ngq vss rppd w=1u l=4.1u ; xrin over 9.4
xnip1 nia feedb vdda vdda sg13_lv_pmos w=12u l=0.3u ng=2 ; stacked against leakage, 12% of the feed resistance
xnip2 nib feedb nia vdda sg13_lv_pmos w=12u l=0.3u ng=2
xnir nib gtq vss rppd w=0.5u l=17.5u ; feed, lands xmi1 at 0.58 to 0.90 of its final current
xnln ng link ngq vss sg13_lv_nmos w=1u l=0.13u ; link, small because its leakage off moves ng
xnlp ng linkb ngq vdda sg13_lv_pmos w=4u l=0.3u
xgln gt link gtq vss sg13_lv_nmos w=3u l=0.13u ; link, charges the drained pin, so stronger at ss_cold
xglp gt linkb gtq vdda sg13_lv_pmos w=8u l=0.3u

* pg and pcas preset
* The PMOS replica at L of 0.5 um keeps its ratio to xmp1 within 3% over the corners.
* xpqr must not give pcas more drop than xrp has at final. A pcas held low forces more
* than 40 uA through xrp into the PMOS diode, and the outputs overshoot when link2 opens.
xpgr pgq pgq vdda vdda sg13_lv_pmos w=320u l=0.5u ng=32 ; replica, 13.4 to 14.1 times xmp1 at final pg, large for the 10 pF of pg and pcas
xpqr pgq pcq vss rppd w=4u l=2.6u ; xrp over 14
xpsr pcq psa vss rppd w=1u l=6.13u ; feed, 0.39 to 0.89 of the replica current
xpsn1 psa feed2 psb vss sg13_lv_nmos w=8u l=0.13u ; stacked against leakage
xpsn2 psb feed2 vss vss sg13_lv_nmos w=8u l=0.13u
xpln pg link2 pgq vss sg13_lv_nmos w=4u l=0.13u ; link
xplp pg linkb2 pgq vdda sg13_lv_pmos w=8u l=0.3u
xkln pcas link2 pcq vss sg13_lv_nmos w=4u l=0.13u ; link
xklp pcas linkb2 pcq vdda sg13_lv_pmos w=8u l=0.3u

* vbn preset
* The vbn and vcas feeds stay at 0.77 of their replicas at most, below the pg feed, so
* that neither node is preset past what the PMOS outputs hold after link2 opens.
xvbr vbq vbq vss vss sg13_lv_nmos w=24u l=1u ng=2 ; replica, 1.42 to 1.46 times the array's diode at final vbn
xvip1 via feedb2 vdda vdda sg13_lv_pmos w=15u l=0.3u ng=3 ; stacked against leakage
xvip2 vib feedb2 via vdda sg13_lv_pmos w=15u l=0.3u ng=3
xvir vib vbq vss rppd w=1u l=14.7u ; feed, 0.37 to 0.77 of the replica current
xvln vbn link2 vbq vss sg13_lv_nmos w=8u l=0.13u ng=2 ; link, 14 pF behind it
xvlp vbn linkb2 vbq vdda sg13_lv_pmos w=8u l=0.13u ng=2

* vcas preset
xvcrt vcq vcq vcy vss sg13_lv_nmos w=24u l=0.5u ng=20 ; replica, 2 x xmvt
xvcrb vcy vcq vss vss sg13_lv_nmos w=2u l=0.6u ng=2 ; replica, 2 x xmvb
xcip1 cia feedb2 vdda vdda sg13_lv_pmos w=8u l=0.3u ng=2 ; stacked against leakage
xcip2 cib feedb2 cia vdda sg13_lv_pmos w=8u l=0.3u ng=2
xcir cib vcq vss rppd w=0.5u l=22.7u ; feed, 0.26 to 0.77 of the replica current
xcln vcas link2 vcq vss sg13_lv_nmos w=2u l=0.13u ; link
xclp vcas linkb2 vcq vdda sg13_lv_pmos w=2u l=0.13u
.ends miyodac_bias
