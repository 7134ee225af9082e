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

**INL margin on the extracted array.** The CI run of the second cut gave a worst INL of 0.471 LSB (sample 26 of 30) and a midscale INL sigma of 0.143 LSB, against 0.380 LSB and 0.124 LSB in the first cut with the same unit devices. A `linearity` run at tt without mismatch on the extracted array gives an INL below 0.0001 LSB, because the extraction holds capacitance only, so the spread is the mismatch draw. The extracted netlist numbers its devices differently, so every sample draws other errors than before. The row still holds, but with 0.03 LSB to spare. Nothing was changed for it yet.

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

The model (`model/miyodac_model.sv`) takes its parameters from block runs that the `model` bench makes at each corner: the 19 cell currents and the unit output conductance at DC, the clock-to-switch delay and edge of each cell weight from one driven cell of each weight with its outputs held, the output time constant, and the wake from a run of the bias and array released from power-down.

**One glitch charge was not enough.** The transistors' 127 to 128 step is a common-mode doublet on each pin. The fast rising gate of a switching cell pushes feedthrough charge into its drain, and the slow falling gate later pulls charge out while the tail node recovers. That gives about -14 LSB and then +6 LSB on each pin, which cancels in the difference (0.41 ns differential against 1.32 ns per pin at tt). A single charge at one instant cannot hold that shape. The model now takes each side of each edge as a ramp plus the rest of the charge in 50 ps bins from the clock edge.

Runs: `signoff sim signoff/miyodac.toml model --corner X`, array extracted.

| Corner | Transistors | Model | Error | Model without the glitch term |
|---|---|---|---|---|
| tt | 1.317 ns | 1.425 ns | 8.2% | 1.242 ns |
| ss_cold | 1.578 ns | 1.685 ns | 6.8% | 1.578 ns |
| ff_hot | 1.181 ns | 1.286 ns | 8.9% | 1.057 ns |

The model is slower than the transistors by 0.10 to 0.11 ns at every corner, mostly on `outn`. Its output has one pole, while the rsil termination is distributed. The block run drives 5 drivers from the clock instead of 19, which makes the clock edge a few picoseconds faster, equally on every cell.

## Spectrum and the model's linearity

`spectrum` runs at each mismatch seed a DC run with every cell on its own probe (the cell currents, the termination and the unit output conductance) beside the transistor 256-code sweep of `linearity`, then the model with `dynamic off` on the 256 codes and on a 4,096-sample record of 41 cycles. On seeds 1 and 2 at tt the model's DNL and INL agree with the transistor sweep within 0.00003 and 0.0001 LSB at every code, so superposition of the cell currents with the output conductance carries the array's linearity. The SFDR of the two seeds was 64.0 and 67.0 dBc against 67.4 dBc for the ideal codes of the record (`signoff sim signoff/miyodac.toml spectrum --corner tt --samples 2`).

The planted fault `tests/faults/tm7_unit_without_via.patch` leaves out the via of one unit of cell tm7, so that cell steers 15 units. On the same two seeds it gave a model DNL of 0.82 and 0.98 LSB and an INL of 0.51 and 0.66 LSB, so the row `model_dnl` catches it.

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

## CI time

The first CI run with the model, spectrum, logic, flow and routed decoder took 43 minutes on 8 cores, and `wake` ran past its 15-minute time-out at every corner, because the command benches each start several ngspice runs and the machine ran at a load of about 13. `wake` may now take 30 minutes, and the next run on a clean clone took 39 minutes and passed both configurations. The third cut of the bias leaks more in power-down than the second, so `powerdown` gave 1.96 uA at `ff_hot` in that run, against 1.82 uA with the second-cut bias and the same decoder. The CI time stays in `signoff/pending` against its 30-minute aim.
