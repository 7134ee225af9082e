# miyodac design notes

These notes keep what went wrong on the way to the present design, why, and what was changed, with the operating points that the plan could not settle by hand. Every figure names the run that made it and says whether the array was the schematic or the extracted layout. Everything else is schematic, with the kit's sg13_lv, rppd and rsil models in ngspice 45.

## First operating points at ss_cold (first cut)

Run: `signoff sim signoff/miyodac.toml fullscale --corner ss_cold` (schematic, 1.08 V, -20 C, code 255 held, printed at 84 ns).

| Node or device | Value | Plan |
|---|---|---|
| switch Vgs of a 16-unit cell | 0.672 V | at most 0.60 V |
| tail node of that cell | 0.408 V | at least 0.48 V |
| cascode Vds | 0.212 V | at least 0.15 V |
| unit source Vds | 0.197 V | 0.30 V |
| `outp` | 0.984 V | at least 0.98 V |
| `vdda - vbn` | 0.552 V | at least 0.33 V |
| PMOS diode (xmp1) Vds - Vdsat | 0.094 V | at least 0.05 V |
| PMOS output (xmp3) Vds - Vdsat | 0.095 V | at least 0.05 V |
| PMOS output cascode (xmp4) Vds - Vdsat | 0.210 V | at least 0.05 V |

Vdsat is the PSP model's `vdss` of each device. The switch takes more Vgs than budgeted, because at -20 C and slow corner its threshold with 0.4 V of source-to-body voltage is near 0.55 V. The tail is 70 mV below the plan, and the unit sources get 0.2 V instead of 0.3 V. Full scale is still within 1.2% at every corner, and the array's output resistance is high enough for the linearity rows, so this stands for the first cut. Widening the switch and moving `vcas` down with the tail are the two knobs when the corners are closed.

The unit came out at W/L = 1.2/3.4 um with `vbn` near 0.48 V at tt, lower than the 0.75 V that the plan assumed. The PMOS output leg therefore has 0.55 V at ss_cold instead of 0.33 V, which takes most of the pressure off finding R2.

## Design failures and fixes

**NMOS 1:4 mirror ratio moved with the corner.** The first composite cascode (1u/2u under 1u/0.5u) gave 9.76 uA per unit at ss_cold and 10.23 uA at ff_hot for 10 uA in, because its output drain sits at the PMOS diode gate (0.50 V to 0.94 V) while the input sits at the pin (0.57 V to 0.69 V). A top device of 8u/2u raised the output resistance, and the leg switch that was added later for the power-down change takes a little more of the drain difference. Full scale is now 0.989 mA at ss_cold, 1.004 mA at tt and 1.017 mA at ff_hot (`fullscale` in the CI run of `signoff run`).

**PMOS diode cascode fell into triode at ff_hot.** With a plain diode for the PMOS cascode bias, the first sizes left the diode's cascode (xmp2) with 0.03 to 0.09 V of Vds at ff_hot, and xmp1 and xmp3 then saw different Vds, which cost about 2% of full scale. The diode was resized (1.5u/1u) and the PMOS devices lengthened to 0.5 um with W/L of 80 per 40 uA, which raises their Vsg. The fix is not complete: xmp2 still has only about 0.1 V at ff_hot, which is why ff_hot sits 1.7% high.

**Clock feedthrough onto the switch gates.** The first driver drove the switch gates from its clocked output stage. Every clock edge, with no data change, coupled through the clocked devices into the gates, and the output showed a glitch of about 1.3 LSB per 16-unit cell at each edge (-12 and +13 LSB at code 255, `wake` run at tt). The settling bench did not see it, because at codes 127 and 128 the cells cancel. The wake measurement could not find a settled output. Static output inverters now drive the switch gates, and the clocked stage drives only them. The glitch fell to 0.03 LSB per cell in a single-cell transient at tt, and the gp and gn crossing rose from 0.70 to 0.92 of vddd, so the tail dips 20 mV instead of 140 mV.

**Driver leakage.** The running clock pumped the internal node of the clock NAND below ground through its gate-to-drain capacitance, and the NAND then leaked about 30 nA from vddd at ff_hot. A small NMOS driven by `pd` now holds that node at vss. Also note that the lv NMOS leaks more at 0.15 um than at 0.13 um in this kit at ff and 85 C, so the driver's NMOS devices stay at minimum length and only the PMOS devices are longer. A driver draws 21 nA in power-down at ff_hot with the clock running (single-driver transient).

**Driver output latch overshoot.** The first driver used a cross-coupled NAND latch as its output stage. It reached a high crossing, but the coupling between the two outputs pushed the falling gate about 0.2 V above vddd (single-driver transient at tt), so it was dropped for the clocked stage with a keeper and, later, the static output inverters.

**Decoder register at the release of pd.** Releasing `pd` while `clk` is low gives the register a clock edge while its gated code inputs are still changing, and in d_cosim those bits come out unknown (half of vddd) until the next falling edge. The drivers can capture that level on the rising edge in between. This is the runt cycle that the plan accepts, because the bias is still waking and the next edge rewrites every cell. The first `wake` bench released `pd` only in the high phase of `clk`. It now releases in both phases (see the second cut below).

**Wake was limited by vcas and the iref pin.** In the first bias the vcas stack ran at 10 uA, but the 306 cascode gates and their wiring hold about 2.3 pF, so vcas took 178 ns to come within 0.1% and held `vbn` back with it (`wake` at tt, 149 ns in all). The NMOS mirror gates were also parked at vss and reconnected to `iref` on release, which pulled the pin from 0.60 V to 0.39 V. The vcas branch now runs at 40 uA, and the mirror gates stay on `iref` while the mirror's output legs are opened by switches instead. `wake` is now 78 ns at tt and 83 ns at ss_cold.

**Linearity sweep fell back to gmin stepping.** A DC sweep in whole codes makes every switch gate jump from rail to rail between two points, and with mismatch the solver fell back to gmin stepping at most points, so one sample took over 20 minutes. The sweep now runs in quarter codes with the gates ramping between the levels of two neighbouring codes, and writes only the whole codes, which takes 23 s per sample.

**Sine run time.** One sine period as a single deck took 16 minutes at tt (`signoff sim ... sine --corner tt`), over the 15 minutes that the CI budget allows one bench. The period now runs as four quarter-period decks in parallel (`benches/sine_quarters.py`), each from reset with two sine samples of warm-up, which takes 6.8 minutes.

**Bench slips.** The first mirror bench gave the diode side a cascode of the unit's length, which showed up as a mean error of 8%; a test now checks the bench against the array's device sizes. The first linearity sweep switched thermometer cell 0 on at code 0. A time step of 20 ps in the transient decks also capped the solver's step and made the 126 ns full-scale run take 2.5 minutes; the decks now give 50 to 500 ps and leave the rest to the solver.

## Solver tolerance

One LSB is 3.9 uA in each termination. The benches read the two probe currents at reltol 1e-4 (R4).

- Null step: the settling bench with code 128 held where 127 and 128 alternate moves the differential output by 1e-6 LSB between the windows, and by at most 0.0057 LSB after the edge, against 0.05 LSB (settling deck with its code file changed, tt, run with ngspice directly).
- Reltol: the settling time of the 127 to 128 step is 0.36798 ns at reltol 1e-5 against 0.36783 ns at 1e-4, a difference of 0.15 ps against 0.1 ns (settling deck at tt, run with ngspice directly at 1e-5 and through `signoff sim` at 1e-4, with the present driver and the bias before its power-down change).

## Wake with 1 pF on the reference (first cut)

Run: `signoff sim signoff/miyodac.toml wake --corner ss_cold` on a copy of the project with `cref` raised from 0.2 pF to 1 pF in `benches/wake.sp` (R3).

| Figure | 0.2 pF | 1 pF |
|---|---|---|
| wake to 1 LSB | 83.4 ns | 128.2 ns |
| `iref` within 0.1% | 80.7 ns | 136.2 ns |
| PMOS diode gate within 0.1% | 70.6 ns | 116.6 ns |
| `vcas` within 0.1% | 91.1 ns | 148.2 ns |
| `vbn` within 0.1% | 87.0 ns | 140.1 ns |

The `iref` pin does not recharge from 0 V any more, but closing the leg switches couples a few millivolts into it through the large composite devices, and that small step recovers at 10 uA through the bench capacitance. The wake limit of 200 ns still holds with 1 pF.

## Second cut: bias, switch and bench reference

The first cut met every locked row, but its full scale left the 3% window on 2 of 30 mismatch samples, its wake overshot to nearly twice full scale, and it kept sinking the reference in power-down (design review R10 to R12). The bias was redrawn for those findings.

The reference path now opens in power-down through a transmission gate between the `iref` pin and the input, and every gate is parked (`ng`, `gt`, `vbn`, `vcas` at `vss`, `pg`, `pcas` at `vdda`). The pin is then pushed to the bench reference's supply, and at release its 0.2 pF shares onto gates that start at 0 V, so the charge lands below the final gate level (0.53 to 0.57 V) and the approach is monotonic. The NMOS 1:4 is one 3u/6u input and a four times wider output at the same L, with small cascodes whose gate `gt` sits about 0.1 V above `ng` on an rppd resistor. `pcas` comes from the 40 uA diode branch itself, through about 4.2 kohm of rppd between `pg` and `pcas`. The `vcas` stack is a unit-cascode replica over a short triode device, fed from a full copy of the PMOS diode. The switch was widened from 0.5 um to 2 um per unit, which lifts the tail so the unit source keeps its Vdsat.

Runs of the bias block in the whole DAC, with the array as schematic, `signoff sim` on a copy of the configuration, one bench at one corner:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| full scale, each output | 1.0036 mA | 0.9928 mA | 1.0133 mA |
| unit source Vds - Vdsat | 40 to 57 mV over the three corners and two crossings | | |
| PMOS diode and output Vds - Vdsat | 50 mV | 76 mV | 22 mV |
| wake, differential | 113 ns | 108 ns | 123 ns |
| wake, `outp` against its own LSB | 123 ns | 123 ns | 143 ns |
| overshoot, worst of `outp`, `outn`, difference | below 0.5 LSB at every corner | | |
| power-down current, pin current | | | 1.26 uA, 0.018 uA |

The `linearity` run at tt (30 samples, array schematic) gave a full-scale sigma of 0.60%, from 0.9946 to 1.0206 mA, none outside the window, with DNL at most 0.219 LSB and INL at most 0.293 LSB. A 30-sample DC run of the bias alone at tt gave 0.66% for the NMOS 1:4 and about 0.4% for the PMOS 1:5. The CI run's figures, with the extracted array, are in the README.

Four budget lines of the architecture are still missed, and stand in `signoff/pending`: the corner shift (-2.0% at the ss, 85 C, 1.08 V crossing and +1.3% at `ff_hot`, against 0.8%), the two mirror sigmas (0.66% and 0.4%, against 0.55% and 0.35%), and the PMOS margin at `ff_hot` (22 mV against 50 mV). The locked full-scale rows and the mismatch rows of our own still hold with them.

## Design failures of the second cut

**Equal-area NMOS pair with the ratio set in L.** The plan's equal-area 1:4, with the ratio set by L, moved its ratio by 5 to 14% over the corners, because the PSP model's threshold and mobility depend on L. The output device now has the input's L and four times its width, which costs about 25% more gate area for the same sigma.

**Cascode gates on the mirror gate.** A self-cascode, with the cascode gates on `ng`, left the bottom devices in triode and gave an output sensitivity of 8 to 9% per volt. The rppd resistor between `gt` and `ng` now lifts the cascode gates by about 0.1 V.

