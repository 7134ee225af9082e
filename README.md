# miyodac

miyodac is an 8-bit, 100 MS/s segmented current-steering DAC hard macro for IHP SG13G2 at 1.2 V. It makes the sine excitation of a wearable bio-impedance spectroscopy chip, which runs short multi-frequency bursts and sleeps between them, so it has a power-down with a fast, defined wake-up. In power-down the bias disconnects the reference and parks every gate, and on release the output approaches its final value from below. The four MSBs drive fifteen thermometer cells of 16 unit sources and the four LSBs drive binary cells of 8, 4, 2 and 1. Each cell has its own flip-flop, driver and NMOS switch pair, and each output is terminated on chip by 100 ohm of rsil to `vdda`.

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

The circuit is hand-written SPICE on sg13_lv devices in `ip/`, one block a file: `miyodac_bias`, `miyodac_array`, `miyodac_switch`, `miyodac_driver` and `miyodac_term`. The array is also drawn, as a common centroid with a ring of dummies, by the KLayout script `layout/miyodac_array.py` from the kit's `nmos` PCells (`doc/array_layout.md`), and every bench simulates its extracted netlist. `miyodac_core` holds everything but the terminations and `miyodac` is the macro. The decoder is `rtl/miyodac_decoder.sv`, which the benches run in ngspice through d_cosim with Icarus, except `powerdown`, which runs its routed netlist on the kit's cells. The real-number model is `model/miyodac_model.sv`. `doc/design_notes.md` has the design decisions and failures, and `doc/design_review.rst` the review of the plan.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `vdda`, `vddd`, `vss` | supply | 1.2 V analog (bias, terminations), 1.2 V digital (drivers, decoder), ground |
| `clk` | in | 100 MHz sample clock |
| `code[7:0]` | in | offset-binary code, sampled on the falling edge of `clk` |
| `pd` | in | power-down, high active |
| `rst_n` | in | decoder reset, low active, clears the register to code 0 |
| `iref` | in | 10 uA reference current sunk by the macro, about 0.65 V, at most 0.3 pF on the pin; open in power-down |
| `outp`, `outn` | out | differential current outputs, `vdda - 0.135 V` to `vdda`, 2 pF load each |

## Results

The figures come from `signoff run signoff/miyodac.toml` in a CI run of `.ci/run` on a clean clone, at the three corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow resistors) and ff_hot (1.32 V, 85 C, fast resistors). Every bench that holds the array simulates the netlist extracted from its drawn layout (capacitance only), with the other blocks from their schematics, which the table marks "extracted array". `powerdown` also holds the routed decoder on the kit's cell SPICE. The worst corner or sample is named. One LSB is 3.92 uA on each pin, and settling and wake are the worse of the two outputs. `doc/datasheet.md` has the same figures with the operating conditions and curves.

