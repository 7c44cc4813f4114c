# cdac8: 8-bit capacitor DAC

The 8-bit array is a binary-weighted charge-redistribution DAC on 3.3 V devices, with a reference of 3.0 V. Bit k owns 2^k MIM units, a termination unit completes the 256, and each bottom plate is driven by a CMOS switch between `vref` and `vss`. The top plate is reset through a transmission gate to `vrst`.

The array itself is not built yet. This page describes the three cells that it is built from, each of which passes the kit's KLayout DRC, Magic's full DRC and Netgen LVS in `signoff run signoff/cdac8.toml`.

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

The switch is a pre-driver on `vdd` followed by an output inverter between `vref` and `vss`, so that `d` high puts `out` at `vref`. The pre-driver's high level of `vdd` holds the output PMOS off with its gate 0.3 V above its source at 3.3 V. The output PMOS has its own n-well on `vref`, 2.0 um from the pre-driver's well on `vdd` (nwell.8). This cell is the MSB's switch. The lower bits will scale its output stage by 2^(k−7).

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

## Not yet built

The array, its placement, routing and shielded top-plate track, the lower bits' switches, and the linearity, transfer and settling benches are not built. Their rows stand in `signoff/pending`. No bench yet asserts that the top plate stays below `vdd` + 0.3 V, because no bench yet moves the bottom plates.