**Both output stacks at 1.08 V.** The NMOS 1:4 output stack and the PMOS cascode diode share one supply, and at 1.08 V they do not both fit. Tying the PMOS cascode bodies to their sources (wells of their own) gained 35 mV, but the NMOS output cascode still leaves saturation at the ss, 85 C, 1.08 V crossing, which is the -2.0% above.

**Short copy for `vcas`.** A 0.5 um copy of the PMOS diode ran 15% low at `ff_hot` and took 30 mV off the unit source margin. It is now a full copy.

**Mirror area against wake.** A 26 um2 NMOS pair met the 0.55% sigma, but the wake at the slow, hot crossing reached 203 ns, and 12u/1u cascodes took it to 223 ns, because only the 10 uA reference charges `ng` after release. The input device is now 18 um2 with small cascodes, which gives 166 ns at that crossing.

**Charge of a large bench reference.** A bench reference of 10,000 to 20,000 um2 devices at long L, meant to make its own mismatch negligible, pushed about 30 uA into the pin for some 100 ns after every release. `ng` overshot to 0.73 V, the output by 147 LSB, and the wake took 296 ns. The reference now has moderate devices with the kit's mismatch switched off (`mm_ok=0`), so the mismatch samples see the macro alone. It gives 10.00 uA within 0.07% at every corner and 31 to 127 Mohm with the pin between 0.5 and 0.7 V (its own small deck, not committed).

**Wake with `clk` low.** A release with `clk` low puts X (0.6 V) on all 19 driver inputs in d_cosim for one cycle (decoder-only run), as design review R13 predicted. The drivers held their state, and no switch gate came further than 3.8 mV (tt) or 5.3 mV (`ff_hot`) from a rail, so the release was not retimed in the decoder. `wake` now releases once in each clock phase and fails if any switch gate is more than 50 mV from a rail after the second falling edge.

**Array layout against the kit's rules.** The first drawing had contacts of the row rails overlapping those of the tie ring (CntB.a, CntB.b2, Cnt.b, M1.c1), gate pads of 0.084 um2 against the 0.09 um2 minimum (M1.d, 612 errors), and then diode drain pads too close to their cascode gate pads (M1.b, 102 errors). The rail contacts now stop short of the ring, the pads are 0.29 by 0.36 um, and the `vbn` line and tie rail moved down 50 nm. The extracted netlist also named the inner nodes of the units by number, so `fullscale` could not probe `sm0_0`. Every inner node now carries its schematic name as a label.

**Bench slips.** ngspice accepts a `save` of a node that does not exist and fails only at the end of a five-minute run, so the wake command checks the bias for its probed nodes first. `sine_quarters.py` started four runs whatever `-j` said, so it and the wake command now take `MIYODAC_JOBS`. The settling test case had a constant `in`, which the per-output measurement rightly refuses, so it was regenerated with both outputs stepping.

**Command benches sharing one decoder file.** In the first CI run of the second cut, the `wake` and `sine` command benches ran their ngspice decks with d_cosim loading the decoder from one shared path, ten runs at a time. The decoder then stayed at code 0 in every run, so `wake` timed the wrong output and printed 128 LSB of overshoot, and `sine` gave an error of 180,866 LSB. The same deck run alone was correct. The plain decks were not hit, because `signoff` gives each of their runs a link of its own to the decoder. The command benches now share one runner (`benches/deck_runs.py`) that does the same, and `wake` at the three corners at once (six runs) gave code 255 and an overshoot of 0.37 to 0.41 LSB. The runner also passes the project root to ngspice, because `benches/sources.spice` includes the bench reference by `$ROOT`.

**INL margin on the extracted array.** The CI run of the second cut gave a worst INL of 0.471 LSB (sample 26 of 30) and a midscale INL sigma of 0.143 LSB, against 0.380 LSB and 0.124 LSB in the first cut with the same unit devices. A `linearity` run at tt without mismatch on the extracted array gives an INL below 0.0001 LSB, because the extraction holds capacitance only, so the spread is the mismatch draw. The extracted netlist numbers its devices differently, so every sample draws other errors than before. The row still holds, but with 0.03 LSB to spare. What the layout itself adds is taken up under the array placement below.

## Third cut of the bias

