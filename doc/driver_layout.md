# Cell driver layout

The driver is drawn by `layout/miyodac_driver.py`, a KLayout script that reads the 33 devices and their sizes from the schematic, places the kit's `pmos` and `nmos` PCells in two rows and wires them on straight tracks. `make` writes `build/gds/miyodac_driver.gds`, and `make plot` redraws the picture below. The macro places this one cell 19 times.

![miyodac_driver layout](miyodac_driver.png)

## Floorplan

The PMOS devices form the upper row, in one NWell under the `vddd` rail and its n+ tie, and the NMOS devices the lower row, over the `vss` rail and its p+ tie. Every device is one finger at its schematic size, and each row is aligned on the diffusion edge that faces the channel. A source on a rail runs straight out to it, and the gate is then contacted under that source strip on the channel side. A device whose source is not on a rail (the transmission gate and the upper devices of the stacks) has its gate contact beyond its drain, so that gate, drain and source all reach the channel.

Between the rows runs a channel of seven Metal2 tracks at 0.5 um pitch. PMOS terminals drop to their track on Metal1 columns and NMOS terminals rise on Metal3 columns, so the columns of the two rows never cross each other. Which nets share a track is a table in the script, which refuses to draw when a net is missing or two spans on one track meet. The clock nets `ckb` and `ck` take the outer tracks, next to the row that holds most of their terminals. `ma`, which the master latch holds only weakly while `clk` is high, is kept off the track beside `ck`: there, the rising `ck` lifted a stored 0 by 0.18 V (crossing deck at tt, against 0.02 V in the schematic). In its present place a stored 1 dips by 0.11 V and a stored 0 is pulled towards `vss`.

| Group | PMOS row | NMOS row |
|---|---|---|
| shared, left | `xpdp`, `xckgp1`, `xckgp2`, `xmfp1`, `xmfp2`, `xmtp`, `xmip`, `xckp` | `xpdn`, `xckgh`, `xckgn2`, `xckgn1`, `xmfn1`, `xmfn2`, `xmtn`, `xmin`, `xckn` |
| pi side | `xpip`, `xpip2`, `xgnp`, `xkpp` | `xpin`, `xpin2`, `xgnn`, `xkpn` |
| ni side, mirror image | `xknp`, `xgpp`, `xnip2`, `xnip` | `xknn`, `xgpn`, `xnin2`, `xnin` |

## Matching and delay

The crossing of `gp` and `gn` is set by the slow rise of the inner stage against the slow fall of the output inverters, so the two halves must carry the same load. The ni side is the mirror image of the pi side about a vertical line, device by device and column by column. Each side holds one inner stage with the output inverter that its node drives (`pi` drives `xgnp`/`xgnn`), so `pi` and `ni` share one track, each within its own side. Only the keepers cross over: they sit next to the mirror line with their gates towards it, and their two cross connections (`pi~` and `ni~` in the script) take short tracks either side of the `pi`/`ni` track.

The wiring of the inner nodes and of the clock adds to the clock-to-switch delay, since the schematic carried estimated wire loads on `gp` and `gn` only. The extracted wiring (`signoff extract`, capacitance only) is 7.2 fF on `pi`, 7.1 fF on `ni`, 7.7 fF on `ck`, 9.1 fF on `ckb`, and 2.3 fF on each of `gp` and `gn`, where the schematic estimated 10 fF. The first floorplan had each output inverter beside its own inner stage, so `pi` and `ni` ran the whole cell on neighbouring tracks with 3.4 fF between them, which counts twice because the two nodes move in opposite directions. That layout put the clock-to-switch delay of the `skew` bench at 784 ps against 396 ps for the schematic. On an intermediate layout, one-off runs of the crossing deck with wiring capacitors deleted from the extracted netlist took its delay at tt from 496 ps to 300 ps without those of `ck` and `ckb`, and to 386 ps without those of `pi` and `ni`, which set the present track table.

| Port | Layer | Place |
|---|---|---|
| `d`, `clk`, `pd`, `gp`, `gn` | Metal2 | left end of the net's track |
| `vddd`, `vss` | Metal1 | rails along the top and the bottom |

Every inner net carries its schematic name as a Metal2 text on its track, so that benches probe `pi`, `ni`, `ck` and `ckb` in the extracted netlist as they do in the schematic.

## Results

The cell is 23.62 x 12.32 um, 291 um2, with no error in the kit's DRC deck and an LVS match in netgen. The row below comes from `signoff run signoff/miyodac_driver.toml` on the extracted netlist, and the schematic figures (without the removed wire estimates) from `signoff sim signoff/miyodac_driver.toml crossing --schematic`. The bench drives a 16-unit switch pair's gates, drawn as two kit devices with their tail fed by 62.75 uA, and the delay runs from the clock's mid-level to the crossing.

| Corner | Crossing, schematic | Crossing, extracted (row, at least 0.85) | Delay, schematic | Delay, extracted |
|---|---|---|---|---|
| tt | 0.919 | 0.942 (0.945 on the other edge) | 285 ps | 435 to 445 ps |
| ss_cold | 0.929 | 0.956 (0.958) | 432 ps | 676 to 690 ps |
| ff_hot | 0.902 | 0.921 (0.924) | 204 ps | 307 to 314 ps |

The crossing rises when extracted because the wiring on `pi` and `ni` slows the inner stage's rise, which holds the falling gate up for longer.

Runs of `signoff sim signoff/miyodac.toml BENCH --corner tt` with `--schematic`, with the array alone extracted (a copy of the configuration that was not kept), and with the array, driver and termination extracted (capacitance only):

| Bench | Figure | Schematic | Array extracted | All three extracted |
|---|---|---|---|---|
| `skew` | 16-unit clock-to-switch delay | 395.7 ps | 399.7 ps | 572.9 ps |
| `skew` | `skew_ps` | 6.4 ps | 10.7 ps | 9.6 ps |
| `settling` | `settle_ns` | 1.163 ns | 1.205 ns | 1.447 ns |
| `settling` | `settle_diff_ns` | 0.399 ns | 0.695 ns | 0.935 ns |
| `settling` | `peak_lsb` | 1.024 | 1.004 | 1.343 |

The drawn driver adds 173 ps of delay and 0.24 ns of settling, which still leaves 3.5 ns to the 5 ns row, while the drawn termination moves nothing (1.2048 ns with the array and termination extracted). Each output dips by about 14 LSB and then overshoots by 8 LSB as the switching cells' tails move, nearly alike on both pins, so `peak_lsb` shows how well that common-mode glitch cancels in the difference. It was 1.023 on the layout before the last change of the track table, which settled in 1.482 ns. The settling budget of the architecture gives the flip-flop and driver 0.4 ns at tt and 0.7 ns at `ss_cold`. The extracted crossing bench takes 0.44 ns at tt, over the budget, and 0.68 to 0.69 ns at `ss_cold`. At the falling edge of `clk` at ff_hot, `ck` now falls 170 ps after `clk` against 102 ps in the schematic, and the master's opening overlaps the slave's closing by 89 ps against 44 ps (one-off runs of the crossing deck). The decoder's launch margin, 183 ps at ff_hot with schematic drivers, should therefore shrink by about 68 ps; `launch` was not run, because it needs the routed decoder that `make flow` writes. Only these benches and only tt were run with the drawn driver; `wake`, `wake_step`, `codes`, `launch`, `powerdown`, `sine`, `model` and the other corners were not.
