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

The circuit is hand-written SPICE on sg13_lv devices in `ip/`, one block a file: `miyodac_bias`, `miyodac_array`, `miyodac_switch`, `miyodac_driver` and `miyodac_term`. The array is also drawn, as a common centroid with a ring of dummies, by the KLayout script `layout/miyodac_array.py` from the kit's `nmos` PCells (`doc/array_layout.md`), and every bench simulates its extracted netlist. `miyodac_core` holds everything but the terminations and `miyodac` is the macro. The decoder is `rtl/miyodac_decoder.sv`, which the benches run in ngspice through d_cosim with Icarus. `doc/design_notes.md` has the design decisions and failures, and `doc/design_review.rst` the review of the plan.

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

The figures come from `signoff run signoff/miyodac.toml` in a CI run of `.ci/run` on a clean clone, at the three corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow resistors) and ff_hot (1.32 V, 85 C, fast resistors). Every bench that holds the array simulates the netlist extracted from its drawn layout (capacitance only), with the other four blocks from their schematics, which the table marks "extracted array". The unit mirror has no array in it and is schematic. The worst corner or sample is named. Full scale is specified per output, so one LSB is 3.92 uA on each pin, and settling and wake are taken on each output against it, the worse of the two (the differential figure is printed beside).

| Figure | Limit | Result | Where | Bench | Netlist |
|---|---|---|---|---|---|
| Full-scale current per output | 1.00 mA within 3% | 0.993 to 1.013 mA | ss_cold to ff_hot | `fullscale` | extracted array |
| Full scale per output, every mismatch sample | 0.97 to 1.03 mA (our own) | 0.9925 to 1.0216 mA, sigma 0.66% | tt, 30 samples | `linearity` | extracted array |
| Unit sigma_e, 1:1 mirror over sqrt(2) | at most 2% | 1.46% | tt, 200 samples | `mirror` | schematic |
| Worst \|DNL\| | at most 0.5 LSB | 0.246 LSB | tt, sample 18 of 30 | `linearity` | extracted array |
| Worst \|INL\|, endpoint fit | at most 0.5 LSB | 0.471 LSB | tt, sample 26 of 30 | `linearity` | extracted array |
| Settling of 127 to 128 to 0.5 LSB | at most 5 ns | 1.58 ns (0.83 ns differential) | ss_cold | `settling` | extracted array |
| The same step 200 ns after wake | at most 5 ns (our own) | 1.57 ns | ss_cold | `wake_step` | extracted array |
| Wake to 1 LSB at code 255, worse `clk` phase | at most 200 ns | 143 ns | ff_hot | `wake` | extracted array |
| Overshoot after wake | at most 4 LSB (our own) | 0.41 LSB | ff_hot | `wake` | extracted array |
| Power-down supply current, decoder excluded | at most 2 uA | 1.26 uA | ff_hot | `powerdown` | extracted array |
| Current into the `iref` pin in power-down | at most 0.1 uA (our own) | 0.018 uA | ff_hot | `powerdown` | extracted array |
| Unit source Vds over its Vdsat at code 255 | at least 0 (our own) | 40 mV | ss_cold | `fullscale` | extracted array |
| Active power, 1 MHz sine, decoder excluded | at most 3.5 mW | 1.61 mW | tt | `sine` | extracted array |
| Sine, worst sampled error | at most 0.5 LSB | 0.0029 LSB | tt | `sine` | extracted array |
| Code walk, worst settled error | at most 0.5 LSB | 0.0062 LSB | ff_hot | `codes` | extracted array |
| SFDR of one sine period, 100 samples | printed | 55.0 dBc, against 55.0 dBc from its ideal codes | tt | `sine` | extracted array |
| Array area | reported | 12,010 um2 (116.9 x 102.7 um) | | `signoff run signoff/miyodac_array.toml` | drawn layout |

The drawn array alone passes its own configuration, `signoff/miyodac_array.toml`, with zero DRC errors in the kit's deck, an LVS match in netgen and a full scale from its own diode of 1.000 to 1.002 mA over the three corners (`array`, extracted). The planted faults of both configurations are caught: an LSB drain on the wrong track fails LVS, and an NMOS mirror output given the width of one finger fails `full_scale_p`.

`sine` prints two SFDR figures. `sfdr_dbc` is the circuit's, from the 100 settled samples of one period at exactly 1 MHz, and `sfdr_ideal_dbc` is that of the ideal 8-bit codes of the same record. Both are 55.0 dBc, so this record only shows that the circuit adds no spur above the quantization of its own codes. The specification's SFDR belongs to the model's `spectrum` bench, which is not built yet.

The wake figure is 143 ns with the release 2.5 ns after a rising edge of `clk`, and 138 ns after a falling edge, and `vcas` is the last bias node to settle. The mirror gate node settles with T0 of 35 to 46 ns. The approach is monotonic, and the `iref` pin falls from the bench reference's supply, where it sits in power-down, to 0.64 to 0.72 V. The `iref` pin may carry at most 0.3 pF: with 1 pF the wake took 248 ns with 103 LSB of overshoot at ff_hot (design notes).

The sigma of the DNL at the midscale carry is 0.075 LSB and that of the INL at midscale 0.143 LSB over the 30 samples, against the predictions sigma_e x 2^2.5 = 0.082 LSB and sigma_e x 8 = 0.117 LSB, so predicted over simulated is 1.09 and 0.81. The worst INL of 0.471 LSB leaves little margin. A run without mismatch gives an INL below 0.0001 LSB on the extracted array, so it comes from mismatch alone, and the 30 samples drew larger errors than the first cut's 30 (0.380 LSB), whose device numbering differed. The worst corner shift of full scale plus 3 sigma of its mismatch is 3.30% (the goal `full_scale_shift_plus_3_sigma_pct`), against the architecture's budget of 2.86%, and `signoff/pending` keeps the bias budgets that are missed. The power figures exclude the decoder, which runs in d_cosim until the routed decoder joins the benches. The model, the decoder's logic bench and flow, two planted faults and the datasheet are not built yet, and `signoff/pending` lists them.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 with OSDI and XSPICE (d_cosim), Icarus Verilog 13, KLayout with the kit's PCells, Magic and Netgen (for the array's DRC, extraction and LVS), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.11. Only SIGNOFF PASS, the last line of `signoff run`, is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the main job, the whole DAC on a 1 MHz sine at the typical corner, which prints its figures:

```
python3 -m pip install -r requirements.txt && make sine
```

Run the tests (the pytest cases, then `signoff run` whole on `signoff/miyodac_array.toml` and `signoff/miyodac.toml`):

```
python3 -m pip install -r requirements.txt && make test
```