The full-scale error was split into its four ratios (NMOS 1:4, PMOS 1:5, the array's 51:255 and the input current) with a DC deck of the bias, the schematic array, the 19 switches held at code 255 and the terminations (its own deck, not committed), which matched `fullscale` to four digits on the second-cut bias. At the ss, 85 C, 1.08 V crossing almost all of the -2.0% (-1.97%) was the NMOS ratio. At `ff_hot` the +1.33% was NMOS +0.39%, PMOS +0.21%, array +0.66% and input +0.09%.

**Both output stacks at 1.08 V.** At the slow, hot crossing `pcas` sat 0.115 V below what the NMOS output cascode needs, and the 1:4 bottom devices sat at the edge of saturation (gds/Id about 0.5 /V), so the NMOS ratio fell 2%. PMOS cascodes of W/L 667 (200u/0.3u) lower Vsg2, so `xrp` shrinks from 8 um to 4.5 um and `pcas` rises by 75 mV, while every PMOS mirror device keeps at least 50 mV over its Vdsat at ff. NMOS cascodes of W/L 40 leave the bottom devices 40 to 60 mV over Vdsat. The corner spread fell from 3.3% to 1.55%.

**Array output conductance.** The array mirrors 0.3% high at tt and 0.66% high at `ff_hot`, because the tails of its outputs sit up to 0.44 V above the diode at `vbn` (about 1.5%/V). Raising `vcas` made this worse. `xmp1` is 0.35% wider than its copies to centre full scale, which leaves +0.80% at `ff_hot` and -0.76% at the ss, 85 C crossing.

**Mirror area against wake, third attempt.** A 26 um2 NMOS pair with the PMOS mirror at L = 1.5 um met both sigmas (0.556% and 0.325% over 30 DC samples) but woke in 238 ns at the slow, hot crossing. The longer PMOS mirror alone took it to 208 ns. The bias keeps 18 um2 and L = 1.25 um, and wakes there in 193 ns, because `pcas`, now more heavily loaded, settles 33 ns after `ng`.

Runs of the third cut, `signoff sim signoff/miyodac.toml`, array extracted:

| Run | Full scale | PMOS diode / output over Vdsat | Unit source over Vdsat |
|---|---|---|---|
| tt | 1.0010 mA | 59.7 / 62.0 mV | 46.6 mV |
| ss_cold | 0.99356 mA | 67.6 / 67.7 mV | 40.3 mV |
| ff_hot | 1.00804 mA | 52.2 / 57.0 mV | 56.6 mV |
| ss, 85 C, 1.08 V | 0.99238 mA | 68.1 / 68.6 mV | 42.4 mV |
| ff, -20 C, 1.32 V | 1.00648 mA | 50.2 / 54.1 mV | 49.5 mV |

The supply sweep at ss and -20 C gave 0.99356 to 0.99759 mA from 1.08 to 1.20 V, 0.41% against 0.2%. About 0.15% of that comes from `vddd` through the array tails and 0.07% from the input current, so the bias alone cannot reach 0.2%. The wake at the ss, 85 C crossing was 192.9 ns with 0.28 LSB of overshoot and T0 of 58.6 ns, and at `ff_hot` 172.7 ns (both with `xmp1` at 50.2 um, one step before the final 50.175 um). The mismatch sigmas stay at 0.665% (NMOS) and 0.382% (PMOS), and the PMOS margin of 50 mV is met at every corner and crossing that ran.

## Wake with 1 pF on the reference (second cut)

Run: `wake` at `ff_hot` on a copy of the bench with `cref` at 1 pF (design review R18), array schematic. The wake took 248 ns with 103 LSB of overshoot on `outp` and 51 LSB on the difference, so the pin's shared charge lands above the final gate level. This is outside the condition of the datasheet, which limits the `iref` pin to 0.3 pF.

## Wake from the state of a long sleep

The `wake` bench now runs four decks in parallel (`benches/wake.py`), one for each clock phase at release (2.5 ns after a rising or a falling edge of `clk`) and each with the reference running through the sleep or starting at release with its pin drained to `vss`. The four thin decks `benches/wake_clk_*.sp` set `release` and `drained` and include one body, `benches/wake.spice`. The pin carries 0.3 pF, the most that the datasheet allows.

Each case starts from an operating point in power-down, which is the state of a long sleep: every node held only by its own capacitance sits at its leakage level, whatever the sleep before was. The cell latches get `.ic` for code 255, and d_cosim runs `benches/miyodac_decoder_held.sv`, a copy of the decoder for this bench whose register holds code 255 from time 0, so that the decoder itself keeps no switch for it. `rst_n` stays released. pd falls 17.5 or 22.5 ns in, and the run ends 291 ns after the release. A drained reference is the bench reference with its output cascode held off until the release (`miyodac_reference_enabled` in `benches/reference.spice`), so it delivers nothing during the sleep and 10 uA from the release, and the pin starts at `vss` by `.ic`.

Before any change to the bias, the bench ran on the third-cut bias (`signoff sim signoff/miyodac.toml wake --corner ff_hot`, bias schematic, array extracted):

| Case | Wake | Overshoot | `ng` settles | `vbn` settles |
|---|---|---|---|---|
| `clk` high, reference running | 162.7 ns | 0.41 LSB | 122.3 ns | 162.7 ns |
| `clk` high, pin drained | 222.7 ns | 0.50 LSB | 196.1 ns | 225.7 ns |
| `clk` low, reference running | 162.6 ns | 0.41 LSB | 122.5 ns | 162.8 ns |
| `clk` low, pin drained | 227.7 ns | 0.49 LSB | 196.1 ns | 225.7 ns |

Both drained cases miss the 200 ns of the wake row. That is design review R23 again, a little worse than its 212.7 ns because the pin now carries 0.3 pF and every node starts from its long-sleep level. With the reference running, the pin's charge still puts `ng` near its threshold within a few nanoseconds, and the wake is 162.7 ns.

The old bench slept 300 ns with the clock running, and a case took 478 and 445 s at tt (`signoff sim ... wake --corner tt`, one case at a time, wall time). A case of the new bench took 227 and 231 s of CPU at tt (two decks of the bench run by hand with ngspice). In the `ff_hot` run above, with three cases at a time beside other simulations on the machine, the drained cases took 221 and 287 s and the running cases about 710 s of wall time.

## Fourth cut of the bias: presets and a level shifter for pd

The wake may not depend on what the `iref` pin held during the sleep, so the fourth cut presets every large bias node at release to a level that a voltage sets, not a charge (design review R31, R32). Each pair of nodes has a replica branch of its own diode, many times its current on little area: the input branch (`xngr` with `xgqr`, 9.4 times `xmi1` and `xrin` over 9.4), the PMOS diode with a drop for `pcas` (`xpgr`, `xpqr`), part of the array's 51-unit diode (`xvbr`) and a copy of the `vcas` stack (`xvcrt`, `xvcrb`). A resistor feeds each replica from the supply through stacked switches. Transmission gates join `ng` and `gt` to their replica nodes while `link` is high, and `pg`, `pcas`, `vbn` and `vcas` while `link2` is high, so each pair works as one diode that carries its own current plus the feed. Every feed stays below what its replica draws at the node's final level, so the joined node settles below final (`pg` and `pcas` above it), and it settles there whether the pin brought 0.39 pC or nothing: the gates carry the pin's charge into the replica when the reference ran through the sleep, and charge the pin when it was drained. When `link` falls, each node goes on from where it is, and the reference finishes the approach from below.

The windows are made from `pda`: `dly` charges from `pdab` through 40 kohm into a MOS capacitor, and `link` falls when `dly` passes the threshold of `xd1`, 16.4 ns after the release at `ff_hot`, 18.9 ns at tt and 23.5 ns at `ss_cold`. A second RC of the same size on `d2` lets `link2` fall 30.8, 34.8 and 41.8 ns after the release, once `ng` has come up far enough to hold the `pg` preset, so that no output falls back when the later nodes are let go. Each feed stops about 2 ns after its links open, through a small RC, so that one edge ends each preset. In power-down the links and feeds are low, every replica node sits at its parked level with nothing across its gate, and the presets draw no current.

The feed over the replica's current at the node's final level, from a DC run of the bias and the schematic array with copies of each replica and feed on buffered node voltages (its own deck, not committed):

| Corner | `ng` | `pg` | `vbn` | `vcas` |
|---|---|---|---|---|
| tt | 0.59 | 0.61 | 0.55 | 0.49 |
| ss_cold | 0.41 | 0.39 | 0.39 | 0.31 |
| ff_hot | 0.80 | 0.87 | 0.75 | 0.70 |
| ff, -20 C, 1.32 V | 0.88 | 0.89 | 0.77 | 0.77 |
| ss, 85 C, 1.08 V | 0.34 | 0.39 | 0.37 | 0.26 |
| ff, 85 C, 1.08 V | 0.52 | 0.60 | 0.53 | 0.44 |

The highest ratio is at ff, -20 C and 1.32 V, where the sizes hold `ng` and `pg` at 0.88 and 0.89, so that a replica off by three sigma of mismatch (about 3% for `xngr` against `xmi1`) still lands below final, and `vbn` and `vcas` lower still (see the failures below). The feeds follow `vdda` and the resistor corner while the replicas follow the reference, so the ratio falls to about 0.4 at `ss_cold` and 0.26 to 0.39 at the slow, hot crossing. There the presets land 40 to 60% of the current below final, and the rest of the wake is the approach of `ng` at its own T0.

`pcas` is preset from the same replica through `xpqr`, which is `xrp` over the replica's ratio, so `pcas` lands a little above its final level, as `pg` does.

`pd` now enters the bias through a cross-coupled shifter (`xls*`) into the `vdda` domain, and `pda` and `pdab` drive the reference switch, the parking devices and the window. `xlsd`, a weak PMOS from `vdda` with its gate on `vddd`, holds the shifter in power-down while `vddd` is low.

Runs of the fourth cut, `signoff sim signoff/miyodac.toml wake --corner X`, bias schematic, array extracted. Each case's wake, and each node where its link opens against its final level:

| Corner, case | Wake | `ng` | `gt` | `pg` | `pcas` | `vbn` | `vcas` |
|---|---|---|---|---|---|---|---|
| tt, `clk` high, running | 142.7 ns | -47.2 mV | -62.2 mV | +30.1 mV | +55.4 mV | -53.5 mV | -82.6 mV |
| tt, `clk` high, drained | 142.7 ns | -51.0 mV | -66.9 mV | +30.4 mV | +56.3 mV | -53.9 mV | -83.2 mV |
| tt, `clk` low, running | 142.7 ns | -47.2 mV | -62.2 mV | +30.1 mV | +55.4 mV | -53.5 mV | -82.6 mV |
| tt, `clk` low, drained | 147.7 ns | -51.0 mV | -66.9 mV | +30.4 mV | +56.3 mV | -53.9 mV | -83.2 mV |
| ss_cold, `clk` high, running | 142.8 ns | -57.4 mV | -70.7 mV | +41.1 mV | +75.9 mV | -74.0 mV | -138.9 mV |
| ss_cold, `clk` high, drained | 142.8 ns | -72.6 mV | -83.2 mV | +44.3 mV | +81.2 mV | -78.5 mV | -150.4 mV |
| ss_cold, `clk` low, running | 138.3 ns | -57.4 mV | -70.8 mV | +41.1 mV | +75.9 mV | -74.0 mV | -138.9 mV |
| ss_cold, `clk` low, drained | 142.9 ns | -72.6 mV | -83.2 mV | +44.3 mV | +81.2 mV | -78.5 mV | -150.4 mV |
| ff_hot, `clk` high, running | 137.6 ns | -23.1 mV | -28.0 mV | +12.9 mV | +23.6 mV | -27.5 mV | -45.8 mV |
| ff_hot, `clk` high, drained | 142.7 ns | -26.8 mV | -32.4 mV | +13.1 mV | +24.3 mV | -27.7 mV | -46.0 mV |
| ff_hot, `clk` low, running | 137.7 ns | -23.1 mV | -28.0 mV | +12.9 mV | +23.6 mV | -27.5 mV | -45.8 mV |
| ff_hot, `clk` low, drained | 142.6 ns | -26.8 mV | -32.4 mV | +13.1 mV | +24.3 mV | -27.7 mV | -46.0 mV |

Every preset lands on its safe side. The overshoot stays at 0.37, 0.37 and 0.41 LSB at tt, `ss_cold` and `ff_hot`, and the largest fall of an output below the highest level it had reached since the release (`fall_lsb`) is 0.75, 0.62 and 1.00 LSB, which is the clock feedthrough that the third cut showed too, so the approach is monotonic in every case. The wake times move in steps of 5 ns, because the output's last exit from its 1 LSB band is a clock edge's glitch. The worst wake is 147.7 ns at tt (142.9 ns at `ss_cold`, 142.7 ns at `ff_hot`), 12.3 ns inside the plan's goal of 160 ns, against 222.7 to 227.7 ns for the third cut with the pin drained. The times at which each node comes within 0.1% of final, in the same runs (worst of the four cases):

| Corner | `ng` | `gt` | `pg` | `pcas` | `vbn` | `vcas` | T0 of `ng` | lowest `pg` |
|---|---|---|---|---|---|---|---|---|
| tt | 114.1 ns | 115.1 ns | 117.7 ns | 132.6 ns | 142.7 ns | 147.7 ns | 41.2 ns | 0.702 V |
| ss_cold | 111.7 ns | 114.0 ns | 123.6 ns | 139.5 ns | 137.8 ns | 142.8 ns | 37.6 ns | 0.522 V |
| ff_hot | 110.8 ns | 111.1 ns | 103.3 ns | 117.9 ns | 142.6 ns | 147.6 ns | 48.1 ns | 0.896 V |

At the slow, hot crossing, where the feeds are weakest, the bench ran once (`signoff sim signoff/miyodac.toml wake --corner ss_cold --at temp=85`, 3,337 s of CPU for the four cases): the wake is 192.8 to 197.8 ns, inside the row by 2.2 ns, with 0.30 LSB of overshoot and a largest fall of 0.44 LSB, against 192.9 ns for the third cut in the old bench with the reference running. There `ng` lands about 0.1 V below final and T0 is the slowest of all, so the wake row has little margin at that crossing. At the opposite crossing, ff, -20 C and 1.32 V, where the feeds are strongest, a deck of the bias and the array alone with the pin drained (not committed) woke in 92 ns with 0.02 LSB of overshoot and the reference running in 86 ns with 0.03 LSB, so the presets stay below final there.

T0 is now fitted on the last part of the approach of `ng`, from 1% to 0.1% of its final level, because the presets start `ng` within a few percent. `pg` never falls below its final level.

The wake bench took 1,023, 966 and 1,199 s of CPU at tt, `ss_cold` and `ff_hot` for its four cases, with the array's extraction (`signoff sim` under `/usr/bin/time`, four ngspice runs at a time beside other simulations), so about 240 to 300 s a case.

Other runs of the fourth cut, `signoff sim signoff/miyodac.toml BENCH --corner X`, array extracted:

| Run | Result | Third cut |
|---|---|---|
| `fullscale`, ss_cold | 0.99356 mA, unit source 40.3 mV over Vdsat | 0.99356 mA, 40.3 mV |
| `fullscale`, ff_hot | 1.00740 mA, unit source 56.6 mV over Vdsat | 1.00804 mA |
| `wake_step`, ff_hot | 1.17 ns | 1.16 ns (CI run) |
| `linearity`, tt, 4 samples | full scale 0.9842 to 1.0053 mA, DNL at most 0.186 LSB, INL at most 0.268 LSB | |
| `powerdown`, ff_hot | 1.983 uA, of which 1.072 uA from `vdda`, pin 0.018 uA | 1.96 uA (CI run) |
| `powerdown`, ff_hot, `vddd` at 1.08 V | 1.800 uA, of which 1.053 uA from `vdda`, pin 0.018 uA | pin 1.81 uA (design review R24) |

With `vddd` at 1.08 V under 1.32 V of `vdda` the pin sinks 0.018 uA, as with equal supplies, and the `vdda` current is 1.7% below the equal-supply figure, where the third cut drew 10% more by crowbar current (design review R24). The power-down figure of 1.983 uA compares with 1.96 uA in the CI run of the third cut, since the bias alone draws 27 nA more in power-down (see the failures below), and it keeps 0.85% to the limit of 2 uA in this bench, whose window still reads 2 to 3% high (design review R27). The planted fault `tests/faults/mirror_width_per_finger.patch`, applied to a copy, still fails `full_scale_p` (0.2396 mA at tt).

`make pd_ramp` (`benches/pd_ramp.sp`, bias and schematic array at ff and 85 C, `vdda` at 1.32 V, `vddd` ramped from 0 to 1.08 V at 1 V/us, `pd` held low) shows the default. `pda` stays high until `vddd` reaches 0.511 V. Until then the pin sinks 18.1 nA and the bias draws 99.6 nA from `vdda`, the same as in power-down with `vddd` up, beside the array's 732 nA of leakage into its held outputs, and afterwards `vbn` settles at 0.4408 V as in operation.

## Design failures of the fourth cut

**Replica switched in its own source.** The first presets switched each replica diode in its source and its feed in the supply path, straight on the bias node. Whichever let go first moved the node: with the feed still on when the replica let go, `ng` rose to 0.549 V against a final 0.530 V and the output overshot by 10 to 14 LSB at `ff_hot`, and with the feed stopped 2 ns first, the replica pulled `ng` 30 mV down. Each replica now sits on a node of its own, and one gate per node ends the preset.

**`gt` and `pcas` left behind.** With presets on `ng`, `pg`, `vbn` and `vcas` alone, `gt` and the drained pin still charged at 10 uA through `xrin`, and `pcas` followed `pg` through `xrp` and was 48 mV high when the window ended at `ff_hot`, which starved the PMOS cascodes. The drained case took 149 ns against 128 ns with the reference running. The replica branches now carry copies of `xrin` and `xrp`, so `gt` and `pcas` are preset with their partners.

**Short replicas moved with temperature.** NMOS replicas of L = 1 um drew 7.3 to 8.8 times `xmi1` over the corners, and PMOS replicas of 0.25 um 4.3 to 5.0 times `xmp1`, so their feeds needed a wide margin. At L = 2 um (NMOS) and 0.5 um (PMOS) they stay within 3.5%.

**The worst corner of the feeds is a crossing.** Sized for 0.88 at `ff_hot`, the feeds reached 1.05 (`ng`) and 1.07 (`pg`) of their replicas at ff, -20 C and 1.32 V, because `gt` sits lower there and the switches conduct better. They are now sized at that crossing.

**MOS capacitor at vdda in power-down.** The window's capacitor first held `dly` at `vdda` through the sleep. Its 60 um2 of gate leaked 0.23 uA at `ff_hot` by tunnelling, and the bias drew 0.32 uA in power-down. The RC now charges from `pdab`, so the capacitor sits at `vss` in power-down.

**Output falling back after the window.** With one window for all nodes and every feed sized at about 0.9 at its worst corner, the output fell by 7.7 LSB at tt and 11.7 LSB at `ss_cold` just after the links opened, at 14 to 36% of full scale (`wake`, drained case). At the slow corners the `pg` and `pcas` preset, 10 pF behind 0.1 mA of feed, had not finished when the window ended, `pcas` stayed about 0.2 V high and starved the PMOS outputs, and `vbn` and `vcas`, preset further, fell back to what those outputs held. Doubling the `pg` replica and its feed, a larger drop in `xpqr`, a wider gate on `gt` and the `vbn` and `vcas` feeds at 0.77 of their replicas brought the fall at tt and `ss_cold` down to the clock feedthrough of 0.6 to 1.0 LSB (`wake` at the three corners), but at the slow, hot crossing (ss, 85 C, 1.08 V) the output still fell by 17.6 LSB with a wake of 197.8 ns (`wake --corner ss_cold --at temp=85`), because `ng` lands about 0.1 V low there and cannot hold the `pg` preset. Making the `pg` feed a copy of the NMOS 1:4 on the `ng` replica made the fall worse (15.3 LSB at `ss_cold` in a deck of the bias and array alone, not committed), because `vbn` and `vcas` then led `pg` further. What removed it was the second window: `pg`, `pcas`, `vbn` and `vcas` stay joined to their replicas until `ng` has come up.

**`pcas` held low.** With the later window and the larger `xpqr` drop of the previous fix, the output overshot by 3.2 LSB at ff, -20 C and 1.32 V in the bias-and-array deck, when `link2` opened. `pcas` was held 60 mV below final while `ng` was nearly final, so 60 uA instead of 40 uA ran through `xrp` into the PMOS diode and `pg` sat on the on side. `xpqr` is back at `xrp` over the replica's ratio, and the overshoot there is 0.03 LSB.

**Leakage of the links.** The off links leak from `ng`, `gt`, `pg` and `pcas` into their discharged replica nodes. With gates of 2 um at minimum L they moved full scale by -0.074% at `ff_hot` (DC run of the bias and schematic array). Narrower NMOS gates and PMOS gates at L = 0.3 um leave -0.063% there, -0.001% at tt and none at `ss_cold`. Narrower still, the drained pin charged too slowly at `ss_cold` and the output fell back after the window.

**Power-down leakage.** Every feed needs one device with `vdda` across it in power-down. With the switches stacked, the bias draws 99.5 nA from `vdda` in power-down at `ff_hot`, against 72.5 nA for the third cut (DC run of the bias and schematic array), most of it in the feeds and the logic of the two windows.

## Crossings

Each run is `make crossings`, which calls `signoff sim` for one crossing at a time, with the array extracted and the other blocks schematic. Every row that the benches hold was met.

| Crossing | fullscale | settling | other |
|---|---|---|---|
| ss, rsil high, 85 C, 1.08 V | 0.9800 mA | 1.74 ns | wake 167.9 ns, overshoot 0.27 LSB |
| ff, rsil low, -20 C, 1.32 V | 1.0108 mA | 1.02 ns | unit margin 50 mV |
| ff, rsil low, 85 C, 1.08 V | 1.0046 mA | 1.34 ns | powerdown 1.17 uA, pin 0.015 uA |
| ss, -20 C, supply 1.08 to 1.20 V | 0.9928 to 0.9993 mA | | unit margin 40 mV at 1.08 V |

The supply sweep moves full scale by 0.65% between 1.08 and 1.20 V, against the 0.2% that design review R2 asks of the PMOS leg. That is part of the corner shift that `signoff/pending` keeps under `bias:corner_shift`. The powerdown run at the low-supply crossing had the decoder in d_cosim.

## Real-number model

The model (`model/miyodac_model.sv`) takes its laws from block runs that the `model` bench makes at each corner, all plain decks under `benches/`: the 19 cell currents, the termination and the unit output conductance at DC (`spectrum_cells.sp`), one cell of each weight switched by its own driver from the clock with every drain held (`model_switching.sp`, on the shared body `cell_switching.spice`), the output time constant from a current step on each termination (`model_output.sp`), and the wake of the bias and array released from power-down (`model_wake.sp`). The transistor reference is `settling.sp` itself. `miyodac_measure` fits the laws and writes them into `miyodac_model_params.svh`, which the model includes (`iverilog -I`). Icarus 13 refuses unpacked array parameters ("sorry: unpacked array parameters are not supported yet"), so the include holds the scalars as localparams and the tables as initialized arrays.

Each side of each edge of a cell weight follows one law. Its current moves linearly over a ramp centred on the clock-to-switch delay, and what it draws beyond the ramp is two pulses that start at set times and decay exponentially, a feedthrough pulse from the gate edge and a recovery pulse from the tail. The two pulses together carry exactly the glitch charge of the block run, and their starts, time constants and split come from a least-squares fit of their output through the termination pole to the glitch's own output. A switching cell's tail also couples into the tails of the idle cells, and each coupled idle cell draws C V (p1 - p2) on its side, where C is the tail-to-tail capacitance that the model reads from the extracted array, and V with its two pulses is fitted per weight and direction to -C dV/dt of the switching tail. Every term has a closed form through the pole, so the outputs are exact at any instant, and so is the charge through each termination, which gives `spectrum` the mean over each period.

**The replayed glitch could not hold the difference.** The first model replayed each side's glitch in 50 ps bins and agreed on each output within 9%, but on the difference it was 31% fast at ss_cold and 58% slow at ff_hot (design review R28). Replaying the block run's currents exactly, with no fit at all, gave the same error (0.579 against 0.834 ns at ss_cold, array extracted, numpy on the waveforms of `model` and `settling`), so the bins were not the cause. A copy of the settling deck with every switch drain on its own probe showed the switching cells in the whole DAC drawing exactly what they draw in the block run, while the 14 idle thermometer cells carried a bipolar current that swung over 27 uA peak to peak on `outp` and 58 uA on `outn` at ss_cold. The drawn array runs the tail tracks side by side, with 43 fF from tm7 to tm6 and tm8 and 21 to 31 fF from tb3 to tm11 to tm14, all of them idle on `outn` at code 128, so the switching tails' swing of 30 to 57 mV moves the neighbours' tails. The block run had left the idle cells' drains on the held output, unprobed. With the idle cells' measured current added, the replay agreed within 1.2% on each output at the three corners, and within 2.0%, 7.3% and 2.5% on the difference at ss_cold, tt and ff_hot. The block run now probes the idle cells of each side, and the model carries the tail coupling above, whose fit leaves 6 to 7% of the idle cells' output unexplained.

**Coupling counted twice.** The first model with coupling added it between every pair of cells, also between cells that switch at the same edge, such as the binary cells, whose neighbouring tails share 8 to 23 fF and whose mutual coupling is already in their own block-run currents. The difference then settled 13% late at ff_hot, against 1.5% early in a numpy version of the same laws. Cells that switch together are now left out of each other's coupling.

**Run time.** Evaluated on a fixed 1 ps step, the closed forms took 206 s for one 106 ns step run in Icarus. The settling testbench now asks the model for its outputs only where it samples them, from 85 ns on, which takes 2.4 s.

Runs: `signoff sim signoff/miyodac.toml model --corner X`, array extracted, settling to 0.5 LSB of each output and of the difference.

| Corner | Output | Transistors | Model | Error | Model without the glitch pulses |
|---|---|---|---|---|---|
| tt | `outp` | 1.272 ns | 1.279 ns | +0.5% | 1.038 ns |
| tt | `outn` | 1.227 ns | 1.301 ns | +6.1% | 1.111 ns |
| tt | difference | 0.721 ns | 0.685 ns | -5.0% | 0.782 ns |
| ss_cold | `outp` | 1.530 ns | 1.596 ns | +4.3% | 1.381 ns |
| ss_cold | `outn` | 1.479 ns | 1.499 ns | +1.4% | 1.379 ns |
| ss_cold | difference | 0.943 ns | 0.990 ns | +4.9% | 0.984 ns |
| ff_hot | `outp` | 1.134 ns | 1.166 ns | +2.8% | 0.876 ns |
| ff_hot | `outn` | 1.089 ns | 1.142 ns | +4.8% | 0.946 ns |
| ff_hot | difference | 0.594 ns | 0.585 ns | -1.4% | 0.655 ns |

`model.settling_error_pct` is the worst of the three, 6.1%, 4.9% and 4.8% at tt, ss_cold and ff_hot. The transistor times differ from the earlier table because the binary cells now switch with the 16-unit cell (below): the difference settles later, 0.72 against 0.41 ns at tt, since its step no longer passes through the band early. The CPU time of a `model` run is 209, 207 and 206 s at tt, ss_cold and ff_hot (the whole `signoff sim`, with the array's extraction), against 271 s at tt before.

## Cell skew

The model took the binary cells' switching edges 66 to 94 ps after the 16-unit cell's, against the architecture's 20 ps typical and 30 ps at ss_cold (mean of both directions and both sides, from the block runs of `model` at the three corners, array extracted). The core netlist gave each binary cell a dummy pair of weight 16 - w with source, drain and body on `vss`. Such a device's channel sees the whole gate swing, while the switch's source follows its gate, so the dummy loads the driver more than the switch that it stands in for. Three cuts were run on copies of the switching block run, one corner at a time with ngspice (array extracted):

| Dummy pair of the binary cells | tt | ss_cold | ff_hot |
|---|---|---|---|
| 16 - w fingers of 2 um on `vss` (first cut) | +69 ps | +94 ps | +66 ps |
| 16 - w fingers of 2 um on the cell's own tail | +75 ps | | |
| none | -75 ps | -79 ps | -64 ps |
| 16 - w fingers of 1 um on `vss` | -7 to -1 ps | -1 to +11 ps | -3 to +4 ps |

On the cell's own tail the dummy's channel charge has to come from the small cell's own current, which delays the edge that turns on. Interpolated between none and the first cut, the zero lies at 0.45 to 0.59 of the full width at every weight and corner, so the dummy's fingers are now half the switch's width. The dummy pair moved into the switch's file as the subcircuit `miyodac_switch_binary`, so that the skew bench and the model's block run take the cells' load from the same place as the core. The `skew` bench, `benches/skew.sp` on the same shared body, measures the delays as the model takes them and gives 6.7, 13.1 and 3.5 ps at tt, ss_cold and ff_hot (`signoff sim signoff/miyodac.toml skew --corner X`, array extracted, 42, 30 and 29 s of CPU). The rows `cell_skew` (20 ps at tt and ff_hot) and `cell_skew_slow` (30 ps at ss_cold) hold it. The driver is unchanged.

The planted fault `tests/faults/binary_dummy_left_out.patch` leaves the dummy pair out. On a patched copy, `skew` gave 75.7 ps at tt and 64.9 ps at ff_hot, so `cell_skew` fails.

## Spectrum and the model's linearity

`spectrum` runs at each mismatch seed the DC run of the cells, the transistor 256-code sweep of `linearity`, and the switching and output block runs of the model bench, then the model on the 256 codes and on a 4,096-sample record of 41 cycles. `sfdr_dbc` is taken from the mean of the differential output over each period, which holds the ramps, pulses and coupling, and `sfdr_static_dbc` from the output settled at the end of each period. On seeds 1 and 2 at tt the two were 63.8 and 66.4 dBc with the dynamic terms and 64.0 and 67.0 dBc settled, against 67.4 dBc for the ideal codes (`signoff sim signoff/miyodac.toml spectrum --corner tt --samples 2`, array extracted). The settled model's DNL and INL agree with the transistor sweep within 0.000026 and 0.000097 LSB at every code, which checks that the model's output is the sum of its cell currents with the output conductance. The rows that hold this are named for that superposition and bounded at 0.001 LSB. A seed costs about 84 s of CPU, against about 42 s before the switching and output runs: 13 s for the cells, 29 s for the sweep, 29 s for the switching run and 13 s for the output run, each run alone at tt.

The planted fault `tests/faults/tm7_unit_without_via.patch` leaves out the via of one unit of cell tm7, so that cell steers 15 units. On the same two seeds, on a patched copy rebuilt with `make layout`, it gave a model DNL of 0.82 and 0.98 LSB and an INL of 0.51 and 0.66 LSB, so the row `model_dnl` still catches it.

## Logic bench

The logic bench follows the decoder and the model with a copy of its own, clocked on the falling edge for the register and the rising edge for the cells. It allows exactly the cycle that the architecture allows after a release of `pd`: the register until the next falling edge after a release with `clk` low, and the cells until the next rising edge after a release with `clk` high. In Icarus, with no gate delays, the release edge of NOR(clk, pd) gives either the held code or the new one, never X, so the X seen in d_cosim (design review R13) is covered there by `wake`, and here by allowing any value in that cycle. The code changes in the cycles of entry and release, so the register and the cells hold different codes through power-down. Without that, a model whose cells kept clocking in power-down passed.

In Icarus 13, `$isunknown({a, b})` can be true when every bit is known (`q = 4'b0101; if ($isunknown({q, 1'b0}))` takes the true branch), so the testbenches test a reduction XOR against `1'bx` instead.

Slips tried on copies of the decoder, with the ideal parameter file (Icarus):

| Slip | failures | reset_unknowns |
|---|---|---|
| `>=` in the thermometer compare (the planted fault) | 29,017 | 0 |
| two binary bits swapped | 14,834 | 0 |
| register clock without `pd` | 4,066 | 0 |
| code not gated by `pd` | 1,570 | 0 |
| register on the rising edge | 30,050 | 0 |
| `b` not reset | 43 | 26 |

## Decoder through the stock flow

`flow/run_flow.py` takes the decoder through the stock flow on sg13g2_stdcell at 100 MHz (`make flow`, into `build/flow`), with the slow and fast corners, a 5% derate, `DONT_BUFFER_PORTS` and plain fill cells. It then checks that every code pin drives exactly one NAND input and `clk` exactly one NOR input, and that no decap cell was placed. The `flow` bench reads that result, because `powerdown` needs the routed netlist from `make` anyway and a second flow run would cost CI about a minute.

The platform's power grid wants a core of 100 um or more and stopped with PDN-0185 on this block, so `flow/pdn.tcl` is a grid of our own. The flow's `make drc` pipes KLayout through `tee`, which hides a crash, so the script runs the kit's deck itself and reads its report strictly. The deck runs with its density rules off, because they are global and 800 um window rules that belong to the chip's fill, and on a 59 um block they report 15 items that say nothing of it. This OpenSTA's `report_worst_slack` has no `-corner`, so the slack is read from `report_checks` per scene.

**Decoder leakage at ff_hot.** With the first routed decoder (19 flip-flops behind the decode) as transistors, `powerdown` gave 2.09 uA at `ff_hot` against 2 uA (100 cycles, schematic bias). The decoder alone leaked 0.78 uA with everything still (its own deck, not committed), against the 0.1 uA that the plan had read from the fast Liberty, which is characterised at -40 C. The 19 `sg13g2_dfrbpq_1` took about 0.46 uA of it at 21 to 26 nA each, and `dfrbpq_1` is already the library's reset flip-flop with the least leakage. The register now holds the eight gated code bits and the thermometer decode sits behind it, which leaves 8 flip-flops and 49 cells. `powerdown` then gave 1.82 uA at `ff_hot` (`signoff sim signoff/miyodac.toml powerdown`, array extracted), with 0.15 uA at tt and ss_cold.

**Power-down run time.** The routed decoder's 792 devices made `powerdown` about 15 times slower, 18 minutes at tt against 73 s with d_cosim. The number of time points hardly changed (20,060 against 16,094), and a decoder-only run spent 116 of its 134 s loading the matrix, so the cost is the device evaluation itself. Removing the wire capacitances changed nothing. The bench now averages 20 whole cycles from 200 ns after `pd` rises instead of 100. On the 100-cycle run at `ff_hot` the first 20 cycles read 2.15 uA against 2.09 uA for all 100, because the bias leakage is still falling, so the shorter window reads high. A run now takes about 11 minutes at the slowest corner.

**Decoder power.** The decoder's active power in the `sine` figure comes from the flow's power report at the typical Liberty, with each code pin's toggle rate and duty taken from the sine's codes, because a transistor run of the decoder for one sine period would take longer than a quarter of the sine. The report gives 0.075 mW, 77% of it in the eight flip-flops.

## Bench slips of the model benches

The first cell-current deck of `spectrum` printed its probe currents with `$&i(...)` inside `echo`, which ngspice does not expand, and kept a gate level in a vector that the next `op` put out of reach in a new plot. The currents are now copied into a vector first, and the gate level into a shell variable. The first logic bench checked for unknown outputs on every change of `t` or `b`. Once the decode sat behind the register, `b` changed a delta cycle before `t`, and the check saw a decoded `t` that was still X at reset (1 failure in `logic`). It now checks 1 ps after the change.

In Icarus 13, `cell` (from the Verilog configurations) and `before` are keywords, and the first model with its laws did not compile with them as names. A test of the model's charge first compared it with the trapezoid integral of its own current at 2 ps samples and failed by 3e-19 C, which is the trapezoids' error where a pulse starts and the output has a kink. The model's charge agreed with its closed form within 2e-23 C, and the test now samples at 1 ps and allows 1e-18 C.

## Array placement and the drop along its rails

**Bowl from the switching order.** The first placement split every thermometer cell between an outer and an inner row pair, but took the outer row pair in switching order from the outside in, so the cells' mean squared row offset fell from 62.5 rows squared (`tm0`) to 18.5 (`tm14`). The layout note claimed that a bowl would hit all fifteen cells alike, and it did not. Computed from the placement with the functions of `layout/miyodac_placement.py`, a 1% bowl added 0.089 LSB of INL, a 1% bowl in y alone 0.153 LSB and a saddle 0.034 LSB (design review R25). The outer and inner row pairs are now paired from both ends, each row splits into three column groups whose offsets sum to zero, the binary cells left the centre row, and the sequence alternates cells above and below the mean. The six figures are now 0.013 LSB or less (`python3 layout/miyodac_placement.py`, which prints them as `make layout` does), where the architecture allows 0.05 LSB for each of the bowl and the two gradients. `doc/array_layout.md` has the definitions and the table.

**Rail and gate-line drop.** CI extracts capacitance only, so these runs used a copy of `signoff/miyodac.toml` with `parasitics = "rc"` on the array cell, and `signoff sim COPY linearity --corner tt --samples 0`, which runs the sweep once without mismatch, so that what it prints is systematic. The same run with capacitance only gives an INL of 0.00008 LSB and a DNL of 0.000004 LSB on the present layout.

| Layout | DNL | INL | CPU of the run |
|---|---|---|---|
| first placement, one `vss` label on the left side of the tie ring | 0.063 LSB | 0.092 LSB | 9 min (1 min extraction) |
| `vss` strapped on both sides, 0.3 um `vbn` trunk fed at its top | 0.0093 LSB | 0.0154 LSB | 24 min (17 min extraction) |
| the same with a 3 um `vbn` trunk fed at mid-height | 0.0075 LSB | 0.0149 LSB | 25 min |
| the diode's drains on a Metal3 force line per row | 0.00085 LSB | 0.00078 LSB | 24 min |

The first row bears out the hand calculation of design review R25, which gave about 0.12 LSB for the single label. With both straps, the INL still stood at 0.015 LSB, above the architecture's 0.01 LSB. An operating point of the extracted array alone (its own deck on the extracted netlist, 200 uA into the diode, outputs at 0.5 V, not committed) gave each unit's gate and source voltage. With both straps, the sources spread by only 27 uV, worth 0.0001 LSB. The gates spread by 2.8 mV, highest in the top row, because the diode's 200 uA ran down the 0.3 um `vbn` trunk from its label at the top (about 29 ohm). The wide trunk fed at mid-height removed that, but left 0.33 mV along the rows: the diode's drains hang on the gate lines, so each row's diode current runs along the 0.24 um Metal2 line that also sets the gates, and rows with fewer diode units (those that hold a binary cell) droop less. That pattern follows the rows, which the cells share unequally, so it was still 0.0136 LSB. The diode's drains now reach the trunk on a Metal3 line of their own in each row, and the gate lines carry no current. The gates then spread by 61 uV (the same operating point, worth 0.0007 LSB), and the sweep gave the last row of the table, below the 0.01 LSB that the architecture asks.

Magic's resistance extraction of the strapped array takes about 17 minutes, against one minute for the first layout, and the sweep on its netlist takes about 7 minutes, against 35 s with capacitance only. Neither fits CI, which is why it is a recorded run.

**The model under a bowl.** `spectrum` also prints `model_bowl_inl_lsb`, the model's worst INL at the seed after every cell current is scaled by the mean of a 1% bowl over its units, taken from the placement module. Over the 20 seeds at tt (`signoff sim signoff/miyodac.toml spectrum --corner tt`, array extracted) it moved each seed's worst INL by -0.010 to +0.009 LSB, to at most 0.450 LSB against 0.452 LSB without it. A stretch row prints it against the specification's 0.5 LSB and a goal records the worst.

**Planted LVS fault.** `tests/faults/lsb_drain_on_tb1.patch` dropped the centre unit's drain via one track low onto `tb1`. The centre row now holds only the `tb0` track, so the patch now runs that track to the `tb1` trunk, one trunk short of its own, which again gives `tb1` three units and `tb0` none.

## CI time

The first CI run with the model, spectrum, logic, flow and routed decoder took 43 minutes on 8 cores, and `wake` ran past its 15-minute time-out at every corner, because the command benches each start several ngspice runs and the machine ran at a load of about 13. `wake` may now take 30 minutes, and the next run on a clean clone took 39 minutes and passed both configurations. The third cut of the bias leaks more in power-down than the second, so `powerdown` gave 1.96 uA at `ff_hot` in that run, against 1.82 uA with the second-cut bias and the same decoder. The CI time stays in `signoff/pending` against its 30-minute aim.

## Launch race between the decoder and the cell flip-flops

The decoder launches on the falling edge of `clk`, and each driver's master latch opens on that same edge (`ckb` rises) one inverter before its slave closes (`ck` falls). A decoder output that changed inside that overlap could pass to the switch half a cycle early (design review R26). The `launch` bench runs the routed decoder on the kit's cell SPICE into the 19 drivers and switch pairs, with ideal tail currents in place of the array and bias, on ten codes that move every decoder output both ways. It reads the switch gates 0.5 ns before each falling and each rising edge against the expected code, and takes the margin as the time from a driver's slave closing to its decoder output crossing half of `vddd`.

Runs: `signoff sim signoff/miyodac.toml launch --corner ff_hot` and `--corner ss_cold`, schematic drivers and switches, routed decoder.

| Corner | Wrong codes | Margin | Decoder delay after the master opens | Overlap |
|---|---|---|---|---|
| ff_hot | 0 | 183 ps | 228 ps | 45 ps |
| ss_cold | 0 | 443 ps | 539 ps | 97 ps |

The margin is well above the 50 ps at which the cells or the register would need retiming, so neither was changed. A row of our own holds the margin at 50 ps or more at both corners.

## Power-down figure once settled

The first `powerdown` bench averaged 20 cycles from 200 ns after `pd` rose, while the `vdda` share was still falling (design review R27). The bench now stops the clock low at 61 ns for a sleep of 2 us, where the solver takes longer steps, then runs the clock and codes again and takes windows of four whole cycles. The figure is the larger of the first two consecutive windows that agree within 2% or within 50 nA, and the bench fails when no pair does. The 50 nA (2.5% of the power-down row) is the resolution of a clocked window: at tt the current is below 0.1 uA, and windows of the same code pattern read 0.093, 0.070 and 0.093 uA, because the solver's error on the charge of the code pins' switching is of that size.

With the clock stopped, the current at `ff_hot` fell from 1.86 uA (0.3 to 0.5 us) to 1.79, 1.76 and 1.75 uA over the following half microseconds. The first clocked run used a code that moved pseudo-randomly, and its windows read 1.72, 1.78, 1.68, 2.01 and 1.72 uA, because the code pins' first gates draw current as they switch and each window saw other codes. The codes now alternate between 0 and 255, so every pin toggles every cycle and every window sees the same pattern. The windows then read 1.812, 1.809 and 1.800 uA (`signoff sim signoff/miyodac.toml powerdown --corner ff_hot`, array extracted, routed decoder, third-cut bias), which leaves 9% of margin where the old window gave 1.96 uA. The guard that checks that code 255 reached the outputs before power-down used `>` in a `let`, which ngspice takes as an output redirect, so it wrote a file named `0.08` and checked nothing. It now compares with `gt`.

## Power-down at split supplies

`powerdown_split` runs the macro with the decoder in d_cosim at code 0, so no decoder output is high while `vddd` moves away from the bridges' fixed level. With `pd` high and the clock stopped it holds four phases of 1 us: both supplies at 1.32 V, `vddd` down to 1.08 V, `vdda` down to 1.08 V, and `vddd` back to 1.32 V, and takes the last 200 ns of each. The bench reference's supply follows `vdda`. Before the level shifter, at `ff_hot` (`signoff sim signoff/miyodac.toml powerdown_split --corner ff_hot`), the pin sank 1.81 uA with `vdda` at 1.32 V and `vddd` at 1.08 V, against 0.018 uA with equal supplies, and the `vdda` current rose by 8.0%, from 0.923 to 0.997 uA. This is design review R24 as measured.

At `ss_cold` every phase draws only 12 to 59 nA from `vdda`, and that current still falls after each supply step because floating nodes relax slowly in the cold, so the first run refused its own phases as unsettled, and the split phase read 80% below the equal one only because it came later. Halves of a phase within 50 nA, as for the windows of `powerdown`, now count as settled, the pin row holds at every corner, and the 5% row on the `vdda` current holds at `ff_hot`, where leakage sets the current. At tt the phases drew 24 to 102 nA and fell in the same way (`signoff sim ... powerdown_split --corner tt`), and phases of 500 ns did not settle even at `ff_hot` (1.00 and 0.97 uA in the two halves of the first phase), so the phases stay at 1 us. With the presets and the level shifter in the bias, the first phase of 1 us read 0.950 uA against 0.899 uA with `vddd` at 1.08 V, 5.3% apart, because the current was still falling from the entry into power-down, so the first phase now lasts 2 us. The run then gave 0.921 and 0.890 uA at `vdda` 1.32 V and 0.883 and 0.893 uA at 1.08 V, a worst shift of 3.4%, and the pin sank 0.018 uA in every phase (`signoff sim ... powerdown_split --corner ff_hot`, array extracted, 8 min of CPU).

**Split supplies from an operating point.** One attempt ran each supply pair as its own operating point in one deck, with a `.control` loop that altered the supplies and ran a short transient for each. The second transient lost the d_cosim decoder ("mismatched co-simulator counts 11/0"), and the first started from an operating point where the driver latches sat with both switch gates high and drew 0.6 mA from `vddd`, because the `.nodeset` lines on the latch nodes were refused. The bench keeps the single transient with stepped supplies.

**Bench slips of the new benches.** The first `launch` deck named the driver nodes as `xdrv_$cell.ck`, which ngspice does not expand, and its first measurement refused every sample time as an empty window. The deck now writes `xdrv_{$cell}.ck`, and a sample only has to lie inside the record.

## Flow checks

The `flow` bench ran the platform's minimal DRC deck from the flow's own result and judged staleness by file times (design review R30). `make flow` now writes a manifest with the SHA-256 of each flow source, taken before the run, and of each result that the benches read. The bench refuses a result whose sources or files differ from it. It then runs the kit's full KLayout deck (`run_drc.py`, main and maximal rule sets) on the routed GDS, without the density rules, which are windowed rules of the filled chip and say nothing of a 59 um block. The deck found no violation and took about 30 s (`signoff sim signoff/miyodac.toml flow --corner tt`).

The logic bench now prints how many checks it made and the number that its stimulus plans, two for every clock cycle that the stimulus waits for, and fails when it made fewer. It made 11,857 checks against 11,770 planned, the difference being the extra check after each release with `clk` low.

## Solver step

ngspice caps the step at the print step when no maximum is given, so the whole-DAC decks that print at 100 ps took at least ten steps per nanosecond between clock edges. `codes` at tt took 399 s of CPU with that cap and 311 s with the step capped at 1 ns, and its worst error moved from 0.00438 to 0.00429 LSB (`signoff sim ... codes --corner tt`, both under load, array extracted). `codes`, `sine` and `wake_step` now cap the step at 1 ns.

## The missing-via fault moves to the array's own configuration

The planted fault `tm7_unit_without_via` was caught by `model_dnl`, which reruns `spectrum` over its 20 seeds. With the switching laws taken at every seed, a seed costs about 130 s of CPU in four ngspice runs, so the fault alone would have added some 44 CPU minutes to CI. The skew fault now stands for the circuit fault that moves a figure of the model, so the layout fault is caught by a row of our own on the drawn array instead: `array` prints the largest difference of a cell's current from its weight, in units of full scale over 255, without mismatch, and `array_cell_weights` holds it at 0.25 LSB. The extracted array gives 2e-14 LSB at tt, and the patched copy 0.94 LSB (`signoff sim signoff/miyodac_array.toml array --corner tt`, on a copy with the patch applied and `make layout`).

## Crossings of the fourth-cut bias

`make crossings` ran once more with the presets, the level shifter, the narrowed dummy pairs and the new placement (array extracted, other blocks schematic, 79 CPU minutes over 25 minutes). Every row held.

| Crossing | fullscale | settling | other |
|---|---|---|---|
| ss, rsil high, 85 C, 1.08 V | 0.99236 mA | 1.69 ns | wake 197.8 ns (worst of the four cases), overshoot 0.32 LSB, unit margin 42 mV |
| ff, rsil low, -20 C, 1.32 V | 1.0065 mA | 0.98 ns | unit margin 49 mV |
| ff, rsil low, 85 C, 1.08 V | 1.0014 mA | 1.30 ns | powerdown 1.620 uA settled, pin 0.015 uA |
| ss, -20 C, `vdda` and `vddd` each 1.08 to 1.20 V | 0.99356 to 0.99759 mA | | unit margin 40 mV at 1.08 V |

The supply sweep now steps the two supplies apart as well, and full scale follows `vdda` by about 0.35% over 0.12 V and `vddd` by about 0.07%.

## CI time by bench

The CI run of the present circuit on a clean clone took 76 minutes on 8 cores: about 3.5 minutes to build the decoder, the layouts and the flow's netlist, 2 minutes of pytest, under a minute for the five block configurations, 64.7 minutes for the benches of `signoff/miyodac.toml` and 7.6 minutes for its three faults. The table sums, for each bench, the time from the start of each ngspice run to its last file in the CI run's folders. The machine ran at a load of about 20 for most of the run, so these sums are well over the CPU time of the same runs alone, which the last column gives where a bench was run alone with `signoff sim` at one corner.

| Bench | Runs | Sum of run times in CI | One run alone |
|---|---|---|---|
| `wake` | 3 corners x 4 cases | 246 min | 6 to 10 min a corner, its four cases in parallel, beside other runs |
| `spectrum` | 20 seeds x 4 decks | 237 min | about 200 s a seed (earlier revision) |
| `powerdown` | 3 | 87 min | 9 min at ff_hot (earlier revision) |
| `sine` | 4 quarters | 76 min | not run alone |
| `linearity` | 30 | 44 min | about 35 s (earlier revision) |
| `codes` | 3 | 41 min | 5.2 min at tt (earlier revision) |
| `model` | 3 x 7 decks | 39 min | about 8 min at ss_cold, beside two other runs |
| `powerdown_split` | 3 | 34 min | 8 min at ff_hot (earlier revision) |
| `wake_step` | 3 | 30 min | not run alone |
| `settling` | 3 | 28 min | about 4 min at ff_hot, beside another run |
| `fullscale` | 3 | 11 min | about 1 min (earlier revision) |
| `launch` | 2 | 11 min | 3.3 min (earlier revision) |
| `skew`, `mirror`, `flow`, `logic` | | 4 min | |

The extracted blocks made every transistor run longer than with the schematics: the benches of the earlier table summed about 490 minutes in the CI run before the blocks were drawn and 857 minutes now (887 with `wake_step`, which that table did not list), and CI went from 48 to 76 minutes. `wake`, `spectrum`, `powerdown` and `sine` take two thirds of it. `ci:time` stays listed.

## Model agreement after the new placement and bias

The model's runs in its own section were made before the array's new placement and the fourth-cut bias were merged. In the CI run with both, `model` gave 6.1% at tt and 4.0% at ss_cold, but 16.7% at ff_hot, on the difference: 0.471 ns for the model against 0.565 ns for the transistors, where it had been 0.585 against 0.594 ns, and 10.0% on `outn` (1.227 against 1.115 ns). The row still holds, with less margin at ff_hot. The new placement changes which tails run beside each other, and so the tail-to-tail coupling that the model reads from the extracted array, which is the likely cause, but this was not traced further here.


## Delay of the drawn driver

Drawn and extracted (capacitance only), the driver first took 435 to 445 ps from the clock edge to the crossing of `gp` and `gn` at tt, against the 0.4 ns that the settling budget gives the flip-flop and driver, and 676 to 690 ps at ss_cold against 0.7 ns (crossing bench of `signoff/miyodac_driver.toml`). One-off runs of the crossing deck on the extracted netlist, with the inner nodes probed, split the rising edge at tt. `ckb` fell 56 ps after `clk`, `ck` rose 98 ps after that, the fast inner node crossed mid-supply at 267 ps and the slow one at 373 ps, and the gates crossed at 445 ps. The slow node cannot rise before the fast one has fallen, because its keeper NMOS holds it low until then, so the whole edge runs in series through `ck`. With the widths edited in the same extracted netlist, the delay at tt became 402, 391 and 381 ps with `xckp` at 1.0, 1.2 and 1.5 um instead of 0.6 um, and 432 ps with both clock-gate NMOS at 3 um. Faster inner and output stages did little and cost crossing: 441 ps and a crossing of 0.933 with the output NMOS at 0.9 um, 432 ps and 0.925 with the slow inner PMOS at 0.6 um, 435 ps with the clocked inner NMOS at 1.5 um.

**First attempt: a stronger clock stage.** `xckp` went from 0.6 to 1.2 um, `xckgn2` from 2 to 3 um and `xckn` from 0.3 to 0.6 um, and the layout was redrawn from the schematic, 1 um taller for `xckgn2`. The extracted delay is 375 to 384 ps at tt, 581 to 597 ps at ss_cold and 267 to 273 ps at ff_hot, with the crossing at 0.948, 0.960 and 0.929 of vddd (`signoff run signoff/miyodac_driver.toml`, SIGNOFF PASS), so the budget is met at both of its corners. `xckgn2` and `xckn` hold no voltage across their channels in power-down, but `xckp` holds all of `vddd`, and a single-driver transient at ff_hot with `pd` high, the clock running and `d` held low or high gave 17.7 and 20.5 nA against 16.4 and 19.1 nA before, about 26 nA more for the 19 drivers. `xckp` at 1.5 um with the same other two widths gave 373 ps but 1.9 nA more a driver (edited netlist), which is why it stayed at 1.2 um. The wider `xckn` also shortened the overlap of master and slave at the falling edge, so the `launch` margin rose from 119 to 136 ps at ff_hot and from 298 to 336 ps at ss_cold, with no wrong code. The figures of the macro benches are under Results in the cell driver layout note. No second attempt was needed.

## Drawing the switch pairs, the driver, the termination and the bias

Each of the four blocks is drawn by its own KLayout script and signs off alone in its own configuration, with the layout notes beside it in the documents folder. These are the failures met on the way, in the order they came.

**Switch pairs.** The first DRC pass failed on gate contacts that stuck out past a poly bar drawn too short, on column and rail contacts that merged into contact bars, on a bottom-rail implant box whose y coordinates were swapped so that it collapsed to zero height, and on the 4-unit cell's tail via row, which lacked Metal1 end enclosure. All four were drawing slips, fixed in the script. LVS then caught a dummy widened on the `gp` side only. With the five cells extracted, `cell_skew` gave 23.9 ps at tt against 20 ps, the binary cells early. Magic makes every finger a device of its own, and the kit's model switches one device of `ng` fingers faster than `ng` single fingers with the same junction areas: splitting only the schematic's devices into single fingers moved the skew from 6.2 to 35.4 ps (ngspice on a copy of the `skew` run's deck at tt). The dummy fingers went from 1 um to 1.3 um, set on the extracted cells, which gave 4.5, 14.6 and 5.1 ps at tt, ss_cold and ff_hot. The schematic view now reads 28.8 ps at tt, so the skew rows hold on the extracted cells only, which are what every bench simulates.

**Driver.** LVS first found the sources of the 0.15 um NMOS open, because the rail strip started 20 nm below the PCell's source strip; it now overlaps it. DRC found `pSD.b` notches between the PMOS PCells' own implant pieces, closed by one pSD box over the whole PMOS row, and an `M1.b` notch between the keeper drains' via pads on neighbouring tracks, closed by merging the pads. The first floorplan put each half's output inverter beside its own inner stage, so `pi` and `ni` ran the whole cell on neighbouring tracks with 3.4 fF between them, which counts twice because the two nodes move in opposite directions. The `skew` bench then gave 784 ps from the clock to the 16-unit cell's switching, against 396 ps for the schematic. Each side now holds an inner stage with the output inverter that its node drives, so `pi` and `ni` share one track. With unequal wiring on `pi` and `ni` the crossing differed between edges (0.943 against 0.923 of `vddd`), which the shared track also removed. The master latch's storage node `ma` first ran beside `ck`, whose rise lifted a stored 0 by 0.18 V (against 0.02 V in the schematic), and it moved to another track. The delay from the clock to the crossing then missed its budget at tt, which the section above records.

**Termination.** The straight rsil bar passed DRC and LVS at the first run.

**Bias.** The first DRC run gave 87 `pSD.b` errors, from PMOS pieces placed 0.6 um apart with 0.24 um between their implants and from a doubled tie, fixed with 0.7 um gaps and no tie beside another tie. It also gave 38 `LU.a` errors, because the PMOS rows had ties only at their ends and some fingers sat more than 20 um from one. A tie now comes at least every 12 um, and in the PMOS mirror at slot boundaries symmetric about the centre so that the centroids stay exact. The first floorplan gave every net its own track in every channel and was 278 um tall. Sharing lanes between nets whose spans leave room, regrouping the rows by function and dropping the supply columns at the block edges brought it to 154 um. `xmp1`'s 10.035 um fingers were expected to get no contacts, since the trap is known for fingers that are no multiple of 10 nm, but that applies only under 0.3 um, and the PCell draws them with the same contacts as 10 um fingers.

**Probes of renumbered devices.** `fullscale` read the Vdsat of the bias's PMOS mirror and of the 16-unit switch by device name, which an extracted netlist renumbers. It now reads replicas of those devices in the bench, each biased by copies of the node voltages of the macro, so the figures are the same, and a test keeps the replicas at the schematic's sizes.

## Clock feedthrough of the drawn driver

The CI run with all five blocks extracted (capacitance only) failed three benches that had passed with the driver from its schematic: `settling` and `wake_step` gave 5.17 ns at ff_hot against 5 ns, `wake` stopped at tt and ff_hot because an output left its 1 LSB band in the final window, and `model` stopped at ss_cold because 2.38e-16 C of a cell's glitch fell after the fit span. All three are the same fault. At every clock edge, with the code held, the switch gates of all 19 cells are kicked by a few millivolts, and the off switches pass the kick to the outputs through their gate-drain capacitance: at code 255 `outn` swung by +1.08 and -0.89 LSB at each rising edge (`wake` at tt), and at code 128 both outputs moved by about 0.5 LSB at each falling edge (`settling` at ff_hot). The extracted driver couples `ckb` and `ck` to `gn` by 0.15 and 0.06 fF, `ma` by 0.15 fF, and `pi` to `gn` by 1.27 fF, where the gate contact and drain of the output inverters ran up the channel 0.3 um apart.

A one-off deck (one driver holding its data, a 16-unit pair of kit devices, drains on an ideal source, ff_hot) measures the off switch's current kick: 2.0 uA peak with the schematic driver and 3.8 uA extracted. Deleting wiring capacitors from the extracted netlist gave 3.0 uA without those from `ck` and `ckb`, 2.8 uA without `pi` to `gn`, 1.6 uA without both and `ma`, and 0.73 uA without any.

**First attempt: the clocked devices at the rails.** Putting the clocked device of each inner stack next to the rail and the data device next to `pi` and `ni` cut the schematic's kick from 2.0 to 0.7 uA, but only from 3.8 to 3.3 uA extracted, and it fixed `settling` at ff_hot (1.34 ns). `wake` still failed at tt (1.03 LSB in the final window), and the `model` fault grew to 4.46e-16 C, because with the data device next to `pi` each data change during the hold shares the inner node's charge with the floating stack node. It was taken back.

**Second attempt: the layout and the output NMOS.** The output inverters now take their gate contact beyond the source, which brought `pi` to `gn` from 1.27 to 0.87 fF, and their NMOS went from 0.7 to 1.5 um, which holds a low gate harder. The crossing falls to 0.918 (tt), 0.942 (ss_cold) and 0.881 (ff_hot) of `vddd`, still above 0.85, and the delay is 374, 585 and 265 ps (`signoff run signoff/miyodac_driver.toml`, SIGNOFF PASS). The kick is 2.8 uA. `settling` at ff_hot gives 1.17 ns (`signoff sim` on that bench alone), but `model` at ss_cold still stops on 2.53e-16 C of late glitch. `wake` at tt still stops: the 1.5 um NMOS brought `outn` at code 255 to +0.71 and -0.64 LSB in the final window, but `outp` now dips by 1.10 LSB, where it dipped by 0.86 LSB before (`signoff sim` of `wake` at tt, all four cases alike). The wider NMOS adds gate-drain capacitance from `ni` to `gp`, and `gp` is the gate of the switches that conduct at code 255. The whole CI run with this driver (clean clone, empty HOME) then passed `settling` (1.35, 1.66 and 1.17 ns at tt, ss_cold and ff_hot) and `wake_step`, and every block's own configuration, but `wake` stopped at tt and ff_hot on `outp` in the final window, `wake` at ss_cold took 222.6 ns against 200 ns, and `model` at ss_cold stopped on 2.53e-16 C. The settled power-down current at ff_hot read 1.888 and 1.890 uA in its two windows. `signoff/pending` lists the fault as `driver:clock_feedthrough`. A further attempt would shield `gn` and `gp` from `ckb`, `ck` and `ma`, which the single-kick deck puts at about half the remaining kick.

**Third attempt: the clock tracks kept away from the switch gates and the inner nodes.** The one-off deck was extended with a 100 fF tail node and the termination's 0.2 ns (100 ohm, 2 pF) applied to each probe current, scaled to the whole array at code 255; it reads the current kick of the conducting side, which sets `outp` at code 255, in LSB. With the second driver it gave -1.91 LSB at tt against -1.03 with the schematic driver, and zeroing capacitors in the extracted netlist showed three parts of about equal weight: `ck` and `ckb` on `gn` and `gp`, `ck` on `pi` and `ni` (1.0 and 1.28 fF), and the rest. Two layout changes followed. The clocked devices of the inner stage (`xpip2`, `xpin2`, `xnip2`, `xnin2`) now take their gate contact beyond the source, as the output inverters do, which keeps the `ck` and `ckb` columns away from the `pi` and `ni` drain columns. And the track table gained two tracks: the switch gates have a track of their own with one free track between them and `ckb` across the pi and ni sides, and the keepers' cross connection `ni~`, which ran 3 um beside `ck`, moved up with a free track below it; the stack nodes `pis` and `nis` share the track of `pi~`. Extracted, `ckb` couples 0.072 fF to `gn` and 0.064 fF to `gp` (from 0.155 and 0.143), `ck` 0.37 fF to `pi` and 0.47 fF to `ni`, and `ckb` 0.11 fF to each (from 0.34 and 0.32). The one-off deck then gives -1.16 and +1.12 LSB at tt, -1.09 and +1.00 at ff_hot (the schematic driver: -1.09 and +1.04) and +1.48 and -1.18 at ss_cold (schematic: +1.14 and -1.01). The driver's own configuration ends SIGNOFF PASS with the crossing at 0.928, 0.949 and 0.893 of `vddd` and the delay at 369, 575 and 261 ps (tt, ss_cold, ff_hot); the cell grows from 24.64 x 13.32 to 24.64 x 14.32 um. With this driver extracted, `signoff sim` of `wake` gives 177.6 ns at tt, 172.7 ns at ss_cold and 177.6 ns at ff_hot, all four cases alike, with `outp` within +0.66 and -0.61 LSB of its final level in the final window at ss_cold and +0.55 and -0.77 LSB at ff_hot (read from the runs' `wake.dat`); `model` at ss_cold agrees within 4.7% with no late glitch; `settling` at ff_hot gives 1.18 ns. The second attempt's `wake` at ss_cold, 222.6 ns, was this fault: the kick kept `outp` outside its band until late. Moving the tracks 0.3 um further from the NMOS contact row took the one-off deck's ss_cold figure to +1.30 but left ff_hot at -1.07, so it was not kept. The clock feedthrough that remains is the schematic driver's own, about 0.8 LSB on `outp` at ff_hot in the final window.

