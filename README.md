# miyodac

miyodac is an 8-bit, 100 MS/s segmented current-steering DAC hard macro for IHP SG13G2 at 1.2 V. It makes the sine excitation of a wearable bio-impedance spectroscopy chip, which runs short multi-frequency bursts and sleeps between them, so it has a power-down with a fast, defined wake-up. In power-down the bias disconnects the reference and parks every gate. On release it presets each large bias node from a replica of its own diode, so the output approaches its final value from below whether or not the system's reference ran through the sleep. The four MSBs drive fifteen thermometer cells of 16 unit sources and the four LSBs drive binary cells of 8, 4, 2 and 1. Each cell has its own flip-flop, driver and NMOS switch pair, and each output is terminated on chip by 100 ohm of rsil to `vdda`.

```
   code[7:0]  rst_n   clk   pd        iref (10 uA)
       |        |      |     |            |
  +----v--------v--+   |     |     +------v------+
  | decoder        |<--+-----+---->| bias        |--- vbn (200 uA into a 51-unit diode)
  | 4 MSB -> 15    |   |     |     |             |--- vcas
  | register on    |   |     |     +-------------+
  | NOR(clk, pd)   |   |     |     +------------------------------+
  +-------+--------+   |     |     | array, 255 units: 15 x 16,   |
          | t, b       |     |     | 8, 4, 2, 1, and the diode    |
  +-------v--------+   |     |     +--------------+---------------+
  | 19 drivers     |<--+-----+                    | 19 tails
  | flip-flop,     |--- gate pairs ---> 19 switch pairs ---> outp, outn
  | high crossing  |                                   100 ohm to vdda each
  +----------------+
```

