# Output termination layout

Each output is terminated by one `miyodac_term` cell, a single straight rsil bar of w = 4 um and l = 56.15 um drawn by the kit's `rsil` PCell, with a substrate tie beside it. `layout/miyodac_term.py` writes `build/gds/miyodac_term.gds`, and `make plot` redraws the picture below. The macro places the cell twice, once for `outp` and once for `outn`.

![miyodac_term layout](miyodac_term.png)

## Floorplan

The bar runs straight up from its `bottom` head to its `top` head, so LVS reads the PCell's own length and no bend correction applies. At full scale each output carries 1 mA, 0.25 mA per um of width, and the PCell's heads take it on a contact bar across the whole width. The resistor's third terminal is the substrate under it, which a p+ tie 0.5 um wide, running beside the bar over its length, brings out as `vss`. The two instances need no matching beyond their common geometry, since each output is held to its own LSB.

| Port | Layer | Place |
|---|---|---|
| `top` | Metal1 | head at the far end of the bar, to `vdda` in the macro |
| `bottom` | Metal1 | head at the origin, to the output |
| `vss` | Metal1 | middle of the substrate tie |

## Results

The cell is 5.96 x 57.21 um, 341 um2, with no error in the kit's DRC deck and an LVS match in netgen. The row comes from `signoff run signoff/miyodac_term.toml` on the extracted netlist, whose bench forces 1 mA from `top`, held at the supply, to `bottom`.

| Corner | Resistance (row, 70 to 135 ohm) |
|---|---|
| tt | 100.02 ohm |
| ss_cold (high resistor corner, -20 C) | 97.22 ohm |
| ff_hot (low resistor corner, 85 C) | 101.95 ohm |

The upper bound is the architecture's output range, `vdda` - 0.135 V at 1 mA. The specification names 100 ohm without a tolerance, so the lower bound keeps the full-scale swing at 70 mV or more. The resistor's temperature coefficient (+3100 ppm/K) works against its corner at both ends, so the widest values come at the crossings: `signoff sim signoff/miyodac_term.toml resistance` gave 134.27 ohm at ss_cold and 85 C and 73.81 ohm at ff_hot and -20 C, both inside the bounds.

`fullscale` at tt (`signoff sim signoff/miyodac.toml fullscale --corner tt`) gave 1.000984 mA on `outp` and 1.000978 mA on `outn` with the array, driver and terminations extracted, against 1.000978 and 1.000979 mA from the schematic, and `settling` moved from 1.2047 to 1.2048 ns when the terminations were extracted beside the array (a copy of the configuration that was not kept). The extracted bar carries 25 fF from its body to `vss`, coupled to its heads by 0.17 fF each.
