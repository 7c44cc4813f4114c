# cdac8: 8-bit capacitor DAC

The 8-bit array is a binary-weighted charge-redistribution DAC on 3.3 V devices, with a reference of 3.0 V. Bit k owns 2^k MIM units, a termination unit completes the 256, and each bottom plate is driven by a CMOS switch between `vref` and `vss`. The top plate is reset through a transmission gate to `vrst`.

The block and the three cells that it is built from each pass the kit's KLayout DRC, Magic's full DRC and Netgen LVS in `signoff run signoff/cdac8.toml`, which ends in `SIGNOFF PASS`, and every row of the specification is met on the extracted array at the five corners. The layout checker (`python3 -m roltile.check designs/cdac8.toml build/gds/cdac8.gds`) confirms the array's matching from the GDS, and the gradient gate (`make gradient`) holds the placement against a linear gradient.

## Performance

Figures from `signoff run signoff/cdac8.toml` on the extracted netlist (`parasitics = "c"`), with `vref` at 3.0 V and the top plate reset to 0 V with code 0. DNL and INL are the worst of 40 mismatch samples at each corner. The table is read from that run's `spec/values.csv` and the post scripts' logs under `build/signoff/cdac8/spec/`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DNL, worst of 40 (LSB) | 0.5 | 0.129 | 0.114 | 0.114 | 0.146 | 0.146 |
| INL, endpoint, worst of 40 (LSB) | 0.5 | 0.085 | 0.075 | 0.074 | 0.096 | 0.094 |
| Gain error (%) | 3 | 0.718 | 0.622 | 0.624 | 0.834 | 0.836 |
| LSB (mV) | | 11.635 | 11.646 | 11.646 | 11.621 | 11.621 |
| Settling to 0.5 LSB after an MSB step, rise / fall (ns) | 20 | 4.33 / 2.45 | 4.37 / 2.82 | 5.61 / 4.25 | 3.09 / 1.55 | 4.29 / 2.33 |
| Top plate's least margin below `vdd` + 0.3 V, linearity run (V) | 0 | 0.596 | 0.298 | 0.295 | 0.895 | 0.894 |

The DNL holds a systematic part of about −0.1 LSB at the step from code 63 to 64 (mean of the 40 tt samples −0.101 LSB). Bit 6 carries 86.57 fF of bottom-plate wiring to `top` against 88.83 fF on bits 0 to 5 together. The rest is mismatch, with a sigma of 0.0136 LSB at the MSB step over the 40 tt samples. The gain error comes from 55.8 fF of wiring from `top` to still nets and the reset gate's own capacitance, against 9.17 pF of array. It is signed, and a full scale longer than `vref`·255/256 would read negative, which `signoff` fails against the row's lone maximum.

## Benches

Each bench is an ngspice deck written by `python3 benches/cdac8_deck.py`. It resets the top plate through the reset gate with code 0 and `vrst` at 0 V until 8 ns, then steps the bit inputs with 100 ps edges, and the post script `benches/cdac8_post.py` turns the run's log into figures.

| Bench | Codes, each held | Figures |
|---|---|---|
| `linearity` | 0, 1, 2, 4, ..., 128, 255, 63, 64, 127, 128, 20 ns | `dnl_lsb`, `inl_lsb`, `dnl_63_64_lsb`, `dnl_127_128_lsb`, `loop_vs_transistor_lsb`, `top_headroom_v` |
| `transfer` | 0, 255, 20 ns | `gain_error_pct`, `lsb_mv`, `top_headroom_v` |
| `settling` | 0, 128, 0, 30 ns | `settle_ns` (with `settle_rise_ns` and `settle_fall_ns`), `top_headroom_v` |

The top plate is read 0.1 ns before each next edge. The linearity bench takes each bit's weight as its one-hot step from code 0 and builds all 256 codes as sums of those weights (`roltile.model.transfer.loop`). Endpoint DNL and INL follow from those codes. The steps 63 to 64 and 127 to 128 are also measured at transistor level, each in the LSB of the measured end points, and `dnl_lsb` is the largest magnitude of the loop's DNL and those two steps. `dnl_63_64_lsb` and `dnl_127_128_lsb` are signed. `loop_vs_transistor_lsb` is the larger of the two steps' differences between loop and transistor level, at most 0.007 LSB over the 200 samples of `signoff run signoff/cdac8.toml`. Gain error is the shortfall of the step from 0 to 255 against `vref`·255/256. Settling is timed from the 50 % point of `d7` to the last time the top plate lies more than half an LSB from its value at the end of the step, with the LSB taken from the step itself, and `settle_ns` is the slower edge.

