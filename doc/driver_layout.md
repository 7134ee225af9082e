# Cell driver layout

The driver is drawn by `layout/miyodac_driver.py`, a KLayout script that reads the 33 devices and their sizes from the schematic, places the kit's `pmos` and `nmos` PCells in two rows and wires them on straight tracks. `make` writes `build/gds/miyodac_driver.gds`, and `make plot` redraws the picture below. The macro places this one cell 19 times.

![miyodac_driver layout](miyodac_driver.png)

## Floorplan

The PMOS devices form the upper row, in one NWell under the `vddd` rail and its n+ tie, and the NMOS devices the lower row, over the `vss` rail and its p+ tie. Every device is one finger at its schematic size, and each row is aligned on the diffusion edge that faces the channel. A source on a rail runs straight out to it, and the gate is then contacted under that source strip on the channel side. A device whose source is not on a rail (the transmission gate and the upper devices of the master's feedback stacks) has its gate contact beyond its drain, so that gate, drain and source all reach the channel. The four output inverters take their gate contact beyond the source instead, on the far side from the drain, so that the columns of `pi` and `gn` (and of `ni` and `gp`) do not run side by side: there they coupled 1.27 fF, which passed each clock edge's kick on the inner node on to the switch gates (design notes, "Clock feedthrough of the drawn driver"). This brought the coupling to 0.88 fF and made the cell 1 um wider. The four clocked devices of the inner stage (`xpip2`, `xpin2`, `xnip2`, `xnin2`) do the same, so that the `ck` and `ckb` gate columns stand beyond the stack node, not beside the `pi` or `ni` drain column: beside it, `ck` coupled 1.0 fF to `pi` and 1.28 fF to `ni`.

Between the rows runs a channel of nine Metal2 tracks at 0.5 um pitch. PMOS terminals drop to their track on Metal1 columns and NMOS terminals rise on Metal3 columns, so the columns of the two rows never cross each other. Which nets share a track is a table in the script, which refuses to draw when a net is missing or two spans on one track meet. The clock nets `ckb` and `ck` take the outer tracks, next to the row that holds most of their terminals. `ma`, which the master latch holds only weakly while `clk` is high, is kept off the track beside `ck`: there, the rising `ck` lifted a stored 0 by 0.18 V (crossing deck at tt, against 0.02 V in the schematic). In its present place a stored 1 dips by 0.11 V and a stored 0 is pulled towards `vss`. Across the pi and ni sides, the switch gates `gn` and `gp` have a track of their own with a free track between it and `ckb`, and the keepers' cross connection `ni~` has a free track between it and `ck`; the nets on those free tracks (`pd`, `mfp`, `ckgs`, `mfn`) end within the shared devices. One track apart, `ckb` coupled 0.155 fF to `gn` and 0.143 fF to `gp`; now it couples 0.072 and 0.064 fF, and what remains is mostly where the columns of `gn` and `gp` cross the clock tracks.

| Track, top to bottom | Nets, left to right |
|---|---|
| 0 | `ckb` |
| 1 | `pd`, `mfp` |
| 2 | `piu`, `gn`, `gp`, `niu` |
| 3 | `ma` |
| 4 | `pdb`, `d`, `pis`, `pi~`, `nis` |
| 5 | `clk`, `mb`, `pi`, `ni` |
| 6 | `ni~` |
| 7 | `ckgs`, `mfn` |
| 8 | `ck` |

| Group | PMOS row | NMOS row |
|---|---|---|
| shared, left | `xpdp`, `xckgp1`, `xckgp2`, `xmfp1`, `xmfp2`, `xmtp`, `xmip`, `xckp` | `xpdn`, `xckgh`, `xckgn2`, `xckgn1`, `xmfn1`, `xmfn2`, `xmtn`, `xmin`, `xckn` |
| pi side | `xpip`, `xpip2`, `xgnp`, `xkpp` | `xpin`, `xpin2`, `xgnn`, `xkpn` |
| ni side, mirror image | `xknp`, `xgpp`, `xnip2`, `xnip` | `xknn`, `xgpn`, `xnin2`, `xnin` |

## Matching and delay

The crossing of `gp` and `gn` is set by the slow rise of the inner stage against the slow fall of the output inverters, so the two halves must carry the same load. The ni side is the mirror image of the pi side about a vertical line, device by device and column by column. Each side holds one inner stage with the output inverter that its node drives (`pi` drives `xgnp`/`xgnn`), so `pi` and `ni` share one track, each within its own side. Only the keepers cross over: they sit next to the mirror line with their gates towards it, and their two cross connections (`pi~` and `ni~` in the script) take short tracks either side of the `pi`/`ni` track.

The wiring of the inner nodes and of the clock adds to the clock-to-switch delay, since the schematic carried estimated wire loads on `gp` and `gn` only. The extracted wiring of the present cell (capacitance only, summed from the netlist of `signoff run signoff/miyodac_driver.toml`) is 6.7 fF on `pi`, 6.5 fF on `ni`, 7.7 fF on `ck`, 9.2 fF on `ckb`, and 2.1 fF on `gp` and 2.2 fF on `gn`, where the schematic estimated 10 fF. The first floorplan had each output inverter beside its own inner stage, so `pi` and `ni` ran the whole cell on neighbouring tracks with 3.4 fF between them, which counts twice because the two nodes move in opposite directions. That layout put the clock-to-switch delay of the `skew` bench at 784 ps against 396 ps for the schematic. On an intermediate layout, one-off runs of the crossing deck with wiring capacitors deleted from the extracted netlist took its delay at tt from 496 ps to 300 ps without those of `ck` and `ckb`, and to 386 ps without those of `pi` and `ni`, which set the present track table.

With that wiring and the first clock stage, the delay from the clock edge to the crossing was 435 to 445 ps at tt, over the 0.4 ns that the settling budget of the architecture gives the flip-flop and driver. The slow inner node can only rise once the fast one has fallen, because its keeper NMOS holds it low until then, so the whole edge runs in series through `ck`, and the clock inverter's 0.6 um PMOS, driving the `ck` track, was its slowest step at 98 ps. The clock stage is therefore stronger than the schematic first had it: `xckp` is 1.2 um, `xckn` 0.6 um and `xckgn2` 3 um, which makes the NMOS row 1 um taller. Of the three, only `xckp` holds `vddd` across its channel in power-down, where `ck` is low. The section "Delay of the drawn driver" of the design notes records the runs behind these sizes.

| Port | Layer | Place |
|---|---|---|
| `d`, `clk`, `pd`, `gp`, `gn` | Metal2 | left end of the net's track |
| `vddd`, `vss` | Metal1 | rails along the top and the bottom |

Every inner net carries its schematic name as a Metal2 text on its track, so that benches probe `pi`, `ni`, `ck` and `ckb` in the extracted netlist as they do in the schematic.

## Results

The cell is 24.64 x 14.32 um, 353 um2, with no error in the kit's DRC deck and an LVS match in netgen. The extracted figures below come from `signoff run signoff/miyodac_driver.toml`, which ends in SIGNOFF PASS, and the schematic figures (without the removed wire estimates) from `signoff sim signoff/miyodac_driver.toml crossing --schematic`. The bench drives a 16-unit switch pair's gates, drawn as two kit devices with their tail fed by 62.75 uA, and the delay runs from the clock's mid-level to the crossing. Its figure `delay_ps` is the later of the two data edges, held by the rows `driver_delay` (400 ps at tt and ff_hot) and `driver_delay_slow` (700 ps at ss_cold).

| Corner | Crossing, schematic | Crossing, extracted (row, at least 0.85) | Delay, schematic | Delay, extracted |
|---|---|---|---|---|
| tt | 0.924 | 0.928 (0.929 on the other edge) | 268 ps | 363 to 369 ps |
| ss_cold | 0.933 | 0.949 (0.949) | 407 ps | 566 to 575 ps |
| ff_hot | 0.909 | 0.893 (0.896) | 191 ps | 258 to 261 ps |

The schematic columns are those of the output NMOS at 0.7 um, before it went to 1.5 um against the clock kick; the extracted columns are of the present cell.

With the output NMOS at 0.7 um the crossing rose when extracted (0.948 at tt), because the wiring on `pi` and `ni` slows the inner stage's rise, which holds the falling gate up for longer; the 1.5 um NMOS pulls the falling gate down sooner and brings it back below the schematic's.

A single-driver transient at ff_hot with `pd` high, the clock running and `d` held low or high (a one-off deck on the extracted netlist) draws 17.7 and 20.5 nA from `vddd`, against 16.4 and 19.1 nA with the first clock stage. The 1.4 nA more of each driver adds about 26 nA for the 19 drivers to the macro's power-down current at ff_hot, against the 2 uA row. The whole CI run of the present cell gave 1.879 uA at ff_hot, against 1.825 uA in the run before the blocks were drawn.

Earlier runs of `signoff sim signoff/miyodac.toml BENCH --corner X` with the array, switch pairs, driver and termination all extracted (capacitance only), with the driver's first clock stage (on a copy of the project with the earlier schematic, not kept) and with the present one, both with the output NMOS at 0.7 um:

| Bench | Corner | Figure | First clock stage | Present clock stage |
|---|---|---|---|---|
| `skew` | tt | 16-unit clock-to-switch delay | 611.6 ps | 553.9 ps |
| `skew` | tt | `skew_ps` | 7.2 ps | 7.9 ps |
| `settling` | tt | `settle_ns` | 1.567 ns | 1.517 ns |
| `settling` | tt | `settle_diff_ns` | 0.957 ns | 0.896 ns |
| `settling` | tt | `peak_lsb` | 1.190 | 1.143 |
| `launch` | ff_hot | `margin_ps` (wrong codes) | 119.0 ps (0) | 136.1 ps (0) |
| `launch` | ff_hot | `overlap_ps` | 89.9 ps | 65.5 ps |
| `launch` | ss_cold | `margin_ps` (wrong codes) | 298.2 ps (0) | 336.0 ps (0) |
| `launch` | ss_cold | `overlap_ps` | 204.0 ps | 152.5 ps |

`peak_lsb` shows how well the common-mode glitch of the switching cells' tails cancels in the difference. At the falling edge of `clk` the master opens as `ckb` rises and the slave closes as `ck` falls. The wider `xckn` pulls `ck` down sooner, so the overlap is shorter and the decoder's launch margin larger than with the first clock stage. With schematic drivers and switches the margin was 183 ps at ff_hot.

The whole CI run of the present cell (its output NMOS at 1.5 um and the track table above; clean clone, empty HOME, every block extracted, SIGNOFF PASS) gave, at tt, ss_cold and ff_hot:

| Bench | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `skew` | 16-unit clock-to-switch delay | 494.7 ps | 739.9 ps | 365.7 ps |
| `skew` | `skew_ps` | 6.0 ps | 10.9 ps | 2.7 ps |
| `settling` | `settle_ns` | 1.365 ns | 1.669 ns | 1.180 ns |
| `settling` | `settle_diff_ns` | 0.785 ns | 1.057 ns | 0.607 ns |
| `wake` | `wake_ns`, worst of four cases | 177.6 ns | 172.7 ns | 177.6 ns |
| `launch` | `margin_ps` (wrong codes) | | 339.4 ps (0) | 137.9 ps (0) |
| `launch` | `overlap_ps` | | 151.2 ps | 64.8 ps |

With the code held, each clock edge still kicks the outputs through the switch gates. In the `wake` runs of `signoff sim` with this cell, `outp` stayed within +0.66 and -0.61 LSB of its final level over the final window at ss_cold and +0.55 and -0.77 LSB at ff_hot, inside the 1 LSB band that the bench holds (design notes, "Clock feedthrough of the drawn driver").