| Figure | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Full-scale current per output | 1.00 mA within 3% | 0.9936 to 1.0080 mA | ss_cold to ff_hot | `fullscale` | extracted array |
| Full scale per output, every mismatch sample | 0.97 to 1.03 mA (our own) | 0.9896 to 1.0192 mA, sigma 0.66% | tt, 30 samples | `linearity` | extracted array |
| Unit sigma_e, 1:1 mirror over sqrt(2) | at most 2% | 1.46% | tt, 200 samples | `mirror` | schematic |
| Worst \|DNL\| | at most 0.5 LSB | 0.246 LSB | tt, sample 18 of 30 | `linearity` | extracted array |
| Worst \|INL\|, endpoint fit | at most 0.5 LSB | 0.472 LSB | tt, sample 26 of 30 | `linearity` | extracted array |
| Settling of 127 to 128 to 0.5 LSB | at most 5 ns | 1.58 ns | ss_cold | `settling` | extracted array |
| The same step 200 ns after wake | at most 5 ns (our own) | 1.56 ns | ss_cold | `wake_step` | extracted array |
| Wake to 1 LSB at code 255, worse `clk` phase | at most 200 ns | 173 ns | ff_hot | `wake` | extracted array |
| Overshoot after wake | at most 4 LSB (our own) | 0.41 LSB | ff_hot | `wake` | extracted array |
| Power-down supply current, decoder included | at most 2 uA | 1.96 uA | ff_hot | `powerdown` | extracted array, routed decoder |
| Current into the `iref` pin in power-down | at most 0.1 uA (our own) | 0.018 uA | ff_hot | `powerdown` | extracted array |
| Unit source Vds over its Vdsat at code 255 | at least 0 (our own) | 40 mV | ss_cold | `fullscale` | extracted array |
| Active power, 1 MHz sine, decoder included | at most 3.5 mW | 1.68 mW (0.075 mW of it the decoder, from the flow's power report) | tt | `sine` | extracted array |
| Sine, worst sampled error | at most 0.5 LSB | 0.0027 LSB | tt | `sine` | extracted array |
| Code walk, worst settled error | at most 0.5 LSB | 0.0053 LSB | ff_hot | `codes` | extracted array |
| Model against transistors, midscale settling | within 20% | 6.8 to 8.9% | ff_hot worst | `model` | model, extracted array |
| Seeds with model SFDR of 55 dBc or more (stretch) | share at least 0.55 | 20 of 20, median 66.4 dBc, lowest 59.4 dBc | tt, 20 samples | `spectrum` | model |
| Model worst \|DNL\| and \|INL\| | at most 0.5 LSB (our own) | 0.246 and 0.455 LSB | tt, 20 samples | `spectrum` | model |
| Model against the transistor sweep, any code | within 0.05 LSB (our own) | 0.00004 LSB DNL, 0.00015 LSB INL | tt, 20 samples | `spectrum` | model, extracted array |
| Decoder bench failures, unknowns after reset | 0 | 0 and 0 | | `logic` | RTL and model in Icarus |
| Decoder flow: violations, setup and hold slack | 0, at least 0, at least 0 | 0, 2.47 ns, 5.18 ns | slow and fast, 5% derate | `flow` | routed decoder |
| Array area | reported | 12,010 um2 (116.9 x 102.7 um) | | `signoff run signoff/miyodac_array.toml` | drawn layout |

The drawn array alone passes its own configuration, `signoff/miyodac_array.toml`, with zero DRC errors in the kit's deck, an LVS match in netgen and a full scale from its own diode of 1.000 to 1.002 mA over the three corners (`array`, extracted). The four planted faults are caught: an LSB drain on the wrong track fails LVS, an NMOS mirror output given the width of one finger fails `full_scale_p`, a thermometer unit whose drain via is left out fails `model_dnl`, and a `>=` in the decoder's thermometer compare fails `logic_bench`.

The model (`model/miyodac_model.sv`) takes the cell currents, output conductance, clock-to-switch delay and edge of each cell weight, the glitch charge of a switching cell in 50 ps bins, the output time constant and the wake from block runs at each corner. Its 127 to 128 step settles in 1.42, 1.68 and 1.29 ns at tt, ss_cold and ff_hot against 1.32, 1.58 and 1.18 ns for the transistors, and without its glitch term in 1.24, 1.58 and 1.06 ns. `spectrum` gives the model a full-scale sine of 41 cycles in 4,096 samples (1.00098 MHz), whose ideal codes give 67.4 dBc. `sine` prints `sfdr_dbc` 55.0 dBc beside `sfdr_ideal_dbc` 55.0 dBc, because its one period at exactly 1 MHz repeats 100 codes whose quantization alone sets the spur.

The decoder registers the eight gated code bits on the falling edge of `clk` and decodes behind the register. It goes through the stock OpenROAD flow on sg13g2_stdcell (`make flow`, `flow/run_flow.py`) with no buffer on a code pin or `clk` and plain fill cells only (18 `fill_1`, 229 `fill_2`, no decap), into 751 um2 of cells on a 59.2 x 59.2 um block. The flow's DRC deck runs without its density rules, which are chip-level fill rules. The power-down figure of 1.96 uA leaves 2% of margin at ff_hot, and the decoder's leakage (about 0.5 uA there) is most of what the plan did not foresee. `powerdown` averages 20 cycles from 200 ns after `pd` rises, which reads 2 to 3% above a later window (design notes).

The wake figure is 173 ns with the release 2.5 ns after a rising edge of `clk` and 168 ns after a falling edge, and the mirror gate node settles with T0 of 43 to 53 ns. The `iref` pin may carry at most 0.3 pF: with 1 pF the wake of the second-cut bias took 248 ns with 103 LSB of overshoot at ff_hot (`wake` on a copy of the bench, array schematic, design notes). `make crossings` ran every crossing of the corners on the second-cut bias, array extracted, and every row held there (design notes). The third-cut bias ran at the two crossings that bound full scale and wake (design notes). The worst INL of 0.472 LSB comes from the mismatch draw and leaves little margin. Two budgets of the architecture are still missed after three recorded attempts, the corner shift of full scale (+0.80% against 0.8%, and 0.41% over supply against 0.2%) and the two mirror sigmas, and `signoff/pending` lists them. CI took 39 minutes on 8 cores against its 30-minute aim, which `signoff/pending` also keeps.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13, KLayout with the kit's PCells, Magic and Netgen (for the array's DRC, extraction and LVS), Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `$FLOW_HOME` (for the decoder), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the whole DAC on a 1 MHz sine at the typical corner, which prints its figures:

```
python3 -m pip install -r requirements.txt && make sine
```

Run the tests (the pytest cases, then `signoff run` whole on `signoff/miyodac_array.toml` and `signoff/miyodac.toml`):

```
python3 -m pip install -r requirements.txt && make test
```

`make plots` reruns one spectrum seed, `model` and `wake` at tt and redraws the datasheet's curves, and `make crossings` runs the crossings of the corners.