## Schematic to extracted

The table sets each figure of the CI run before the driver, switch pairs, terminations and bias were drawn (the array extracted, the other blocks from their schematics with estimated wire loads) beside the whole CI run once all five were drawn (before the repair of the wake at the slow, hot crossing, in the last section), in which every bench simulates all five blocks extracted (capacitance only, clean clone, empty HOME, SIGNOFF PASS on every configuration). A move over 10% has its cause below the table.

| Figure | Before the blocks were drawn | All five extracted | Move |
|---|---|---|---|
| Full scale per output | 0.9936 to 1.0074 mA | 0.9936 to 1.0074 mA | none |
| Full scale over 30 mismatch samples | 0.9843 to 1.0125 mA, sigma 0.77% | 0.9856 to 1.0211 mA, sigma 0.86% | sigma +12% |
| Worst \|DNL\|, \|INL\| (30 samples) | 0.224, 0.426 LSB | 0.240, 0.337 LSB | +7%, -21% |
| sigma of DNL, INL at midscale | 0.074, 0.123 LSB | 0.089, 0.090 LSB | +20%, -27% |
| Settling, tt / ss_cold / ff_hot | 1.28 / 1.54 / 1.13 ns | 1.37 / 1.67 / 1.18 ns | +7%, +8%, +4% |
| Settling after wake, tt / ss_cold / ff_hot | 1.27 / 1.53 / 1.12 ns | 1.34 / 1.64 / 1.16 ns | +5%, +7%, +4% |
| Wake, worst of four cases | 147.7 ns (tt) | 177.6 ns (tt) | +20% |
| Overshoot after wake | 0.43 LSB (ff_hot) | 1.76 LSB (tt, `outn`) | x4 |
| Power-down current, tt / ss_cold / ff_hot | 0.093 / 0.042 / 1.825 uA | 0.126 / 0.059 / 1.879 uA | +35%, +42%, +3% |
| `iref` pin in power-down; `vdda` split | 0.018 uA; 3.4% | 0.018 uA; 3.4% | none |
| Launch margin, ff_hot / ss_cold | 183 / 443 ps | 138 / 339 ps | -25%, -23% |
| Unit headroom | 40 mV | 40 mV | none |
| Active power | 1.68 mW | 1.73 mW | +3% |
| Sine, worst sampled error | 0.0021 LSB | 0.0022 LSB | +3% |
| Code walk, worst settled error | 0.0049 LSB (ff_hot) | 0.076 LSB (ss_cold) | x15 |
| Cell skew, tt / ss_cold / ff_hot | 6.2 / 18.1 / 4.3 ps | 6.0 / 10.9 / 2.7 ps | -3%, -40%, -37% |
| Model settling agreement, tt / ss_cold / ff_hot | 6.1 / 4.0 / 16.7% | 1.2 / 4.7 / 5.5% | |
| Model SFDR with dynamic terms, lowest and median of 20 | 57.3, 67.4 dBc | 62.7, 67.3 dBc | |
| Model superposition, DNL and INL | 0.000039, 0.00012 LSB | 0.000031, 0.00012 LSB | |

