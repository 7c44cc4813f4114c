# Extraction of the 8-bit array: capacitance only, or resistance too

The array's sign-off netlist can be extracted with capacitance only (`parasitics = "c"`) or with wire resistance as well (`"rc"`). Both were extracted once by `signoff extract` and simulated on the same step, so that the choice rests on a measured cost and a measured difference.

    python3 studies/extraction/run.py

The script writes two copies of `signoff/cdac8.toml` under `build/studies/extraction/`, one with each setting for `cdac8`, and runs `signoff extract` on each. It then runs one transient on each netlist at `ss_hot` (the corner where the switches are slowest): a reset to 0 V, then `d7` rising at 12 ns, simulated to 40 ns with a 5 ps step limit and one ngspice thread. The settling time is the last time `v(top)` stands more than 0.5 LSB (5.86 mV) from its value at 40 ns, measured from the 50 % point of the edge.

| Extraction | Resistors | Extraction time (s) | Transient time (s) | `v(top)` at 40 ns (V) | Settled after (ns) |
|---|---|---|---|---|---|
| `"c"` | 0 | 1.3 | 3.1 | 1.48973 | 5.60 |
| `"rc"` | 3172 | 2.5 | 56.3 | 1.48968 | 7.16 |

Resistance adds 1.6 ns to the MSB step and moves the settled level by 0.05 mV. The transient takes 18 times as long. The limit for settling is 20 ns, and the linearity rows need 40 samples at five corners, so the block is signed off with `"c"`. The settling figure of the later bench will therefore lie about 1.6 ns under what the wiring resistance gives at this corner. Note that the extraction itself took seconds either way on this machine.

## Wiring on the top plate

The same script reads the capacitors on `top` from the `"c"` netlist (run of `python3 studies/extraction/run.py` above).

| From `top` to | Wiring (fF) | A unit (fF) |
|---|---|---|
| `b7` | 175.64 | 1.372 |
| `b6` | 86.57 | 1.353 |
| `b5` | 43.77 | 1.368 |
| `b4` | 22.77 | 1.423 |
| `b3` | 11.76 | 1.470 |
| `b2` | 5.95 | 1.487 |
| `b1` | 2.99 | 1.495 |
| `b0` | 1.59 | 1.593 |
| `vss` | 50.91 | |
| `vrst` | 3.06 | |
| `rst_n`, `rst`, `vdd`, `vref` | 1.87 | |
| All | 406.9 | |

Most of the wiring (351.0 fF) lies between `top` and the bottom-plate nets, nearly in proportion to each bit's units, so it adds to each bit's weight and not to the gain error. As a second figure, the unit cell extracted alone gives 35.97 fF from `top` against 34.45 fF on its schematic at tt (the datasheet's unit table), 1.52 fF of strap and plate wiring, which agrees with 1.35 to 1.59 fF a unit here. Bit 0 carries 0.22 fF a unit more than bit 7, 0.6 % of a unit, so its weight stands 0.006 LSB high against the MSB's units. Summed over a bit, the spread matters more. Bit 6 carries 86.57 fF against 88.83 fF on bits 0 to 5 together, so the step from code 63 to 64 falls 2.26 fF short of a unit, about 0.1 LSB of DNL. The study "Linear gradient on the 8-bit array" finds 0.101 LSB there from the same netlist, and the linearity bench of `signoff run signoff/cdac8.toml` measures −0.07 to −0.13 LSB over its 40 tt samples.

The wiring that loads the top plate against fixed nodes is 55.9 fF, 50.9 fF of it to `vss`. Which shapes make up that share was not broken down. Not run: the MSB step at any corner but `ss_hot`, the same breakdown at other corners, and the breakdown with `"rc"`.