The circuit is hand-written SPICE on sg13_lv devices in `ip/`, one block a file: `miyodac_bias`, `miyodac_array`, `miyodac_switch`, `miyodac_driver` and `miyodac_term`. The switch file holds one subcircuit per cell weight, `miyodac_switch16` to `miyodac_switch1`, the binary ones with a dummy pair that gives every driver the load of a 16-unit cell. Every block is also drawn, by one short KLayout script a block under `layout/` that places the kit's PCells and wires them on straight tracks: the array as a common centroid with a ring of dummies (`doc/array_layout.md`), the bias with its NMOS 1:4 and PMOS 1:5 mirrors as common centroids with dummies (`doc/bias_layout.md`), the five switch pairs on one pitch (`doc/switch_layout.md`), the driver with its two halves mirrored (`doc/driver_layout.md`) and the termination as one straight rsil bar (`doc/term_layout.md`). Every bench simulates the netlists extracted from those layouts. `miyodac_core` holds everything but the terminations and `miyodac` is the macro. The decoder is `rtl/miyodac_decoder.sv`, which the benches run in ngspice through d_cosim with Icarus, except `powerdown` and `launch`, which run its routed netlist on the kit's cells. The real-number model is `model/miyodac_model.sv`. `doc/design_notes.md` has the design decisions and failures, and `doc/design_review.rst` the review of the plan.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdda`, `vddd`, `vss` | supply | 1.2 V analog (bias, terminations), 1.2 V digital (drivers, decoder), ground |
| `clk` | in | 100 MHz sample clock |
| `code[7:0]` | in | offset-binary code, sampled on the falling edge of `clk` |
| `pd` | in | power-down, high active, at `vddd` levels; shifted into the `vdda` domain in the bias |
| `rst_n` | in | decoder reset, low active, clears the register to code 0 |
| `iref` | in | 10 uA reference current sunk by the macro, about 0.65 V, at most 0.3 pF on the pin; open in power-down |
| `outp`, `outn` | out | differential current outputs, `vdda - 0.135 V` to `vdda`, 2 pF load each |

## Results

The figures below come from `signoff run signoff/miyodac.toml` in one CI run of `.ci/run` on a clean clone with an empty HOME (the run of the bias with its NMOS 1:4 at 4u/4.5u and its window gates sized for their wiring, before the documents were brought up to it), at the three corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow resistors) and ff_hot (1.32 V, 85 C, fast resistors). Every transistor bench simulates all five analog blocks (bias, array, switch pairs, drivers and terminations) from the netlists extracted from their drawn layouts, capacitance only, which the table marks "extracted". `powerdown` and `launch` also hold the routed decoder on the kit's cell SPICE; `signoff` reports their rows as "met on the schematic" because those kit cells have no layout extracted. The wiring between the blocks is still the core netlist's estimate, because the macro is not assembled yet. The worst corner or sample is named. One LSB is 3.92 uA on each pin, and settling and wake are the worse of the two outputs. `doc/datasheet.md` has the same figures with the operating conditions and curves, and the design notes ("Schematic to extracted") give each figure's move from the run before the blocks were drawn.

| Figure | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Full-scale current per output | 1.00 mA within 3% | 0.9930 to 1.0087 mA | ss_cold to ff_hot | `fullscale` | extracted |
| Full scale per output, every mismatch sample | 0.97 to 1.03 mA (our own) | 0.9892 to 1.0126 mA, sigma 0.67% | tt, 30 samples | `linearity` | extracted |
| Unit sigma_e, 1:1 mirror over sqrt(2) | at most 2% | 1.46% | tt, 200 samples | `mirror` | schematic unit pair |
| Worst \|DNL\| | at most 0.5 LSB | 0.240 LSB | tt, sample 23 of 30 | `linearity` | extracted |
| Worst \|INL\|, endpoint fit | at most 0.5 LSB | 0.336 LSB | tt, sample 5 of 30 | `linearity` | extracted |
| Settling of 127 to 128 to 0.5 LSB | at most 5 ns | 1.67 ns | ss_cold | `settling` | extracted |
| The same step 200 ns after wake | at most 5 ns (our own) | 1.65 ns | ss_cold | `wake_step` | extracted |
| Wake to 1 LSB at code 255, worst of four cases | at most 200 ns | 157.6 ns at the three corners; 182.7 ns at ss, 85 C, 1.08 V | tt, `clk` high; the crossing, `clk` low | `wake` | extracted |
| Overshoot after wake, worst of four cases | at most 4 LSB (our own) | 2.16 LSB (`outn`) | tt | `wake` | extracted |
| Power-down supply current once settled, decoder included | at most 2 uA | 1.926 uA | ff_hot | `powerdown` | extracted, routed decoder |
| Current into the `iref` pin in power-down, equal and split supplies | at most 0.1 uA (our own) | 0.018 uA | ff_hot | `powerdown`, `powerdown_split` | extracted |
| `vdda` current in power-down with `vddd` split, against equal supplies | within 5% (our own) | 3.3% | ff_hot | `powerdown_split` | extracted |
| Wrong codes at the switch gates, routed decoder into the drivers | 0 (our own) | 0 | ff_hot and ss_cold | `launch` | routed decoder, extracted drivers and switch pairs |
| Margin from a driver's slave closing to its input's change | at least 50 ps (our own) | 137.9 ps | ff_hot | `launch` | routed decoder, extracted drivers and switch pairs |
| Unit source Vds over its Vdsat at code 255 | at least 0 (our own) | 40 mV | ss_cold | `fullscale` | extracted |
| Active power, 1 MHz sine, decoder included | at most 3.5 mW | 1.73 mW (0.075 mW of it the decoder, from the flow's power report) | tt | `sine` | extracted |
| Sine, worst sampled error | at most 0.5 LSB | 0.0022 LSB | tt | `sine` | extracted |
| Code walk, worst settled error | at most 0.5 LSB | 0.081 LSB | ss_cold | `codes` | extracted |
| Skew of the binary cells against the 16-unit cell | at most 20 ps, 30 ps at ss_cold (our own) | 6.5 ps at tt, 11.0 ps at ss_cold | tt, ss_cold | `skew` | extracted |
| Model against transistors, midscale settling, worst of each output and the difference | within 20% | 0.9 to 5.6% | ff_hot (difference) | `model` | model, extracted |
| Seeds with model SFDR of 55 dBc or more, with its dynamic terms (stretch) | share at least 0.55 | 20 of 20, median 67.3 dBc, lowest 62.7 dBc | tt, 20 samples | `spectrum` | model |
| Model worst \|DNL\| and \|INL\| | at most 0.5 LSB (our own) | 0.217 and 0.336 LSB | tt, 20 samples | `spectrum` | model |
| Model's sum of cell currents against the transistor sweep, any code | within 0.001 LSB (our own) | 0.000031 LSB DNL, 0.00012 LSB INL | tt, 20 samples | `spectrum` | model, extracted |
| Decoder bench failures, unknowns after reset | 0 | 0 and 0, in 11,857 checks | | `logic` | RTL and model in Icarus |
| Decoder flow: violations, setup and hold slack | 0, at least 0, at least 0 | 0 (the kit's full DRC deck and the router), 2.47 ns, 5.18 ns | slow and fast, 5% derate | `flow` | routed decoder |

Each drawn block passes its own configuration of kind analog in the same CI run, with zero DRC errors in the kit's deck, an LVS match in netgen and one row on the block alone, extracted:

| Block | Configuration | Row | Result | Area |
|---|---|---|---|---|
| Current-source array | `signoff/miyodac_array.toml` | full scale from its own diode, 0.97 to 1.03 mA; every cell's weight within 0.25 LSB | 0.9999 to 1.0022 mA; 2e-14 LSB | 12,303 um2 (119.75 x 102.74 um) |
| Bias | `signoff/miyodac_bias.toml` | current into a 51-unit diode, 200 uA within 0.8% | 198.66 to 200.40 uA | 16,553 um2 (109.69 x 150.91 um) |
| Switch pairs, 16, 8, 4, 2 and 1 | `signoff/miyodac_switch.toml` | tail voltage margin at full current, at least 25 mV | 118.8 mV (ss_cold) to 376.7 mV | 87.15 um2 each (11.06 x 7.88 um) |
| Cell driver | `signoff/miyodac_driver.toml` | `gp`/`gn` crossing at least 0.85 of `vddd`; delay at most 400 ps, 700 ps at ss_cold | 0.893 (ff_hot) to 0.949; 369 ps (tt), 575 ps (ss_cold) | 353 um2 (24.64 x 14.32 um) |
| Termination | `signoff/miyodac_term.toml` | resistance at 1 mA, 70 to 135 ohm | 97.2 to 102.0 ohm | 341 um2 (5.96 x 57.21 um) |

With the decoder's 3,502 um2, the blocks as the macro instantiates them (19 drivers and switch pairs, two terminations) sum to 41,400 um2, without the wiring between them. The five planted faults are caught in the same CI run: the LSB's track run to the `tb1` trunk fails LVS and a thermometer unit whose drain via is left out fails `array_cell_weights` (array configuration), an NMOS mirror output given the width of one finger fails `full_scale_p`, the binary cells' switch without its dummy pair fails `cell_skew` (73 to 78 ps), and a `>=` in the decoder's thermometer compare fails `logic_bench`.

The wake bench releases `pd` 2.5 ns after a rising and after a falling edge of `clk`, each with the reference running through the sleep and with the reference starting at release, its pin drained to `vss`, all from the state of a long sleep with 0.3 pF on the pin. At release the bias presets its mirror gate, its PMOS gate and cascode, `vbn` and `vcas` from small replicas of its own diodes, each landing below its final level, so the wake does not depend on the pin's history. The twelve cases wake in 132.7 to 157.6 ns, the four cases of each corner within 5 ns of each other, so the plan's goal of 160 ns is met. At the slow, hot crossing (ss, 85 C, 1.08 V), where the presets land furthest below final and the mirror gate recovers slowest, the four cases wake in 177.7 to 182.7 ns, which the row `wake_slow_hot` holds to 200 ns in every run. The mirror gate's recovery sets the tail, so the NMOS 1:4 runs at a low overdrive for its area, and the gates that time the preset windows are sized to drive their drawn wiring (design notes). The `iref` pin may carry at most 0.3 pF.

`pd` is level-shifted from `vddd` into the `vdda` domain inside the bias, with no static current, and while `vddd` is below about 0.5 V with `vdda` up the bias stays powered down (`make pd_ramp`, design notes). The two supplies may therefore sit anywhere in their range independently. `powerdown` sleeps 2 us with the clock stopped and then takes windows of four whole cycles with the clock and codes running, so its figure is the settled current: 1.926 uA at ff_hot (0.954 uA from `vdda`, 0.972 uA from `vddd`) leaves 3.7% of margin on the 2 uA row. The `vdda` share rose by 40 nA with the present bias, whose window gates were widened for the wake at the slow, hot crossing; a short deck of the bias and array in power-down puts about 20 nA of that on the wider gates, and the rest was not traced.

The model (`model/miyodac_model.sv`) takes its parameters as a generated include from block runs at each corner: the cell currents, output conductance and termination, and for each edge and side of each cell weight a ramp and two glitch pulses, with the tail-to-tail coupling of the extracted array. Its 127 to 128 step agrees with the transistors within 0.9% at tt, 5.2% at ss_cold and 5.6% at ff_hot, each on the difference. `spectrum` runs the model with its dynamic terms on a full-scale sine of 41 cycles in 4,096 samples (1.00098 MHz), whose ideal codes give 67.4 dBc, and prints the static SFDR beside (lowest 62.1 dBc, median 67.3 dBc). `sine` prints `sfdr_dbc` 55.0 dBc beside `sfdr_ideal_dbc` 55.0 dBc, because its one period at exactly 1 MHz repeats 100 codes whose quantization alone sets the spur.

The array's placement and switching sequence keep the INL that a 1% bowl, 1% gradients in x and y, bowls along each axis and a saddle would add at 0.013 LSB or less each (`make layout`), and `vss` is strapped along both sides. One `linearity` run with wire resistance, outside CI, gave 0.00078 LSB of INL from the rails and gate lines (design notes). The decoder goes through the stock OpenROAD flow on sg13g2_stdcell (`make flow`) with no buffer on a code pin or `clk` and plain fill cells only, into 751 um2 of cells on a 59.2 x 59.2 um block, and the `flow` bench runs the kit's full KLayout deck on its GDS without the density rules, which are rules of the filled chip.

`signoff/pending` lists what is still open: two budgets of the architecture missed after three recorded attempts, the corner shift of full scale (+0.74% at ff_hot and -0.76% at the slow, hot crossing, against 0.8%, and 0.41% over supply against 0.2%) and the two mirror sigmas; the plan's 160 ns wake goal; the macro's assembly; and CI time, 76 minutes on 8 cores against the 30-minute aim.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13, KLayout with the kit's PCells, Magic and Netgen (for the drawn blocks' DRC, extraction and LVS), Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME` (for the decoder), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the whole DAC on a 1 MHz sine at the typical corner, which prints its figures:

```
python3 -m pip install -r requirements.txt && make sine
```

Run the tests (the pytest cases, then `signoff run` whole on the configuration of each drawn block and on `signoff/miyodac.toml`):

```
python3 -m pip install -r requirements.txt && make test
```

`make plots` reruns one spectrum seed, `model` and `wake` at tt and redraws the datasheet's curves, and `make crossings` runs the crossings of the corners.