Every array bench also prints the top plate's highest voltage over the run and its margin below `vdd` + 0.3 V, where the reset gate's PMOS drain diode would start to leak the top plate's charge. The project's rows `headroom_linearity` (every sample), `headroom_transfer` and `headroom_settling` require a margin of at least 0 at every corner. The least is 0.295 V, at `ss_hot`, where a glitch at the step from 255 to 63 reaches 3.005 V on a 3.0 V supply.

In one sign-off run on the development machine, a run of the linearity deck took 1.55 s on average, and the 225 runs took 366.5 s of ngspice time (`python3 -m roltile.runtimes build/signoff/cdac8/spec`, which `make check` prints after each sign-off run). The figures were compared with hand calculations in the study "Second calculations of the 8-bit array's figures" (`python3 studies/second_calculations/run.py`, also in `make check`).

## Gradient

`python3 -m roltile.model.gradient` scales each extracted unit of the array by 1 + G·((x − x_c)·cos θ + (y − y_c)·sin θ) with G = 2 × 10⁻⁴ per um, at 12 angles from 0° to 165°, with each bit's wiring to `top` added unscaled. It reads the unit positions and bits from the GDS through the layout checker and the units and wiring from the netlist of `signoff extract`. The gate passes only when the library placement's worst DNL and INL are within 0.5 LSB and below those of the row-order baseline `cdac8_rows`, which the same generator draws and `signoff run` also checks in DRC, LVS and extraction.

| Placement | Worst DNL (LSB) | Worst INL (LSB) |
|---|---|---|
| `cdac8`, common centroid | 0.101, at every angle | 0.067, at every angle |
| `cdac8_rows`, row order | 1.354, at 90° | 0.677, at 90° |

The figures are from `make gradient` in `make check`. The library's figures are the wiring's systematic part alone, because the point-symmetric placement cancels the gradient (study "Linear gradient on the 8-bit array").

## Ports

| Port | Layer | Direction | Function |
|---|---|---|---|
| `d0` to `d7` | met1 | in | bit inputs, 3.3 V logic, high puts the bit's bottom plates at `vref` |
| `rst`, `rst_n` | met1 | in | top-plate reset, active high, and its complement |
| `vrst` | met1 | in | reset level of the top plate |
| `top` | met4 | inout | common top plate, at the end of the shielded track |
| `vref` | met4 | supply | DAC reference, 3.0 V |
| `vdd` | met3 | supply | 3.3 V, pre-drivers and the reset gate's n-well |
| `vss` | met1 | supply | ground, substrate, dummies, termination unit and shields |

The bit nets `b0` to `b7` carry labels on their rails for probing and for the layout checker. They are not ports.

## Floor plan

The block is 115.92 um wide and 140.37 um tall, 16271 um² (`cdac8.area_um2` from `signoff run signoff/cdac8.toml`). The array of 19 × 19 sites at a pitch of 6.2 um fills the upper 116 um. Below it lie the eight bit rails on met1, the `vdd` rail on met3 and the `vref` rail on met4, and then a row of the eight switches, MSB at the left, with the reset gate at the right end under the top-plate track. The switches stand on a common `vss` rail along their substrate taps.

## Placement

![cdac8 placement](cdac8_placement.png)

The map is written by `python3 doc/placement.py` from the placer. Bit 0 sits on the centre site (row 9, column 9). Bits 1 to 7 take pairs of sites that are point-symmetric about the centre, dealt out from the centre in proportion to each bit's size, so every bit's centroid lies exactly on the centre and a linear gradient in any direction cancels. The ring of 72 sites and the first and last core rows hold dummies, 105 in all, and the termination unit sits at the end of the first core row beside the spine, paired with a dummy at the opposite end of the last core row. The 15 middle rows hold exactly the 255 bit units, so every row strap crosses bit units only. The row-order baseline (`roltile.place.rows`) fills the same 255 sites row by row from the bottom, MSB first, and is kept for the gradient comparison.

## Routing

Every unit's bottom plate drops by its own `via2` onto a met2 bit line of its bit, 0.28 um wide on a 0.42 um grid under the plates of its column. The lines keep one global grid, on which 9 tracks reach a plate's `via2` in every column, so the design table allows 9 bit-line nets a column (`max_nets`). No column holds more than 5 (the columns line of the layout checker in `make check`). The termination unit needs no bit line, because its bottom plate joins the `vss` mesh. The bit lines leave the array at the bottom edge and land by `via1` on their bit's rail, and each rail reaches its switch's output on a met2 drop in a gap between columns.