- **Mismatch figures.** The extracted bias and switch pairs bring other devices into the same seeded runs (every finger a device of its own), so the 30 samples are other draws, and the worst samples are others (DNL sample 14 before, 23 now; INL sample 1 before, 5 now). Over 30 samples a sigma is known to about 13%, and the DNL and INL sigmas moved by less than two of that, in opposite directions. This was not traced device by device. The model's worst SFDR follows the same draws.
- **Wake.** `wake` at tt on a copy of the models configuration without the bias's `layout` key (every block extracted but the bias) gave 162.6 ns, so the switch pairs, drivers and terminations add about 15 ns and the drawn bias another 15 ns. With the bias drawn, each bias node reaches its 0.1% band later (`iref` 103 to 124 ns, `ng` 114 to 132 ns, `vbn` 143 to 158 ns, `vcas` 148 to 163 ns at tt), from the wiring capacitance that the layout adds to those nodes. In that run the row held with 22 ns to spare at the three corners and the plan's goal of 160 ns was missed.
- **Overshoot.** The 1.76 LSB is on `outn`, which carries no current at code 255. It peaks 15 ns after the release, as the bias brings the tails up: the 16-unit switch cell couples 4.4 fF from `outn` to its tail in its wiring, and the off switches pass the tails' start-up to `outn` that way. The copy without the bias layout gave 1.83 LSB, so the drawn switch pairs, not the bias, set it. It stays within the 4 LSB row.
- **Power-down current at tt and ss_cold.** These are tens of nA, and the windows of the settled figure still scatter at tt (0.118, 0.126 and 0.102 uA). The driver's clock stage and output NMOS grew for its drawn wiring (design notes, "Delay of the drawn driver" and "Clock feedthrough of the drawn driver"), which adds leakage; the split between that and the scatter was not traced. At ff_hot, where the row binds, the move is 3%.
- **Launch margin.** The drawn driver's clock wiring delays the slave's closing at the falling edge (driver layout note), which eats into the decoder's launch margin. It stays over 50 ps.
- **Code walk.** At ss_cold the walk's first window, code 0 at 62 ns, still drifts by 0.03 LSB across its 3 ns, where at tt and ff_hot it drifts by 0.001 LSB. The endpoint line that it sets then sits about 0.07 LSB low, and every later code reads that much high (0.058 LSB at code 1, 0.069 to 0.075 LSB from code 2 to code 32, falling to 0.008 LSB at code 240; the errors were recomputed from the run's `codes.dat`). The later windows are flat. The bench reads code 0 too early after the start at ss_cold; the row holds with its 0.5 LSB, and the bench was not changed.
- **Cell skew.** The dummy fingers of the binary cells were set at 1.3 um on the extracted cells (section "Drawing the switch pairs, the driver, the termination and the bias"), which brought the binary cells' delay closer to the 16-unit cell's at ss_cold and ff_hot.
- **Model agreement.** The model takes its parameters from block runs of the same extracted blocks at each corner, so it follows them; the better agreement at ff_hot (16.7% to 5.5%, both on the difference) was not traced further.

