# Bias layout

The bias block is drawn by `layout/miyodac_bias.py`, a KLayout script that places the kit's `nmos`, `pmos` and `rppd` PCells in seven rows and wires them with straight tracks. `make` writes `build/gds/miyodac_bias.gds`, and `make plot` redraws the picture below from it. Every schematic size is drawn as it stands, including the 50.25 um of `xmp1`, whose 10.05 um fingers the PCell draws with contacts.

![miyodac_bias layout](miyodac_bias.png)

## Rows and matching

| Row, from the bottom | Content |
|---|---|
| 1 | NMOS 1:4, seven 4u/4.5u fingers in the order D M M I M M D (`xmi1` in the middle, `xmn1` as four fingers, dummies on `vss`), a substrate tie between every two fingers; the resistors of the bias and presets in segments of at most 6 um |
| 2 | the cascodes `xmi2` and `xmn2` as seven 16u/0.4u fingers in the same order; the `pg`, `pcas`, `vbn` and `vcas` presets and parking devices, the `vcas` stack; the second window's MOS capacitors |
| 3 | level shifter, `pd` buffers, reference switch, `ng` and `gt` parking and presets, the logic of both windows, the first window's capacitors |
| 4 | the level shifter's input PMOS in a well at `vddd`; the PMOS of the latch, the `pd` buffers, the reference switch, the parking devices, the `ng` and `gt` presets and both windows in one well at `vdda` |
| 5 | the PMOS of the `pg`, `pcas`, `vbn` and `vcas` presets, with the 320 um `pg` replica; the window resistors in segments of at most 10 um |
| 6 | PMOS 1:5 and its copy, 39 fingers of 10u/1.25u in one well |
| 7 | the PMOS cascodes, `xmp2` in a well on `xp1`, `xmp4` to `xmp4e` in a well on `xp3`, `xmp6` in a well on `xp5` |

The PMOS row counts its finger slots from -19 to 19 about the middle. `xmp1` takes slots 0, ±7 and ±14, `xmp5` takes -11, -3, 2, 4 and 8, and `xmp3` to `xmp3e` take the other 25, with two dummies (gate, source and drain on `vdda`) at each end. The slots of each device sum to zero, so all three have their centroid on the middle finger, and a linear gradient in x cancels in both ratios. Well ties sit between slots 4 and 5 and between 13 and 14 on both sides, so that no finger is more than 20 um from a tie. They widen the row symmetrically, and since `xmp5` has one slot beyond them on each side, the centroids stay exact. The NMOS 1:4 and its cascodes are symmetric about `xmi1` and `xmi2`.

## Wiring

Each row's gates and resistor ends drop on Metal1 to Metal2 tracks under the row, and its drains, sources and ties to tracks over it. Tracks of different nets share a lane where their spans leave room. A net that reaches more than one channel, and every port, has a Metal3 trunk, and the ports are labelled on Metal3 at the top edge. Every other net is labelled on its Metal2 tracks with its schematic name, so that benches probe `ng`, `pg`, `xp1` and the rest as in the schematic.

| Net | Track width | Trunk width |
|---|---|---|
| `vss`, `vdda` | 1.0 um | 2.0 um, down the centre of the NMOS or the PMOS mirror |
| `vbn` | 1.0 um | 2.0 um |
| `pg`, `pcas` | 0.8 um | 1.5 um |
| `vcas` | 0.6 um | 1.0 um |
| `ng`, `gt` | 0.3 um | 0.5 um |
| `xp3` | 1.0 um | 1.0 um |
| others | 0.3 um | 0.3 um (`iref` 0.6 um) |

Each supply comes down one column at the centre of its mirror, so the source drop along the mirror's track is symmetric about the centroid. Long resistors are drawn as straight segments in series, which netgen merges: the window resistors in segments of up to 10 um (`xdlr` as eight, `xdlr2` as six, `xhr` and `xhr2` as four each), and `xrin`, `xnir`, `xvir` and `xcir` in segments of up to 6 um.

## Results

| Figure | Result |
|---|---|
| Area | 16,553 um2 (109.69 x 150.91 um) |
| DRC, kit deck | 0 errors |
| LVS, netgen | match, 127 devices after merging |
| Current into the 51-unit diode | 198.66 uA (ss_cold), 199.66 uA (tt), 200.40 uA (ff_hot) |
| Wiring capacitance | 1.56 pF in all; `ng` 66 fF, `gt` 50 fF, `pg` 179 fF, `pcas` 176 fF, `vbn` 167 fF, `vcas` 84 fF |

The current and the area are from `signoff run signoff/miyodac_bias.toml`, on the netlist extracted from the layout (capacitance only), and match the schematic's within 0.02 uA. The wiring capacitance is summed by net from the same extraction. The row holds the current within 0.8% of 200 uA, the corner shift that the full-scale budget allows the whole chain.
