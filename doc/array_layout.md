# Current-source array layout

The array is drawn by `layout/miyodac_array.py`, a KLayout script that places the kit's `nmos` PCells on a fixed grid and wires them with straight tracks. Which group each slot holds, and the order in which the thermometer cells switch, are in `layout/miyodac_placement.py`, a plain Python module that the measurement code reads as well. `make` writes `build/gds/miyodac_array.gds`, and `make plot` redraws the picture below from it.

![miyodac_array layout](miyodac_array.png)

## Unit and grid

A unit is its source (w=1.2u l=3.4u) with its cascode (w=1.2u l=0.5u) to the right, joined by Metal1 between the source drain and the cascode source. The unit pitch is 6.0 um across and 4.4 um up. The 306 units sit on 15 columns by 21 rows of slots, and a ring of dummy units one slot wide surrounds them. A dummy has its gates, sources and drains on `vss`, so LVS drops it as a shorted device.

## Placement

The placement is written as a map of the slots in `layout/miyodac_placement.py`, top row first. The letters `A` to `O` are the fifteen thermometer cells, the digits `3` to `0` are `tb3` to `tb0`, `r` is the reference diode and `.` a dummy. Every group is point-symmetric about the centre slot, so a linear gradient in any direction cancels within each group.

| Group | Units | Placement |
|---|---|---|
| thermometer cells | 16 each | four pairs in one outer and four in one inner row pair, three cells to a row pair |
| `tb3` | 8 | four pairs in row pairs 10, 5 (two) and 2 |
| `tb2`, `tb1` | 4, 2 | pairs in row pairs 8 and 4, and 6 |
| `tb0` | 1 | centre slot |
| diode | 51 | 25 pairs in the columns left free by the cells, and one unit right of the centre |
| dummies | 9 inside | the centre row, which holds only `tb0` and five diode units besides |

Row pairs are counted from the centre outwards, so row pair 10 is the top and bottom row. A bowl, unlike a linear gradient, is the same in a slot and in its mirror, so point symmetry does nothing against it, and each cell's share of a bowl is the mean of the bowl over its units. The outer and inner row pair of a cell are therefore paired from both ends: 10 with 1, 9 with 2, 8 with 3, 7 with 4 and 6 with 5. The cells' mean squared row offsets then run from 30.5 to 50.5 rows squared, where the first placement, which paired them in switching order from the outside in, ran from 18.5 to 62.5. Equal moments cannot be reached with two row pairs a cell (design review R34), so the rest is left to the switching sequence.

Across a row, each cell takes one of three column groups, whose offsets from the centre column are -7, 1, 2, 4 (group A), -6, -3, 3, 6 (group B) and -4, -2, -1, 7 (group C). The offsets of each group sum to zero, so a saddle gradient (x times y) adds nothing to any thermometer cell. The three groups are interleaved along the row, which leaves columns 2, 7 and 12 for the diode and the binary cells. A cell takes group A in its outer row pair and C in its inner one, or B and A, or C and B, so that no cell takes group B, whose offsets carry the most x squared, twice. The binary cells sit at mean squared offsets close to those of the whole array, because a binary cell on the centre row would carry almost no bowl while everything else does, which shows up as INL at the low codes of every segment.

The decoder drives `t[k]` into cell `tm k`, so the switching sequence is simply which lettered cell is `tm k`. It is `GEOBMFLHAKJCNID`: `tm0` is cell G, `tm1` cell E, and so on. The sequence alternates cells with more and less bowl than the average, so the running sum of their errors, which is the INL at the segment boundaries, stays small. It was found by a seeded search over orders and binary places that minimised the worst of the four bowl figures below, run once and not kept in the project; the map and the sequence are what the script checks, not the search.

## Gradients

Each figure is the worst INL that an imposed error pattern adds, endpoint fit over the 256 codes, in LSB of the differential output. The pattern scales every unit's current by 1 + e(x, y), with x and y the unit's offset from the centre slot in um. Each pattern is 1% at the array's farthest unit slot, the corner slot at 42 um across and 44 um up (60.8 um from the centre), or at the farthest column or row for the one-sided patterns. The diode's share of a pattern only scales full scale, which the endpoint fit takes out.

| Pattern | e(x, y) | First placement | Present placement |
|---|---|---|---|
| bowl | 1% (x² + y²) / (42² + 44²) | 0.089 LSB | 0.0099 LSB |
| gradient in x | 1% x / 42 | 0 | 0 |
| gradient in y | 1% y / 44 | 0 | 0 |
| bowl in x alone | 1% x² / 42² | 0.035 LSB | 0.0112 LSB |
| bowl in y alone | 1% y² / 44² | 0.153 LSB | 0.0131 LSB |
| saddle | 1% x y / (42 × 44) | 0.034 LSB | 0.0086 LSB |