The dummies tie their top plate to their own bottom plate by one `via3` on the plate's strip, 0.30 um clear of the `capm`, and their met3 plates are joined into one mesh with the termination unit's plate. The mesh reaches the `vss` rail on met2 down the left side, so `vss` needs no bit line inside the array.

A met4 strap 2.0 um wide runs along each of the 15 bit rows over the unit centres and joins the met4 spine, 1.0 um wide, in the gap between the last core column and the ring. The termination unit joins the spine on a short strap of its own. The spine leaves the array through the gap in the ring's bottom row and continues as the top-plate track to the reset gate, where it drops to met2 through an island in the met3 plane. Along the 6.1 um of track outside the array (the shield line of the layout checker in `make check`), grounded met4 lines 0.5 um wide run at 0.3 um on both sides and close under the track's end, and a grounded met3 plane lies below it, kept 1.34 um from the nearest `capm` (Magic's capm.11).

## Switches

Bit k's switch is the MSB's with its output stage scaled by 2^(k−7), and one finger of the kit's least width (0.42 um) where that scaling falls below it. The pre-driver is the same for every bit.

| Bit | Output NMOS, fingers × W / L (um) | Output PMOS, fingers × W / L (um) |
|---|---|---|
| 7 | 8 × 2.0 / 0.5 | 8 × 5.0 / 0.5 |
| 6 | 4 × 2.0 / 0.5 | 4 × 5.0 / 0.5 |
| 5 | 2 × 2.0 / 0.5 | 2 × 5.0 / 0.5 |
| 4 | 1 × 2.0 / 0.5 | 1 × 5.0 / 0.5 |
| 3 | 1 × 1.0 / 0.5 | 1 × 2.5 / 0.5 |
| 2 | 1 × 0.5 / 0.5 | 1 × 1.25 / 0.5 |
| 1 | 1 × 0.42 / 0.5 | 1 × 0.625 / 0.5 |
| 0 | 1 × 0.42 / 0.5 | 1 × 0.42 / 0.5 |

## Extraction and wiring

The block is extracted with capacitance only (`parasitics = "c"`). Both settings were extracted and simulated once on an MSB step at `ss_hot` (study "Extraction of the 8-bit array", `python3 studies/extraction/run.py`). Wire resistance added 1.6 ns to the settling time, 7.16 ns against 5.60 ns, and made the transient 18 times slower, so `"c"` keeps the 40-sample rows within the CI budget while the settling limit of 20 ns keeps its margin.

`signoff run signoff/cdac8.toml` gives `cdac8.wiring_fF` = 1449 fF, the wiring capacitance of every net of the block. Of this, 406.9 fF is on `top` (same study, from the `"c"` netlist of `signoff extract`). 351.0 fF of that couples `top` to the bottom-plate nets, 1.35 to 1.59 fF a unit, and adds to the bit weights. The remaining 55.9 fF loads `top` against fixed nodes, 50.9 fF of it to `vss`. The reset gate's off capacitance of 16.6 to 19.0 fF (row `reset_c_off`) comes on top of it, and the sum stays under the plan's 95 fF target for array wiring, track and reset gate. The gate's own cell wiring is counted in both figures.

## Layout checker

`python3 -m roltile.check designs/cdac8.toml build/gds/cdac8.gds` reads the GDS and the design table only. It finds every `capm`, traces each unit's plates through the metals and vias to the labels with `klayout.db`'s netlist extraction (a `via3` on `capm` joins the top plate to met4, not the met3 below) and prints one line a check. On the built array (`make check`):

| Check | Result |
|---|---|
| units | 2^k units on each bit, one termination unit, 361 units |
| centroid | worst 0.000 um (every bit exactly on the centre, in integer nm) |
| dummies | 105 of 105 dummies with both plates on `vss` |
| columns | worst 5 of 9 nets |
| shield | 6.100 um of track, shielded on both sides |

The units check also requires every `capm` to lie wholly over met3 of its own bottom-plate net. The ground net is the net of the dummies, and the termination unit's bottom plate, every dummy plate and the shield metal must all be on it, whatever their labels say. The shield check covers both long sides of the track outside the array, its free end, and the met3 plane under it, which may stop only within 1.34 um of a `capm` and within 0.45 um of the track's own met3 island. The array's edge is the `capm` extent grown by the plate's enclosure and, at the bottom, by the strip (`[unit] strip` of the design table).

It exits 0 when every check holds, 1 when one fails and 2 when it cannot run. A plate on an unlabelled net, such as a dummy cut off from the mesh, counts as an unknown net and exits 2.

## Planted faults

| Fault | Patch | Gate | Result in `signoff run signoff/cdac8.toml` |
|---|---|---|---|
| MSB drawn one unit short | `tests/faults/msb_short.patch` | layout checker (`b7 127/128`) | caught |
| bit-6 route opened | `tests/faults/bit6_open.patch` | `lvs` | caught |
| top plate shorted to `b0` | `tests/faults/top_b0_short.patch` | `lvs` | caught |
| one MIM spacing below the rule | `tests/faults/mim_spacing.patch` | `drc` | caught |
| row-order placement | `tests/faults/row_order.patch` | gradient gate (`not below row order`) | caught |
| row-order placement | `tests/faults/row_order.patch` | layout checker (`centroid  fail`) | caught |

LVS merges the 128 parallel units of the MSB and compares 127 against 128 within its 1 % tolerance, so the layout checker gates the short MSB.

## Unit capacitor (`mim_unit`)

The unit is 4.0 um by 4.0 um of `capm` over its own `met3` bottom plate, which encloses the `capm` by 0.14 um. The plate carries a 0.45 um strip beyond the lower `capm` edge, and the plate's `via2` lands on that strip, 0.305 um from the `capm`. Magic's deck holds `via2` at least 0.14 um from `capm` (capm.8), a rule that the kit's KLayout deck lacks. The top plate is reached by a 9 by 5 array of `via3` under a 2.0 um `met4` strap, which the array will run along each row.

| Port | Layer | Function |
|---|---|---|
| `top` | met4 | top plate (`capm`) |
| `bot` | met2 | bottom plate, through the strip's `via2` |

The model gives 34.4 fF at the typical corner. The extracted unit adds the strap's fringe to the plate. The figures below are from `signoff sim signoff/cdac8.toml unit --corner NAME`, which runs `benches/unit.sp` on the extracted netlist (and on the schematic with `--schematic`).

| Corner | `top` to ground, `bot` grounded (fF) | `bot` to ground, `top` grounded (fF) |
|---|---|---|
| tt, schematic | 34.45 | 34.45 |
| tt | 35.97 | 36.69 |
| ss_cold, ss_hot (cap high) | 41.71 | 42.43 |
| ff_cold, ff_hot (cap low) | 30.79 | 31.52 |

## Bottom-plate switch (`bp_switch`)

The switch is a pre-driver on `vdd` followed by an output inverter between `vref` and `vss`, so that `d` high puts `out` at `vref`. The pre-driver's high level of `vdd` holds the output PMOS off with its gate 0.3 V above its source at 3.3 V. The output PMOS has its own n-well on `vref`, 2.0 um from the pre-driver's well on `vdd` (nwell.8). This cell is the MSB's switch. The array's switches scale its output stage (see Switches above).

| Port | Layer | Function |
|---|---|---|
| `d` | met1 | bit input, 3.3 V logic |
| `out` | met2 | bottom plate |
| `vref` | met1 | reference and output PMOS n-well |
| `vdd` | met1 | pre-driver supply and its n-well |
| `vss` | met1 | ground and substrate |

| Device | Fingers × W / L (um) |
|---|---|
| pre-driver NMOS | 2 × 1.0 / 0.5 |
| pre-driver PMOS | 2 × 2.0 / 0.5 |
| output NMOS | 8 × 2.0 / 0.5 |
| output PMOS | 8 × 5.0 / 0.5 |

### Sizing

The MSB drives C_MSB = 128 × 40.2 fF = 5.15 pF at cap high, and the plan allows a time constant of 1.8 ns, half of what settling to 0.5 LSB in 20 ns permits. Each output device must therefore reach R = 1.8 ns / 5.15 pF = 350 Ohm on its own at `ss_hot`, bit line included. One 10 um device has R·W = 3256 Ohm·um (NMOS) and 9899 Ohm·um (PMOS) at `ss_hot`, so the least widths are 9.3 um and 28.3 um (`python3 studies/switch_sizing/run.py`, which also runs `roltile.blocks.switch.least_widths`). The same script runs `benches/switch.sp` on the netlist that `signoff extract signoff/cdac8.toml bp_switch` writes, outside `signoff`, and gives the extracted figures below to the last digit. The output stage is drawn at 16 um and 40 um, which leaves room for the bit line of the finished array.

The on-resistance is measured by `benches/switch.sp` with 50 mV across each output device, the other device off. The hand calculation scales the 10 um device's R·W to the drawn width. Extracted figures come from `signoff run signoff/cdac8.toml` (rows `switch_r_nmos` and `switch_r_pmos`, build/signoff/cdac8/spec/values.csv), with wire resistance extracted (`parasitics = "rc"`). Schematic figures come from `signoff sim signoff/cdac8.toml switch --schematic --corner NAME`.

| Corner | Device | Hand calculation (Ohm) | Schematic (Ohm) | Extracted (Ohm) |
|---|---|---|---|---|
| tt | NMOS | 134.7 | 138.6 | 160.2 |
| tt | PMOS | 187.7 | 192.0 | 220.6 |
| ss_hot | NMOS | 203.5 | 214.9 | 236.5 |
| ss_hot | PMOS | 247.5 | 252.1 | 280.8 |

The schematic lies 2 to 6 % above the hand calculation because narrow fingers carry a higher threshold in the kit model. The extracted layout adds 22 to 29 Ohm of wiring. At the other corners the extracted figures are 146 and 195 Ohm (`ss_cold`), 122 and 177 Ohm (`ff_cold`), and 189 and 252 Ohm (`ff_hot`), NMOS first.

## Reset gate (`top_reset`)

The reset gate is a transmission gate between `top` and `vrst`, an NMOS on `rst` and a PMOS on `rst_n` whose n-well is on `vdd`. The top plate must therefore stay between `vss` and `vdd`.

| Port | Layer | Function |
|---|---|---|
| `top` | met2 | top plate |
| `vrst` | met1 | reset level |
| `rst`, `rst_n` | met1 | reset, active high, and its complement |
| `vdd` | met1 | PMOS n-well |
| `vss` | met1 | substrate |

The NMOS is 2 × 5.0 / 0.5 um and the PMOS 4 × 5.0 / 0.5 um, the size that the study "Reset and sampling gate on the DAC top plate" chose against the 15 fF budget of the gate's capacitance on the top plate (`python3 studies/reset_sampling/run.py`).

Sampling is slowest a little above mid-rail, where both devices carry a body bias of about half the supply and neither is far above its threshold. `benches/reset.sp` (typed out by `python3 benches/reset_deck.py`) resets the full array (256 kit MIM units at the corner's capacitance) to `vrst` levels of 0.5, 0.9, 1.1 to 2.5 in steps of 0.1, 2.7 and 2.9 V, from 0 V and from 3.0 V. It reports the slowest case, from the 50 % point of `rst` to the last time the top plate is more than 0.5 LSB (5.86 mV) from `vrst`. The figures are from `signoff run signoff/cdac8.toml` (row `reset_time`), and the slowest levels from the measures that `signoff sim signoff/cdac8.toml reset --corner NAME` writes into its run logs.

| Corner | Reset within 0.5 LSB, slowest level (ns) | Slowest level (V) | At 1.5 V (ns) |
|---|---|---|---|
| tt | 33.8 | 2.2 | 23.9 |
| ss_cold | 62.7 | 1.7 | 48.4 |
| ss_hot | 58.4 | 1.9 | 49.0 |
| ff_cold | 19.2 | 2.4 to 2.5 | 12.4 |
| ff_hot | 25.5 | 2.7 | 18.0 |

The least sampling time is 70 ns for any `vrst` from 0.5 to 2.9 V, which the `reset_time` row holds at every corner. The array benches reset to 0 V, where the NMOS alone is fully on.

With the gate off, `benches/reset_cap.sp` measures the capacitance that the gate puts on `top` at a reset level of 0 V and 1.5 V (row `reset_c_off`, a stretch row, from `signoff run signoff/cdac8.toml`). The pex netlist of that run gives the wiring on `top`. The extracted gate misses the plan's 15 fF share of the top-plate parasitic budget. The study's model-only estimate was 12.0 to 14.1 fF, and extraction adds about 5 fF of wiring, 3 fF of it to `vrst`.

| Corner | Off, `top` at 0 V (fF) | Off, `top` at 1.5 V (fF) |
|---|---|---|
| tt | 17.1 | 16.6 |
| ss_cold | 17.1 | 16.8 |
| ss_hot | 18.8 | 16.9 |
| ff_cold | 16.6 | 16.3 |
| ff_hot | 19.0 | 16.3 |

The excess of up to 4 fF is small against the top-plate limit of 232 fF, but it is not yet met. A transmission gate cannot hold both 15 fF and a shorter sampling time, because its speed near mid-rail and its capacitance both follow its width. A bootstrapped NMOS gate would, and it is left for the tile.

## Not run

The benches run at the five corners of the specification only. The crossed corners (ss and cold with cap low, ff and hot at 3.0 V with cap high) are not run yet and stand in `signoff/pending`. Antenna rules are not run by `signoff`. The settling figures come from the capacitance-only extraction, and wire resistance added 1.6 ns at `ss_hot` in the extraction study.
