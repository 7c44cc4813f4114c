# Extraction of the 8-bit array: capacitance only, or resistance too

The array's sign-off netlist can be extracted with capacitance only (`parasitics = "c"`) or with wire resistance as well (`"rc"`). The block is signed off with `"c"`. This study extracts both and simulates the same cases on each, so that the choice rests on a measured cost and a measured difference, and so that the sampling time is checked with the wire resistance in place.

    python3 studies/extraction/run.py

The script writes two copies of `signoff/cdac8.toml` under `build/studies/extraction/`, one with each setting for `cdac8`, and runs `signoff extract` on each, `"rc"` first. Because `signoff extract` writes `build/extracted/cdac8.spice` each time, the file holds the `"c"` netlist when the script ends. Each netlist is then simulated in three cases, six ngspice runs in all, each with one thread and at most three at once. The script exits with status 1 when a run fails, a measure is missing or unreadable, or a sampling time exceeds the limit of the sign-off row `reset_time`, which it reads from the sign-off configuration. It is run by hand and is not part of `make check`.

Every figure below comes from one run of the command above, which took 59 s of wall time. The transient times are the wall times of the single runs with three runs sharing the machine, so they show the cost of `"rc"` only roughly. The command was run again after its decks came to be written by the bench functions for one level and one sequence, and it gave the same figures, with transient times up to a third longer.

| Extraction | Resistors | Extraction time (s) |
|---|---|---|
| `"c"` | 0 | 1.2 |
| `"rc"` | 3170 | 2.2 |

## Sampling through the reset gate

The sampling time must stay within 70 ns with the wire resistance extracted, at the slowest level and corner. With `"c"`, the sign-off simulation of the sampling bench (`signoff sim signoff/cdac8.toml reset`) is slowest at `ss_cold` at 1.7 V, in the run that samples down from 3 V, so the study times that level and corner.

The deck is the sampling bench's own, written by the same function of `benches/cdac8_deck.py` for the one level of 1.7 V. The code stays at 128, the gate closes at 1 ns and opens at 100 ns, and one array samples 1.7 V from 0 V (up) while the other samples it from 3 V (down). Each run is timed as the bench times it, from the 50 % point of `rst` at 1.05 ns to the last time that the top plate lies more than 0.5 LSB (5.86 mV) from 1.7 V while the gate is closed.

| Extraction | Up (ns) | Down (ns) | Slowest (ns) | Margin to 70 ns (ns) | Transient time (s) |
|---|---|---|---|---|---|
| `"c"` | 51.09 | 53.51 | 53.51 | 16.49 | 1.1 |
| `"rc"` | 54.56 | 57.21 | 57.21 | 12.79 | 18.6 |

The 70 ns limit is held with `"rc"`, with 12.79 ns to spare. The wire resistance adds 3.70 ns to the slowest run and 3.47 ns to the other, so the sign-off figure with `"c"` lies about 3.7 ns under what the wiring gives at this level and corner. The `"c"` run gives the same 53.51 ns as the sign-off simulation, which shows that the other levels' arrays do not change the timing of this pair.

## First trial after sampling

The settling bench also runs the SAR's first trial. Its array samples 3 V at code 128 with the gate, which opens at 8 ns, then steps to code 64 at 40 ns and to code 32 at 70 ns. The study runs that array alone at `ss_hot`, written by the settling bench's own function for that one sequence, and reads the figures with the bench's own post code. Each step is timed from the 50 % point of its code edge to the last time that the top plate lies more than half an LSB from its level at the end of the step, with the LSB taken from the step itself.

| Extraction | 128 to 64 (ns) | 64 to 32 (ns) | `vref` charge, first trial (pC) | Headroom (V) | Transient time (s) |
|---|---|---|---|---|---|
| `"c"` | 7.64 | 6.41 | 11.628 | 0.264 | 1.8 |
| `"rc"` | 7.30 | 3.72 | 11.626 | 0.256 | 37.9 |

