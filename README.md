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

All figures are from the schematic (no layout is drawn yet), made by `signoff run signoff/miyodac.toml` in CI at the three corners tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, slow resistors) and ff_hot (1.32 V, 85 C, fast resistors). The worst corner or sample is named.

| Figure | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Full-scale current per output | 1.00 mA within 3% | 0.989 to 1.017 mA | ss_cold to ff_hot | `fullscale` |
| Unit sigma_e, 1:1 mirror over sqrt(2) | at most 2% | 1.46% | tt, 200 samples | `mirror` |
| Worst \|DNL\| | at most 0.5 LSB | 0.224 LSB | tt, worst of 30 samples | `linearity` |
| Worst \|INL\|, endpoint fit | at most 0.5 LSB | 0.380 LSB | tt, worst of 30 samples | `linearity` |
| Settling of 127 to 128 to 0.5 LSB | at most 5 ns | 0.54 ns | ss_cold | `settling` |
| Wake to 1 LSB at code 255 | at most 200 ns | 88 ns | ff_hot | `wake` |
| Power-down supply current | at most 2 uA | 1.21 uA | ff_hot | `powerdown` |
| Active power, 1 MHz sine | at most 3.5 mW | 1.61 mW | tt | `sine` |
| Sine, worst sampled error | at most 0.5 LSB | 0.0011 LSB | tt | `sine` |
| Code walk, worst settled error | at most 0.5 LSB | 0.0042 LSB | ss_cold | `codes` |
| SFDR of one sine period, 100 samples | printed | 55.0 dBc | tt | `sine` |

The sigma of the DNL at the midscale carry is 0.072 LSB and that of the INL at midscale 0.124 LSB over the 30 samples, against the predictions sigma_e x 2^2.5 = 0.082 LSB and sigma_e x 8 = 0.117 LSB, so predicted over simulated is 1.15 and 0.94. The power excludes the decoder, which runs in d_cosim. The model, the decoder's logic bench and flow, the array layout and the planted faults are not built yet, and `signoff/pending` lists them.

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
