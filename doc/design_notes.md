# miyodac design notes

These notes keep what went wrong on the way to the first-cut schematic, why, and what was changed, with the first operating points that the plan could not settle by hand. Every figure names the run that made it. All figures are from the schematic (no layout exists yet), with the kit's sg13_lv and rsil models in ngspice 45.

## First operating points at ss_cold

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

**Decoder register at the release of pd.** Releasing `pd` while `clk` is low gives the register a clock edge while its gated code inputs are still changing, and in d_cosim those bits come out unknown (half of vddd) until the next falling edge. The drivers can capture that level on the rising edge in between. This is the runt cycle that the plan accepts, because the bias is still waking and the next edge rewrites every cell. The `wake` bench releases `pd` in the high phase of `clk`, so its measured wake does not include the runt cycle.

**Wake was limited by vcas and the iref pin.** In the first bias the vcas stack ran at 10 uA, but the 306 cascode gates and their wiring hold about 2.3 pF, so vcas took 178 ns to come within 0.1% and held `vbn` back with it (`wake` at tt, 149 ns in all). The NMOS mirror gates were also parked at vss and reconnected to `iref` on release, which pulled the pin from 0.60 V to 0.39 V. The vcas branch now runs at 40 uA, and the mirror gates stay on `iref` while the mirror's output legs are opened by switches instead. `wake` is now 78 ns at tt and 83 ns at ss_cold.

**Linearity sweep fell back to gmin stepping.** A DC sweep in whole codes makes every switch gate jump from rail to rail between two points, and with mismatch the solver fell back to gmin stepping at most points, so one sample took over 20 minutes. The sweep now runs in quarter codes with the gates ramping between the levels of two neighbouring codes, and writes only the whole codes, which takes 23 s per sample.

**Sine run time.** One sine period as a single deck took 16 minutes at tt (`signoff sim ... sine --corner tt`), over the 15 minutes that the CI budget allows one bench. The period now runs as four quarter-period decks in parallel (`benches/sine_quarters.py`), each from reset with two sine samples of warm-up, which takes 6.8 minutes.

**Bench slips.** The first mirror bench gave the diode side a cascode of the unit's length, which showed up as a mean error of 8%; a test now checks the bench against the array's device sizes. The first linearity sweep switched thermometer cell 0 on at code 0. A time step of 20 ps in the transient decks also capped the solver's step and made the 126 ns full-scale run take 2.5 minutes; the decks now give 50 to 500 ps and leave the rest to the solver.

## Solver tolerance

One LSB is 3.9 uA in each termination. The benches read the two probe currents at reltol 1e-4 (R4).

- Null step: the settling bench with code 128 held where 127 and 128 alternate moves the differential output by 1e-6 LSB between the windows, and by at most 0.0057 LSB after the edge, against 0.05 LSB (settling deck with its code file changed, tt, run with ngspice directly).
- Reltol: the settling time of the 127 to 128 step is 0.36798 ns at reltol 1e-5 against 0.36783 ns at 1e-4, a difference of 0.15 ps against 0.1 ns (settling deck at tt, run with ngspice directly at 1e-5 and through `signoff sim` at 1e-4, with the present driver and the bias before its power-down change).

## Wake with 1 pF on the reference

Run: `signoff sim signoff/miyodac.toml wake --corner ss_cold` on a copy of the project with `cref` raised from 0.2 pF to 1 pF in `benches/wake.sp` (R3).

| Figure | 0.2 pF | 1 pF |
|---|---|---|
| wake to 1 LSB | 83.4 ns | 128.2 ns |
| `iref` within 0.1% | 80.7 ns | 136.2 ns |
| PMOS diode gate within 0.1% | 70.6 ns | 116.6 ns |
| `vcas` within 0.1% | 91.1 ns | 148.2 ns |
| `vbn` within 0.1% | 87.0 ns | 140.1 ns |

The `iref` pin does not recharge from 0 V any more, but closing the leg switches couples a few millivolts into it through the large composite devices, and that small step recovers at 10 uA through the bench capacitance. The wake limit of 200 ns still holds with 1 pF.
