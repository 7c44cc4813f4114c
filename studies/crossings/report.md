# Crossed corners of the 8-bit array

The specification's five corners move the transistors and the passives together, so a slow switch always meets the largest capacitors and a fast switch the smallest. The crossed corners break that pairing. They are the project's own corners in `signoff/cdac8.toml`, beside the five of the included limits, so every row of the array that names no corners of its own is also held at them in `signoff run`, and so in CI.

| Corner | Process | `vdd` (V) | Temperature (°C) | Resistors and capacitors | Case |
|---|---|---|---|---|---|
| `ss_cold_x` | ss | 3.0 | −40 | low | slow switches, smallest capacitors |
| `ff_hot_x` | ff | 3.0 | 125 | high | fast switches at the low supply, largest capacitors |
| `sf_hot_x` | sf | 3.0 | 125 | high | slow PMOS, fast NMOS, largest capacitors |
| `fs_hot_x` | fs | 3.0 | 125 | high | slow NMOS, fast PMOS, largest capacitors |

Before they were added, `signoff validate signoff/cdac8.toml` and `signoff lock` were run with the new corners in place. Both passed, and `signoff sim signoff/cdac8.toml transfer --corner fs_hot_x` was run to confirm that the deck took the `fs` transistor files and the high resistor and capacitor files at 125 °C and 3.0 V. No `tool:` row was needed.

The linearity rows of the specification name their five corners, so a project row set holds one linearity run without mismatch at each crossed corner, and at tt for the datasheet: `dnl_nominal`, `inl_nominal` and `headroom_linearity_nominal`, with the specification's limits.

## Which device each process slows

The kit's files decide which 5 V device `sf` and `fs` slow, so this was measured rather than read from the corner's name. `python3 studies/crossings/run.py` gives the triode resistance of a 10/0.5 um `nfet_g5v0d10v5` and `pfet_g5v0d10v5` at 125 °C, 3.0 V on the gate and 50 mV on the drain, at each process with nominal passives:

| Process | NMOS (Ohm) | against tt | PMOS (Ohm) | against tt |
|---|---|---|---|---|
| tt | 310.4 | +0.0% | 936.8 | +0.0% |
| ss | 325.6 | +4.9% | 989.9 | +5.7% |
| ff | 296.0 | −4.6% | 886.2 | −5.4% |
| sf | 296.3 | −4.5% | 983.2 | +4.9% |
| fs | 326.0 | +5.0% | 894.3 | −4.5% |

In these files `fs` slows the NMOS and `sf` slows the PMOS. The switch bench of the sign-off run agrees: the MSB's NMOS reads 235 Ohm at `fs_hot_x` against 213 Ohm at `sf_hot_x`, and its PMOS 278 Ohm at `sf_hot_x` against 255 Ohm at `fs_hot_x`. Each of the two corners therefore slows one of the switch's devices with the capacitors at their largest, as intended.

## Results

From `signoff run signoff/cdac8.toml` (SIGNOFF PASS, every row met except the stretch row `reset_c_off`, which misses its target at the five corners too):

| Figure | Limit | `ss_cold_x` | `ff_hot_x` | `sf_hot_x` | `fs_hot_x` | worst of the five corners |
|---|---|---|---|---|---|---|
| DNL, nominal sample (LSB) | 0.5 | 0.120 | 0.089 | 0.090 | 0.089 | 0.102 at tt (nominal) |
| INL, nominal sample (LSB) | 0.5 | 0.078 | 0.056 | 0.054 | 0.057 | 0.067 at tt (nominal) |
| Gain error (%) | 3 | 0.910 | 0.672 | 0.675 | 0.672 | 0.902 |
| Settling, worst step (ns) | 20 | 4.80 | 6.63 | 8.07 | 5.68 | 7.64 |
| Sampling, slowest level (ns) | 70 | 39.6 | 40.8 | 46.4 | 46.0 | 53.5 |
| Top plate below `vdd` + 0.3 V, least (V) | 0 | 0.259 | 0.265 | 0.266 | 0.257 | 0.260 |
| MSB switch NMOS (Ohm) | 350 | 146 | 211 | 213 | 235 | 237 |
| MSB switch PMOS (Ohm) | 350 | 195 | 252 | 278 | 255 | 281 |
| Reset gate off capacitance (fF), target | 15 | 22.2 | 24.9 | 25.7 | 23.8 | 24.7 |

Every crossed case holds its limits. Four figures reach a new worst at a crossed corner.
- Settling is slowest at `sf_hot_x`, 8.07 ns against 7.64 ns at `ss_hot`. The first trial after sampling 3.0 V is again the slowest step. There the falling bit's NMOS leads the rising bit's PMOS, and this corner widens the gap between them.
- The gain error is largest at `ss_cold_x`, 0.910 %. The capacitors are smallest there, so the fixed wiring on `top` weighs more. The same corner gives the largest nominal DNL and INL, because bit 6's own wiring to `top` (the systematic step at code 64) also weighs more against smaller units.
- The least headroom is 0.257 V, at `fs_hot_x`, in the nominal linearity run.
- The reset gate's off capacitance is largest at `sf_hot_x`, 25.7 fF against 24.7 fF at `ff_hot`, with the capacitors high at 125 °C.

The `switching` bench is held only at `ss_hot` (row `switch_skew`). It was also run at the crossed corners with `signoff sim signoff/cdac8.toml switching --corner C`, and the spread of the worse edge was 0.152 ns at `ss_cold_x`, 0.298 ns at `ff_hot_x`, 0.210 ns at `sf_hot_x` and 0.188 ns at `fs_hot_x`. `ff_hot_x` and `sf_hot_x` are over the 0.2 ns target. This is the same miss as at the cold corners, and it is listed in the datasheet. It does not move settling past its limit at any corner.

## Bench time

The crossed corners add 4 runs of each bench that names no corners (`reset`, `settling`, `transfer`, `switch`, `reset_cap`) and one nominal linearity run each, 24 runs in all. In the sign-off run of `.ci/run` on a clean clone of commit 0530ea4 (8 cores), they took 336.6 s of the 1143.6 s of ngspice time (`python3 -m roltile.runtimes build/signoff/cdac8/spec`), 296.9 s of it in the four `reset` runs, and the nominal linearity run at tt took 1.7 s more. That sign-off run took 215 s of wall time against 143 s in CI before the crossed corners were added, and the whole of CI 313 s against 241 s. The figures of the table above are the same in that run.

## Not run

Mismatch is not drawn at the crossed corners. Wire resistance is not extracted for them. The comparator and the tile have no crossed cases yet.