## A decoder that never ran

A `wake` run on a copy of the project without `make rtl` found the decoder's compiled file missing: ngspice wrote "Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 11/0", ran on with the decoder's outputs at their initial level, and the bench printed a wake of 167.6 ns with 300 LSB of overshoot, as if measured. CI builds the decoder first, so no CI run was affected (the run logs of the last CI run hold neither message). The reader of every bench's data now refuses a table whose run log holds either message, with a test of both.

## Wake at the slow, hot crossing with the drawn blocks

The specification's ranges include slow transistors at 1.08 V and 85 C, where the presets' feeds are weakest against their replicas and `ng` recovers slowest. The configuration's corners never ran that crossing, and `make crossings` had run it only before the blocks were drawn (197.8 ns). With every block extracted it missed the wake row: `signoff sim signoff/miyodac.toml wake --corner ss_cold --at temp=85` gave 217.7 to 222.7 ns over the four cases, with `ng` 100 mV below final at the end of its preset and T0 of 60.1 ns. The row `wake_slow_hot` in `signoff/miyodac.toml` now runs `wake` at that crossing and holds it to 200 ns.

A shorter deck of the bias, the array, the switch pairs held at code 255, the terminations and a drained reference (no drivers or decoder, 40 s a run, not committed) reproduced it at 216.7 ns with the extracted bias and 194 ns with the bias from its schematic. Past 100 ns the output decays as one exponential of 29 ns, the C/gm of `ng` and `gt` (xmi1 gives 47 uS at 10 uA there, against about 1.35 pF of mirror gates, cascode gates, the pin and wiring). Removing capacitors from the extracted bias split the 23 ns that the drawing added: the wiring of the window logic alone was worth 10 ns, and `ng`, `gt` and `iref` 9 ns.