With `"c"` the first trial settles in 7.64 ns, as in the sign-off simulation of the settling bench (`signoff sim signoff/cdac8.toml settling`). With `"rc"` it settles 0.34 ns sooner. After the edge to code 64 the top plate dips below its new level before it recovers, and the settling time is set by that recovery. The deepest point lies 204.6 mV under the final level with `"c"` and 181.6 mV under it with `"rc"`. At the step to code 32 the dip reaches 11.3 mV with `"c"` but only 5.1 mV with `"rc"`, which stays within half an LSB, so the second step settles 2.69 ns sooner. Both trials stay well inside the 20 ns settling limit with either extraction.

## MSB step

The first case that the study ran is kept as a reference. One array at `ss_hot` is reset to 0 V, and then `d7` rises at 12 ns. The run lasts 40 ns with a 5 ps step limit. The settling time is the last time `v(top)` stands more than 0.5 LSB (5.86 mV) from its value at 40 ns, measured from the 50 % point of the edge.

| Extraction | Transient time (s) | `v(top)` at 40 ns (V) | Settled after (ns) |
|---|---|---|---|
| `"c"` | 2.8 | 1.48875 | 5.61 |
| `"rc"` | 55.3 | 1.48880 | 7.06 |

Resistance adds 1.45 ns to the MSB step and moves the settled level by 0.05 mV. The transient takes about 20 times as long. The linearity rows need 40 samples at five corners, so the block is signed off with `"c"`, and this study carries the check of the sampling time with `"rc"`. Note that the extraction itself takes seconds either way on this machine.

## Wiring on the top plate

The same script reads the capacitors on `top` from the `"c"` netlist.

| From `top` to | Wiring (fF) | A unit (fF) |
|---|---|---|
| `b7` | 175.64 | 1.372 |
| `b6` | 86.57 | 1.353 |
| `b5` | 43.77 | 1.368 |
| `b4` | 22.77 | 1.423 |
| `b3` | 11.76 | 1.470 |
| `b2` | 5.95 | 1.487 |
| `b1` | 2.99 | 1.495 |
| `b0` | 1.64 | 1.637 |
| `vss` | 51.17 | |
| `vrst` | 4.11 | |
| `rst_n`, `rst`, `vdd`, `vref` | 2.45 | |
| All | 408.8 | |

Most of the wiring (351.1 fF) lies between `top` and the bottom-plate nets, nearly in proportion to each bit's units, so it adds to each bit's weight and not to the gain error. As a second figure, the unit cell extracted alone gives 35.97 fF from `top` against 34.45 fF on its schematic at tt (the datasheet's unit table), 1.52 fF of strap and plate wiring, which agrees with 1.35 to 1.64 fF a unit here. Bit 0 carries 0.27 fF a unit more than bit 7, 0.7 % of a unit, so its weight stands 0.007 LSB high against the MSB's units. Summed over a bit, the spread matters more. Bit 6 carries 86.57 fF against 88.88 fF on bits 0 to 5 together, so the step from code 63 to 64 falls 2.31 fF short of a unit, about 0.1 LSB of DNL once the LSB's own wiring is counted. The study "Linear gradient on the 8-bit array" found 0.101 LSB there, and the linearity bench of `signoff run signoff/cdac8.toml` measured −0.07 to −0.13 LSB over its 40 tt samples. Both figures come from the extraction before the switches and the reset gate were resized, when bit 6 fell 2.26 fF short, and neither was rerun for this report.

The wiring that loads the top plate against fixed nodes is 57.7 fF, 51.2 fF of it to `vss`. Which shapes make up that share was not broken down.

## Not run

The sampling time with `"rc"` was run only at `ss_cold` and 1.7 V. The other levels from 0.5 to 2.9 V and the other corners were not run with `"rc"`, so a level that the wire resistance slows more than 1.7 V would not be seen. With `"c"` the next slowest corner is `ss_hot`, at 52.5 ns at 1.9 V in the sign-off simulation. The first trial was run only at `ss_hot`. The settling bench's other two arrays (the step from code 0 and the trial after sampling 0 V) were not run with `"rc"`, so the worst step of that bench with `"rc"` is not known. The MSB step was run only at `ss_hot`. The breakdown of the wiring was not made at other corners or with `"rc"`.
