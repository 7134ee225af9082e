# miyodac datasheet

miyodac is an 8-bit, 100 MS/s segmented current-steering DAC hard macro for IHP SG13G2 at 1.2 V, made for the sine excitation of a wearable bio-impedance chip. It has differential current outputs terminated on chip by 100 ohm each, and a power-down that disconnects the reference and wakes within 200 ns.

## Function

The four MSBs of `code` are decoded into a thermometer code for fifteen cells of 16 unit sources, and the four LSBs drive binary cells of 8, 4, 2 and 1 units. The decoder register captures the code on the falling edge of `clk`, and each cell's flip-flop takes it over on the next rising edge and drives the cell's switch pair, so the output changes about 0.5 ns after a rising edge of `clk` (0.489 to 0.495 ns from the clock edge to the middle of each cell's switching edge in `skew` at tt, extracted). A unit is 1.000 mA / 255 = 3.92 uA. Code 255 puts 1.000 mA into `outp` and none into `outn`, and code 0 the reverse. Full scale is set by the ratio chain from the 10 uA reference (4 x 5 x 255 / 51) with no trim.

When `pd` is high, the reference pin is opened, every bias gate is parked, the register and the cell flip-flops stop clocking and keep their state, and both outputs rise to `vdda`. When `pd` falls, the bias presets its nodes from replicas of its own diodes for 19 to 48 ns and the output approaches its final value from below, whether the reference ran through the sleep or starts with the release. `pd` is level-shifted from `vddd` into the `vdda` domain inside the bias with no static current, so the two supplies may sit anywhere in their range independently, and while `vddd` is below about 0.5 V with `vdda` up the bias stays powered down. `rst_n` clears the register to code 0. After power-up, `rst_n` must be pulsed and three codes clocked in before the output is valid.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdda` | supply | 1.2 V, bias and terminations |
| `vddd` | supply | 1.2 V, drivers and decoder |
| `vss` | supply | ground |
| `clk` | in | 100 MHz sample clock |
| `code[7:0]` | in | offset-binary code, sampled on the falling edge of `clk` |
| `pd` | in | power-down, high active, asynchronous, at `vddd` levels; the bias stays powered down while `vddd` is below about 0.5 V |
| `rst_n` | in | decoder reset, low active |
| `iref` | in | 10 uA reference current sunk by the macro, about 0.65 V, open in power-down |
| `outp`, `outn` | out | differential current outputs, `vdda - 0.135 V` to `vdda` |

## Operating conditions

| Condition | Range |
|---|---|
| `vdda`, `vddd` | 1.08 to 1.32 V each, independently |
| Temperature | -20 to 85 C |
| Reference current into `iref` | 10 uA, from a source of at least 10 Mohm with compliance up to `vdda`, which may run through power-down or start with the release of `pd` |
| Capacitance on the `iref` pin | at most 0.3 pF |
| Load on each output | 2 pF |
| Clock | 100 MHz, edges of 100 ps |
| Code change | 1 ns after a rising edge of `clk` |

With 1 pF on the `iref` pin the wake took 248 ns with 103 LSB of overshoot at ff_hot (`wake` on a copy of the bench with 1 pF, second-cut bias, array schematic, design notes), so the pin must carry no more than 0.3 pF.

## Characteristics

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow transistors and resistors) and ff_hot (1.32 V, 85 C, fast). A figure marked "extracted" comes from a transistor simulation with all five analog blocks (bias, current-source array, switch pairs, drivers and terminations) extracted from their drawn layouts, capacitance only; the wiring between the blocks is the core netlist's estimate until the macro is assembled. "Schematic" has every block from its schematic, and "model" comes from the real-number model with parameters from block runs at the same corner. One LSB is 3.92 uA on each output, and the settling and wake times are those of the worse output.

All figures come from `signoff run signoff/miyodac.toml` in one CI run of `.ci/run` on a clean clone (the run of the present circuit, before the documents were brought up to it). The slow, hot crossing (ss, 85 C, 1.08 V) of the wake is the row `wake_slow_hot` of the same run. The planted faults and the logic rows are held to the same run.

| Parameter | Condition | Min | Typ (tt) | Max | Limit | Source, bench |
|---|---|---|---|---|---|---|
| Resolution | | | 8 bits | | | |
| Sample rate | | | 100 MS/s | | | |
| Full-scale current per output | code 255 (`outp`), code 0 (`outn`) | 0.9930 mA (ss_cold) | 1.0012 mA | 1.0087 mA (ff_hot) | 0.97 to 1.03 mA | extracted, `fullscale` |
| Full scale over 30 mismatch samples | tt | 0.9892 mA | sigma 0.67% | 1.0126 mA | 0.97 to 1.03 mA | extracted, `linearity` |
| Unit current mismatch sigma_e | 1:1 mirror over sqrt(2), 200 samples | | 1.46% | | at most 2% | schematic, `mirror` |
| \|DNL\| | worst of 30 samples | | | 0.240 LSB | at most 0.5 LSB | extracted, `linearity` |
| \|INL\|, endpoint fit | worst of 30 samples | | | 0.336 LSB | at most 0.5 LSB | extracted, `linearity` |
| sigma of DNL at midscale | 30 samples | | 0.089 LSB (0.082 predicted) | | | extracted, `linearity` |
| sigma of INL at midscale | 30 samples | | 0.090 LSB (0.117 predicted) | | | extracted, `linearity` |
| Settling of 127 to 128 to 0.5 LSB | from the rising edge of `clk` | 1.18 ns (ff_hot) | 1.37 ns | 1.67 ns (ss_cold) | at most 5 ns | extracted, `settling` |
| Settling of the same step 200 ns after wake | | 1.16 ns (ff_hot) | 1.34 ns | 1.65 ns (ss_cold) | at most 5 ns | extracted, `wake_step` |
| Wake to 1 LSB of final | code 255, worst of both `clk` phases, reference running or starting at release | 137.7 ns (ss_cold) | 157.6 ns | 182.7 ns (ss, 85 C, 1.08 V) | at most 200 ns | extracted, `wake` |
| Overshoot after wake | worst of the four cases, each output against its own LSB | 1.29 LSB (ss, 85 C, 1.08 V) | 2.16 LSB | 2.16 LSB (tt) | at most 4 LSB | extracted, `wake` |
| Power-down supply current | settled, clock and codes running, decoder included | 0.063 uA (ss_cold) | 0.129 uA | 1.926 uA (ff_hot) | at most 2 uA | extracted, routed decoder, `powerdown` |
| Current into `iref` in power-down | equal supplies, and `vdda` and `vddd` 0.24 V apart either way | | | 0.018 uA (ff_hot) | at most 0.1 uA | extracted, `powerdown`, `powerdown_split` |
| `vdda` current in power-down with the supplies split | against equal supplies at the same `vdda` | | | 3.3% (ff_hot) | within 5% | extracted, `powerdown_split` |
| Active power | 1 MHz full-scale sine, 100 MS/s | | 1.73 mW | | at most 3.5 mW | extracted, `sine`, with 0.075 mW of decoder power from the flow's power report |
| Sampled error of a 1 MHz sine | one period | | 0.0022 LSB | | at most 0.5 LSB | extracted, `sine` |
| Settled error, code walk | codes 0 to 255 through every cell weight | | | 0.081 LSB (ss_cold) | at most 0.5 LSB | extracted, `codes` |
| SFDR, 1.00098 MHz, 41 cycles in 4,096 samples | 20 mismatch seeds, with the dynamic terms | 62.7 dBc | median 67.3 dBc | 67.5 dBc | median at least 55 dBc | model, `spectrum` (static: lowest 62.1 dBc, median 67.3 dBc; ideal codes 67.4 dBc) |
| Model \|DNL\| and \|INL\| | worst of 20 seeds | | | 0.217 and 0.336 LSB | | model, `spectrum` |
| Model against transistors, settling | worst of `outp`, `outn` and the difference | 0.9% (tt) | 0.9% | 5.6% (ff_hot) | within 20% | model and extracted, `model` |
| Skew of the binary cells against the 16-unit cell | | 2.7 ps (ff_hot) | 6.5 ps | 11.0 ps (ss_cold) | 20 ps, 30 ps at ss_cold | extracted, `skew` |
| Launch margin of the decoder against the cell flip-flops | routed decoder into the drivers | 138 ps (ff_hot) | | 339 ps (ss_cold) | at least 50 ps, no wrong code | routed decoder, extracted drivers and switch pairs, `launch` |
| Decoder timing at 100 MHz | slow and fast Liberty, 5% derate | setup slack 2.47 ns, hold slack 5.18 ns | | | at least 0 | routed decoder, `flow` |

One LSB is 3.92 uA on each output. The settling and wake times are those of the worse output against its own LSB, and the differential output settles faster because the switching glitch is common mode (0.78 ns at tt in `settling`). The wake holds whether the system's reference ran through the sleep or starts with the release of `pd`, its pin drained, because the bias presets its large nodes from replicas of its own diodes. At the slow, hot crossing (ss, 85 C, 1.08 V), where the presets land furthest below final, the wake is 182.7 ns. The overshoot is that of `outn`, which carries no current at code 255: the off switch pairs' drain-to-tail wiring (4.4 fF in the 16-unit cell) couples the tails' start-up into it. The power-down current is taken once settled, after a sleep of 2 us, so the 1.926 uA at ff_hot leaves 3.7% of margin. No noise figure is given, because ngspice has no periodic noise analysis and none was estimated.

## Area

Every analog block is drawn, and the decoder is placed and routed. The areas come from the LVS check of each block's own configuration (`signoff run signoff/miyodac_<block>.toml` in the CI run) and from the stock flow for the decoder. The macro itself is not assembled yet, so the sum is of the blocks as the macro instantiates them, without the wiring between them.

| Part | One cell | In the macro | Source |
|---|---|---|---|
| Current-source array with its diode and dummy ring | 12,303 um2 (119.75 x 102.74 um) | 12,303 um2 | drawn layout |
| Bias | 16,553 um2 (109.69 x 150.91 um) | 16,553 um2 | drawn layout |
| Switch pair, one cell per weight, all on one pitch | 87.15 um2 (11.06 x 7.88 um) | 19 cells, 1,656 um2 | drawn layout |
| Cell driver | 353 um2 (24.64 x 14.32 um) | 19 cells, 6,704 um2 | drawn layout |
| Termination | 341 um2 (5.96 x 57.21 um) | 2 cells, 682 um2 | drawn layout |
| Decoder and retiming register | 3,502 um2 (59.2 x 59.2 um), 751 um2 of cells | 3,502 um2 | stock flow, placed and routed |
| Sum of the blocks | | 41,400 um2 | |

The bias is the largest block. Its 127 devices sit in seven rows with a routing channel of Metal2 tracks between each pair, and the channels and the 39-finger PMOS mirror with its cascode wells take most of its height. The plan's estimate of about 2,200 um2 counted only its gate area and a wiring share.

## Curves

The curves are drawn by `scripts/plot_datasheet.py` from the runs that `make plots` makes (`signoff sim` of `spectrum` with two samples, and of `model` and `wake`, at tt), run on the present circuit: the first sample of `spectrum`, and `model` and `wake`. All five analog blocks are extracted in every transistor curve.

![DNL and INL of one mismatch sample](plot_linearity.png)

The DNL and INL of mismatch sample 1 at tt, from the transistor DC sweep and from the model with that sample's cell currents. The two agree within 0.00019 LSB at every code on that sample (INL; 0.00011 LSB in DNL, the run of `make plots`), and within 0.00012 LSB over the 20 seeds of the CI run.

![127 to 128 step](plot_step.png)

The 127 to 128 step on `outp` from the rising edge of `clk`, transistors and model. The doublet is the common-mode glitch of the switching cells, which cancels in the differential output.

![Wake from power-down](plot_wake.png)

The output currents after `pd` falls with `clk` high, at code 255, with the reference starting at release and its pin drained (`wake` at tt). The clock edges that follow show as small ticks, the clock feedthrough of the drivers, within 1 LSB of the final level.

![Model spectrum](plot_spectrum.png)

The model's spectrum of a full-scale sine of 41 cycles in 4,096 samples for mismatch sample 1, from the output's mean over each period, normalized to the fundamental.

## Layout

The drawn blocks, each from its own KLayout script (`make plot` redraws the pictures). Each block's layout note describes its floorplan and matching.

![Array layout](miyodac_array.png)

The current-source array (`doc/array_layout.md`).

![Bias layout](miyodac_bias.png)

The bias (`doc/bias_layout.md`), the PMOS 1:5 mirror and its copy in the second row from the top, the NMOS 1:4 in the bottom row.

![Switch pair layouts](miyodac_switch16.png) ![](miyodac_switch4.png)

The 16-unit and the 4-unit switch pair, the latter with its dummy fingers on the right (`doc/switch_layout.md`).

![Driver layout](miyodac_driver.png) ![Termination layout](miyodac_term.png)

The cell driver (`doc/driver_layout.md`) and the termination (`doc/term_layout.md`).