**The windows ran late.** At the minimum sizes, the gates that follow the two RC delays drove their drawn wiring (14 to 36 fF a net) so slowly from the slow ramps on `dly` and `dly2` that `link` and `link2` fell at 39.5 and 67.6 ns after the release, against 26.5 and 46.3 ns with the schematic bias, and `link` rose 6.3 ns after the release instead of 1.6 ns. Every preset meanwhile held its node at its weak level. The `pda` and `pdab` buffers, the inverters, NOR gates and buffers of both windows and both feeds are now three times the minimum width, and the windows end at 26.8 and 48.0 ns at the crossing (19.0 and 34.3 ns at ff_hot), as the schematic did. This adds about 20 nA of leakage in power-down at ff_hot (the short deck in power-down, 0.896 against 0.916 uA from `vdda`).

**The feeds cannot land closer.** A DC run of the bias with the `ng` preset held on lands `xmi1` at 0.58 of its final current at the crossing and 0.90 at ff, -20 C and 1.32 V, the highest, which must stay below 1. The spread comes from the feed resistor's headroom (`vdda` less `gtq`) and from the rppd corner. A feed from a PMOS mirror of a resistor current would remove the node voltage but keep the supply and resistor spread, about 1.7 by hand estimate, so the feeds were left as they are.