Any centred quadratic error is a sum of the last three, so their INL bounds that of a bowl of any shape. The script prints all six beside the centroid offsets and refuses the placement, writing no GDS, when any of them exceeds 0.05 LSB, when a centroid is one pitch or more off centre, when a group has the wrong number of units, when a slot and its mirror differ (apart from the diode's odd unit), or when a row needs more tracks than fit. `python3 layout/miyodac_placement.py` prints the same check without KLayout. The first placement's figures come from the same functions applied to its slots.

The first version of this note claimed that splitting each cell between an outer and an inner row pair let a bowl hit all fifteen cells alike. That was wrong: the first placement switched the cells from the outside in, so their mean squared row offset fell steadily from `tm0` to `tm14`, and a bowl in y added 0.15 LSB (design review R25).

## Wiring

| Net | Layer | Route |
|---|---|---|
| `vbn`, `vcas` | Metal2, Metal3 | one gate line of each per row, under the diffusion, joined by two Metal3 trunks left of the ring, the `vbn` trunk 3 um wide and next to the ring |
| diode drains | Metal1 to Metal3 | the drain strip drops onto a Metal3 force line of its row, which runs left to the `vbn` trunk |
| `tm0` to `tm14`, `tb0` to `tb3` | Metal2, Metal3 | one track per group present in a row (at most four), run right to the group's Metal3 trunk |
| `vss` | Metal1, Metal4 | a substrate tie rail under every row, joined by the tie ring, and a Metal4 strap 6 um wide over the dummy column on each side |

A row has room for four Metal2 tracks between its gate lines and the next row's tie rail, because a drain via pad may not come closer to that rail. The placement keeps three thermometer cells and at most one binary cell in every row for that reason, and the check counts the tracks before anything is drawn. Spreading a cell over more row pairs would need more tracks than fit.

Each strap is fed from every tie rail through a stack of vias (Metal1 to Metal4 on Metal2 and Metal3 bars as tall as the rail), so every row's rail is driven from both ends and no current runs along a long Metal1 path. The first layout had a single `vss` label on the left side of the tie ring, so the rails carried each row's current across the whole array.

The diode's 200 uA must reach its 51 drains without running along a wire that also sets gates, because every millivolt between two gates is about 0.7% between their currents. The drains therefore have their own Metal3 line in each row (a force line), and the Metal2 gate lines carry no current at all. Both meet only on the `vbn` trunk, which is 3 um wide and labelled at mid-height, so the drop along it stays near 0.06 mV. In the first layout the drains hung on the gate lines and the trunk was 0.3 um wide and fed at its top. With the straps already in place, that wiring spread the gates by 2.8 mV.

Every port is labelled in the top cell, on Metal3 at the top of its trunk, except `vbn`, which is labelled in the middle of its trunk, and `vss`, which is labelled on Metal4 in the middle of each strap. Each unit's inner node carries its schematic name as a Metal1 text label (for example `sm0_0`), so that benches can probe it in the extracted netlist as they do in the schematic.

## Results

The figures below are from `signoff run signoff/miyodac_array.toml` on the netlist extracted from the layout (capacitance only), with the bench's copy of the second-cut `vcas` stack.

| Figure | Result |
|---|---|
| Area | 12,303 um2 (119.75 x 102.74 um, with trunks) |
| DRC, kit deck | 0 errors |
| LVS, netgen | match |
| Full scale, 200 uA into the diode, outputs at 0.5 V | 0.9999 mA (ss_cold), 1.0006 mA (tt), 1.0022 mA (ff_hot) |

The extracted wiring (`signoff extract`, capacitance only) puts 1.15 pF on `vbn`, 0.69 pF on `vcas`, 114 to 160 fF on each thermometer output, 132 fF on `tb3`, 84 fF on `tb2`, 51 fF on `tb1` and 19 fF on `tb0`. The force lines and the wide trunk added 0.13 pF to `vbn`, about 1% of what that node holds with the bias, so the wake was not rerun for it. The thermometer tracks run over the rest of their row to reach the trunks, which makes up most of the output capacitance. `tb2` doubled from 40 fF when it left the centre row for row pairs 8 and 4.

## Rail resistance

CI extracts capacitance only, so the drop along `vss` never reaches a CI run. It was checked once on a copy of `signoff/miyodac.toml` whose array cell has `parasitics = "rc"`, with `linearity` at tt and no mismatch (`signoff sim COPY linearity --corner tt --samples 0`), so that the printed DNL and INL are systematic alone.

| Layout | DNL | INL |
|---|---|---|
| capacitance only (present layout) | 0.000004 LSB | 0.00008 LSB |
| first layout, one `vss` label, diode drains on the gate lines | 0.063 LSB | 0.092 LSB |
| present layout, both straps and the force lines | 0.00085 LSB | 0.00078 LSB |

The design notes keep the two steps in between and the operating point that showed where the drop sat. With both straps the sources of all 306 units lie within 27 uV of each other.

## Macro benches on the present layout

Runs with `signoff sim signoff/miyodac.toml BENCH --corner tt`, array extracted (capacitance only), every other block from its schematic:

| Bench | Figure |
|---|---|
| `fullscale` | 1.00099 mA on each output, unit source 46.6 mV over its Vdsat |
| `settling` | 1.32 ns (1.317 ns in the CI run of the first layout) |
| `linearity`, 30 samples | worst DNL 0.255 LSB (sample 4), worst INL 0.452 LSB (sample 17), midscale INL sigma 0.131 LSB |
| `spectrum`, 20 samples | model worst INL 0.452 LSB, 0.450 LSB with a 1% bowl imposed (`model_bowl_inl_lsb`), the bowl moving each seed's worst INL by -0.010 to +0.009 LSB; SFDR median 65.8 dBc, lowest 59.9 dBc |

Only these benches and only tt were run on the present layout; `wake`, `powerdown`, `codes`, `sine`, `model` and the other corners were not. The extracted netlist numbers its devices differently after every change of the drawing, so each mismatch sample draws other errors than in the CI run of the first layout (worst INL 0.472 LSB, sample 26). The worst INL of a sweep is a draw, and these figures say nothing about the layout beyond that the rows still hold.
