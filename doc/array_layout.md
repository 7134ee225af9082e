# Current-source array layout

The array is drawn by `layout/miyodac_array.py`, a KLayout script that places the kit's `nmos` PCells on a fixed grid and wires them with straight tracks. `make` writes `build/gds/miyodac_array.gds`, and `make plot` redraws the picture below from it.

![miyodac_array layout](miyodac_array.png)

## Unit and grid

A unit is its source (w=1.2u l=3.4u) with its cascode (w=1.2u l=0.5u) to the right, joined by Metal1 between the source drain and the cascode source. The unit pitch is 6.0 um across and 4.4 um up. The 306 units sit on 15 columns by 21 rows of slots, and a ring of dummy units one slot wide surrounds them. A dummy has its gates, sources and drains on `vss`, so LVS drops it as a shorted device.

Every group is placed point-symmetric about the centre slot, so its centroid falls on the centre:

| Group | Units | Placement |
|---|---|---|
| `tm0` to `tm14` | 16 each | four pairs in one outer and four in one inner row pair, interleaved with two other cells |
| `tb3` | 8 | one pair in each of the four row pairs next to the centre row |
| `tb2`, `tb1` | 4, 2 | centre row |
| `tb0` | 1 | centre slot |
| diode | 51 | 25 pairs spread over all rows, and one unit beside the centre |
| dummies | 9 inside | the mirror slot of the diode's odd unit, and four pairs on the centre column |

Splitting each thermometer cell between an outer and an inner row pair means that a bowl-shaped gradient, which point symmetry does not cancel, shifts all fifteen cells by nearly the same amount. The script prints each group's centroid offset in pitches and stops without writing the GDS if any reaches one pitch or any group has the wrong number of units. Only the diode is off centre, by 0.020 pitch.

## Wiring

| Net | Layer | Route |
|---|---|---|
| `vbn`, `vcas` | Metal2, Metal3 | one gate line of each per row, under the diffusion, joined by two Metal3 trunks left of the ring |
| `tm0` to `tm14`, `tb0` to `tb3` | Metal2, Metal3 | one track per group present in a row (at most four), run right to the group's Metal3 trunk |
| diode drains | Metal1, Metal2 | the drain strip runs down to the row's `vbn` line |
| `vss` | Metal1 | a substrate tie rail under every row, joined by the tie ring |

Every port is labelled in the top cell, on Metal3 at the top of its trunk (`vss` on the tie ring). Each unit's inner node carries its schematic name as a Metal1 text label (for example `sm0_0`), so that benches can probe it in the extracted netlist as they do in the schematic.

## Results

The figures below are from `signoff run signoff/miyodac_array.toml` in a CI run of `.ci/run`, on the netlist extracted from the layout, with the bench's copy of the second-cut `vcas` stack.

| Figure | Result |
|---|---|
| Area | 12,010 um2 (116.9 x 102.7 um, with trunks) |
| DRC, kit deck | 0 errors |
| LVS, netgen | match |
| Full scale, 200 uA into the diode, outputs at 0.5 V | 0.9999 mA (ss_cold), 1.0006 mA (tt), 1.0022 mA (ff_hot) |
| `vcas` from the bench's copy of the bias stack | 0.741 V (ss_cold), 0.696 V (tt), 0.661 V (ff_hot) |

The extracted wiring puts about 1.0 pF on `vbn`, 0.65 pF on `vcas`, 110 to 160 fF on each thermometer output and 24 fF on `tb0`. The thermometer tracks run over the rest of their row to reach the trunks, which makes up most of the output capacitance.

The macro's own benches simulate the extracted array once the models configuration lists its layout, with every other block still from its schematic. Single runs with `signoff sim signoff/miyodac.toml BENCH --corner CORNER`, made with the first-cut bias and switch before the second cut replaced them, gave:

| Bench | Corner | Extracted array | Array schematic, no wire loads |
|---|---|---|---|
| `fullscale` | tt | 1.0039 mA each output, 96 s | 1.0039 mA, 84 s |
| `fullscale` | ss_cold | 0.9888 mA | not run |
| `fullscale` | ff_hot | 1.0171 mA | not run |
| `settling` | tt | 0.59 ns, 110 s | 0.36 ns, 92 s |
| `settling` | ss_cold | 0.82 ns | not run |
| `settling` | ff_hot | 0.46 ns | not run |
| `wake` | ss_cold | 80.1 ns, 409 s | not run |

Settling is slower than on the schematic because of the output wiring above, and stays well inside its limit.
