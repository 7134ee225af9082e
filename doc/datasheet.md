# miyodac datasheet

miyodac is an 8-bit, 100 MS/s segmented current-steering DAC hard macro for IHP SG13G2 at 1.2 V, made for the sine excitation of a wearable bio-impedance chip. It has differential current outputs terminated on chip by 100 ohm each, and a power-down that disconnects the reference and wakes within 200 ns.

## Function

The four MSBs of `code` are decoded into a thermometer code for fifteen cells of 16 unit sources, and the four LSBs drive binary cells of 8, 4, 2 and 1 units. The decoder register captures the code on the falling edge of `clk`, and each cell's flip-flop takes it over on the next rising edge and drives the cell's switch pair, so the output changes about 0.5 ns after a rising edge of `clk` (0.43 to 0.50 ns from the clock edge to the middle of each cell's switching edge in the block runs of `model` at tt, schematic drivers and switches). A unit is 1.000 mA / 255 = 3.92 uA. Code 255 puts 1.000 mA into `outp` and none into `outn`, and code 0 the reverse. Full scale is set by the ratio chain from the 10 uA reference (4 x 5 x 255 / 51) with no trim.

When `pd` is high, the reference pin is opened, every bias gate is parked, the register and the cell flip-flops stop clocking and keep their state, and both outputs rise to `vdda`. When `pd` falls, the bias recharges from its parked state and the output approaches its final value from below. `rst_n` clears the register to code 0. After power-up, `rst_n` must be pulsed and three codes clocked in before the output is valid.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdda` | supply | 1.2 V, bias and terminations |
| `vddd` | supply | 1.2 V, drivers and decoder |
| `vss` | supply | ground |
| `clk` | in | 100 MHz sample clock |
| `code[7:0]` | in | offset-binary code, sampled on the falling edge of `clk` |
| `pd` | in | power-down, high active, asynchronous |
| `rst_n` | in | decoder reset, low active |
| `iref` | in | 10 uA reference current sunk by the macro, about 0.65 V, open in power-down |
| `outp`, `outn` | out | differential current outputs, `vdda - 0.135 V` to `vdda` |

## Operating conditions

| Condition | Range |
|---|---|
| `vdda`, `vddd` | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current into `iref` | 10 uA, from a source of at least 10 Mohm with compliance up to `vdda` |
| Capacitance on the `iref` pin | at most 0.3 pF |
| Load on each output | 2 pF |
| Clock | 100 MHz, edges of 100 ps |
| Code change | 1 ns after a rising edge of `clk` |

With 1 pF on the `iref` pin the wake took 248 ns with 103 LSB of overshoot at ff_hot (`wake` on a copy of the bench with 1 pF, second-cut bias, array schematic, design notes), so the pin must carry no more than 0.3 pF.

## Characteristics

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow transistors and resistors) and ff_hot (1.32 V, 85 C, fast). A figure marked "extracted" comes from a transistor simulation with the current-source array extracted from its drawn layout (capacitance only) and the bias, switches, drivers and terminations from their schematics. "Schematic" has every block from its schematic, and "model" comes from the real-number model with parameters from block runs at the same corner. One LSB is 3.92 uA on each output, and the settling and wake times are those of the worse output.

All figures come from `signoff run signoff/miyodac.toml` in one CI run of `.ci/run` on a clean clone. The planted faults and the logic rows are held to the same run.

| Parameter | Condition | Min | Typ (tt) | Max | Limit | Source, bench |
|---|---|---|---|---|---|---|
| Resolution | | | 8 bits | | | |
| Sample rate | | | 100 MS/s | | | |
| Full-scale current per output | code 255 (`outp`), code 0 (`outn`) | 0.9936 mA (ss_cold) | 1.0010 mA | 1.0080 mA (ff_hot) | 0.97 to 1.03 mA | extracted, `fullscale` |
| Full scale over 30 mismatch samples | tt | 0.9896 mA | sigma 0.66% | 1.0192 mA | 0.97 to 1.03 mA | extracted, `linearity` |
| Unit current mismatch sigma_e | 1:1 mirror over sqrt(2), 200 samples | | 1.46% | | at most 2% | schematic, `mirror` |
| \|DNL\| | worst of 30 samples | | | 0.246 LSB | at most 0.5 LSB | extracted, `linearity` |
| \|INL\|, endpoint fit | worst of 30 samples | | | 0.472 LSB | at most 0.5 LSB | extracted, `linearity` |
| sigma of DNL at midscale | 30 samples | | 0.075 LSB (0.082 predicted) | | | extracted, `linearity` |
| sigma of INL at midscale | 30 samples | | 0.144 LSB (0.117 predicted) | | | extracted, `linearity` |
| Settling of 127 to 128 to 0.5 LSB | from the rising edge of `clk` | 1.18 ns (ff_hot) | 1.32 ns | 1.58 ns (ss_cold) | at most 5 ns | extracted, `settling` |
| Settling of the same step 200 ns after wake | | 1.16 ns (ff_hot) | 1.30 ns | 1.56 ns (ss_cold) | at most 5 ns | extracted, `wake_step` |
| Wake to 1 LSB of final | code 255, worse `clk` phase | 147.9 ns (ss_cold) | 157.7 ns | 172.7 ns (ff_hot) | at most 200 ns | extracted, `wake` |
| Overshoot after wake | | | | 0.41 LSB | at most 4 LSB | extracted, `wake` |
| Power-down supply current | clock and codes running, decoder included | 0.20 uA (ss_cold) | 0.34 uA | 1.96 uA (ff_hot) | at most 2 uA | extracted, routed decoder, `powerdown` |
| Current into `iref` in power-down | | | | 0.018 uA (ff_hot) | at most 0.1 uA | extracted, `powerdown` |
| Active power | 1 MHz full-scale sine, 100 MS/s | | 1.68 mW | | at most 3.5 mW | extracted, `sine`, with 0.075 mW of decoder power from the flow's power report |
| Sampled error of a 1 MHz sine | one period | | 0.0027 LSB | | at most 0.5 LSB | extracted, `sine` |
| Settled error, code walk | codes 0 to 255 through every cell weight | | | 0.0053 LSB | at most 0.5 LSB | extracted, `codes` |
| SFDR, 1.00098 MHz, 41 cycles in 4,096 samples | 20 mismatch seeds | 59.4 dBc | median 66.4 dBc | 67.5 dBc | median at least 55 dBc | model, `spectrum` (ideal codes 67.4 dBc) |
| Model \|DNL\| and \|INL\| | worst of 20 seeds | | | 0.246 and 0.455 LSB | | model, `spectrum` |
| Model against transistors, settling | tt, ss_cold, ff_hot | 6.8% | 8.2% | 8.9% | within 20% | model and extracted, `model` |
| Decoder timing at 100 MHz | slow and fast Liberty, 5% derate | setup slack 2.47 ns, hold slack 5.18 ns | | | at least 0 | routed decoder, `flow` |

One LSB is 3.92 uA on each output. The settling and wake times are those of the worse output against its own LSB, and the differential output settles faster because the switching glitch is common mode (0.41 ns at tt in `model`). The model's settling agrees with the transistors at 1.42 ns against 1.32 ns at tt, 1.68 against 1.58 ns at ss_cold and 1.29 against 1.18 ns at ff_hot. The SFDR of one period at exactly 1 MHz (100 samples) is 55.0 dBc, the same as its ideal codes, so it is no measure of the circuit. No noise figure is given, because ngspice has no periodic noise analysis and none was estimated.

## Area

| Part | Area | Source |
|---|---|---|
| Current-source array with its diode and dummy ring | 12,010 um2 (116.9 x 102.7 um) | drawn layout |
| Decoder and retiming register | 3,502 um2 (59.2 x 59.2 um), 751 um2 of cells | stock flow, placed and routed |
| Macro as planned | about 26,000 um2 (160 x 160 um) | estimate |

Only the array and the decoder are laid out. The planned macro adds to them the bias (743 um2 of gate area, about 2,200 um2 drawn), nineteen drivers of about 120 um2, nineteen switch pairs of about 40 um2 along the array's output trunks and two rsil terminations of 4 x 56 um, with about 20% for wiring.

## Curves

The curves are drawn by `scripts/plot_datasheet.py` from the runs of `make plots`: the first sample of `spectrum`, and `model` and `wake` at tt. The array is extracted in every transistor curve.

![DNL and INL of one mismatch sample](plot_linearity.png)

The DNL and INL of mismatch sample 1 at tt, from the transistor DC sweep and from the model with that sample's cell currents. The two agree within 0.0001 LSB at every code (`make plots`, and within 0.00015 LSB over the 20 seeds of the CI run).

![127 to 128 step](plot_step.png)

The 127 to 128 step on `outp` from the rising edge of `clk`, transistors and model. The doublet is the common-mode glitch of the switching cells, which cancels in the differential output.

![Wake from power-down](plot_wake.png)

The output currents after `pd` falls with `clk` high, at code 255.

![Model spectrum](plot_spectrum.png)

The model's spectrum of a full-scale sine of 41 cycles in 4,096 samples for mismatch sample 1, normalized to the fundamental.

![Array layout](miyodac_array.png)

The drawn current-source array (`doc/array_layout.md`).