**The pin's capacitance.** The short deck with 1 fF in place of the 0.3 pF on `iref` woke 29 ns sooner. A common-gate PMOS between the pin and `gt` would hide that capacitance from `ng`, but at 10 uA its Vsg with the body at `vdda` put the pin at 0.87 to 1.09 V over the corners (DC runs with 0.5u/1u to 2u/2u in place of the reference switch), and the reference then lost up to 30% of its current at 1.08 V, so it was not taken.

**First attempt: shorter mirror devices.** With the wider window logic, `ng` and `gt` on 0.3 um tracks and 0.5 um trunks, and the NMOS 1:4 at 3u/5u (15 um2), `wake` at the crossing gave 177.7 to 197.7 ns, inside the row by 2.3 ns, and 162.6 ns at tt. The margin was too small for the layout and bench changes still to come.

**Second attempt: the same area at a lower overdrive.** The 1:4 is now 4u/4.5u and four such fingers, the same 18 um2 a device as the 3u/6u before it, at W/L of 0.9 in place of 0.5. The lower overdrive shortens T0 (C Vov over 10 uA) while the mismatch, which grows with gm/Id at a fixed area, grows by less: over 100 seeded samples of a DC run of the bias at tt, the 1:4 sigma is 0.70% against 0.66% for 3u/6u with the same seeds (3u/4.5u gave 0.89%). The `ng` replica `xngr` follows at 17.8u/2u. Runs of `signoff sim signoff/miyodac.toml wake`, every block extracted:

| Corner | `clk` high, running | `clk` high, drained | `clk` low, running | `clk` low, drained | Overshoot | T0 of `ng` | `ng` at the end of its preset |
|---|---|---|---|---|---|---|---|
| tt | 157.6 ns | 157.6 ns | 152.6 ns | 152.6 ns | 2.16 LSB | 37.9 ns | -40.1 mV |
| ss_cold | 137.7 ns | 137.7 ns | 132.7 ns | 132.7 ns | 1.33 LSB | 30.6 ns | -47.5 mV |
| ff_hot | 137.6 ns | 137.6 ns | 142.6 ns | 142.6 ns | 1.67 LSB | 39.2 ns | -17.9 mV |
| ss, 85 C, 1.08 V | 177.7 ns | 177.7 ns | 182.6 ns | 182.7 ns | 1.29 LSB | 43.4 ns | -75.6 mV |

The wake row holds with 17 ns to spare at the crossing, and the plan's goal of 160 ns is now met at the three corners (157.6 ns at tt). The lower `ng` gives the NMOS output cascode more room at 1.08 V, but the 1:4 now mirrors 0.5% high at ff_hot against 0.3% before, because its drains sit 21 mV apart there. `xmp1` went from 0.35% to 0.5% wider than its copies to centre full scale again, which leaves the bias alone at 198.66 to 200.40 uA (`signoff run signoff/miyodac_bias.toml`).

`make crossings` ran once with this bias and every block drawn and extracted (58 minutes, 154 CPU minutes beside the `make plots` runs). Every row held.

| Crossing | fullscale | settling | other |
|---|---|---|---|
| ss, rsil high, 85 C, 1.08 V | 0.99448 to 0.99516 mA | 1.85 ns | wake 182.7 ns (worst of the four cases), overshoot 1.29 LSB, unit margin 42.5 mV |
| ff, rsil low, -20 C, 1.32 V | 1.0069 mA | 1.03 ns | unit margin 49 mV |
| ff, rsil low, 85 C, 1.08 V | 1.0023 mA | 1.36 ns | powerdown 1.722 uA settled, pin 0.015 uA, unit margin 47 mV |
| ss, -20 C, `vdda` and `vddd` each 1.08 to 1.20 V | 0.99299 to 0.99729 mA | | unit margin 40 mV at 1.08 V |

Full scale follows `vdda` by about 0.29% and `vddd` by about 0.15% over 0.12 V at ss and -20 C.

The first whole CI run of this bias failed on two things that were not the circuit's rows. The first operating point of `spectrum_cells.sp` at mismatch sample 2 hit a singular matrix, and ngspice's gmin stepping then ran past the bench's 30 minutes. The deck now steps the sources in place of gmin (`option gminsteps=0`), which converged in 14 s to the values that a run with a 1e12 ohm shunt on every node gave, to six digits. And the planted mirror fault's build failed, because the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder, and the fault copies ran KLayout at the same time. Every KLayout run in the Makefile now gets a temporary folder of its own.
