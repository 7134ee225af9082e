# Switch pair layout

Each cell weight has its own switch pair cell, `miyodac_switch16`, `miyodac_switch8`, `miyodac_switch4`, `miyodac_switch2` and `miyodac_switch1`, with a subcircuit of the same name in `ip/miyodac_switch.spice`. The KLayout script `layout/miyodac_switch.py` draws all five from the kit's `nmos` PCell at L = 0.13 um and writes them to `build/gds/miyodac_switch<w>.gds`. All five share one pitch of 10.7 um across and 7.52 um up, so they sit side by side under the 19 drivers with their output tracks and tie rails joined by abutment.

![miyodac_switch16 layout](miyodac_switch16.png) ![miyodac_switch4 layout](miyodac_switch4.png)

## Floorplan and matching

The `outp` half sits above the tail bar and the `outn` half below it, the same PCell instances mirrored, so both sides see the same wiring. Each half has 16 fingers: the switch's `w` fingers of 2 um and, in a binary cell, a dummy of `16 - w` fingers of 1.3 um on `vss` to its left. A poly bar over the finger ends, contacted at every finger, under a Metal1 and a Metal2 line, forms the gate line. It spans all 16 fingers in every cell, so each driver sees about the same wiring, 4.6 to 4.7 fF from the extraction. The sources drop onto the tail bar on the mirror axis, 0.6 um wide on Metal1 and Metal2, which carries at most 62.7 uA. The drains meet the output track of their side, a straight Metal2 line 0.5 um wide across the whole cell. The dummy strips drop onto a Metal1 bar beside the tail bar, which joins the tie column at the cell's left edge. Tie rails run across the top and the bottom.

| Cell | Switch fingers a side | Dummy fingers a side | Extracted wiring |
|---|---|---|---|
| `miyodac_switch16` | 16 of 2 um | none | 19.5 fF |
| `miyodac_switch8` | 8 of 2 um | 8 of 1.3 um | 16.0 fF |
| `miyodac_switch4` | 4 of 2 um | 12 of 1.3 um | 13.9 fF |
| `miyodac_switch2` | 2 of 2 um | 14 of 1.3 um | 12.8 fF |
| `miyodac_switch1` | 1 of 2 um | 15 of 1.3 um | 12.3 fF |

| Port | Layer | Place |
|---|---|---|
| `tail` | Metal2 | tail bar, mid-length |
| `gp`, `gn` | Metal2 | gate line of each half |
| `outp`, `outn` | Metal2 | output track of each half, full width |
| `vss` | Metal1 | top tie rail |

## Dummy width

The dummy fingers were 1 um wide while the cells were simulated from the schematic, where `skew` gave 6.2 ps at tt with the array extracted. With the five cells extracted the binary cells turned up to 23.9 ps before the 16-unit cell, against the 20 ps of `cell_skew`. Magic makes every finger a device of its own, and the kit's model switches one device of `ng` fingers faster than `ng` single fingers with the same junction areas: splitting the schematic's devices into single fingers alone moved the skew from 6.2 to 35.4 ps (ngspice on a copy of the `skew` run's deck). The dummy fingers are now 1.3 um wide, set on the extracted cells. The schematic therefore reads 28.8 ps at tt, and the rows are held on the extracted cells.

## Results

Runs of `signoff run signoff/miyodac_switch.toml`, cells extracted (capacitance only). Each cell's area is 87.15 um2 (11.06 x 7.88 um with the implant overhang). DRC has no error in the kit's deck, and netgen matches all five cells. `switch` sinks each cell's full current from its tail with `gp` at `vddd` and the outputs at `vdda - 0.135 V`, and a replica of the array's unit, biased as in the macro, holds its drain at that tail. What the unit needs is its cascode's source plus that cascode's Vdsat, and the row `switch_tail_margin` holds the difference at 25 mV, the cascode's share of the headroom budget. Every weight runs at the same current per finger, so all five give the same figure.

| Corner | Tail | Unit needs | Margin |
|---|---|---|---|
| ss_cold | 0.500 V | 0.382 V | 0.119 V |
| tt | 0.685 V | 0.432 V | 0.253 V |
| ff_hot | 0.877 V | 0.501 V | 0.377 V |

Macro benches at tt, `signoff sim signoff/miyodac.toml BENCH --corner tt`, with `--schematic` and then with the array and the five cells extracted. The middle column comes from a copy of that configuration without the switch cells' layout keys, so only the array is extracted:

| Bench | Schematic | Array extracted | Array and switch pairs extracted |
|---|---|---|---|
| `skew` | 28.8 ps | 25.4 ps | 4.5 ps (14.6 ps at ss_cold, 5.1 ps at ff_hot) |
| `settling` | 1.241 ns | 1.290 ns | 1.401 ns |
| `codes` | 0.0023 LSB | | 0.0042 LSB |

With the switch pairs extracted, the `outp` glitch of the step is deeper, -15.1 LSB against -13.9 LSB, and its recovery comes about 0.1 ns later, which moves the settling time by the same 0.1 ns. The extracted 16-unit cell turns 38 ps later in `skew` (469 ps against 431 ps from the clock edge). The `codes` figure stays below 1% of its 0.5 LSB row, and its move was not traced.
