# Study: reset / sampling gate `top_reset` on the DAC top plate

Status: simulated, ngspice 45, sky130A kit models. Every figure below comes from one command, run
from the repository root (`/work/main`):

    python3 studies/reset_sampling/run.py

This takes about 6 s (five decks, two ngspice processes at once, one thread each). It writes the decks, the
ngspice logs, `results.json` (every figure, by corner) and `summary.txt` (the full tables) to
`build/studies/reset_sampling/run/`. It exits non-zero, with a message, if ngspice reports an error, if any
figure is missing, or if any transient has not settled by the end of the run.

## The case tested

From the second plan review: at ss_cold (vdd 3.0 V, -40 C, cap high), with `top` = `vrst` = 1.5 V, both
devices have 1.5 V of gate drive and 1.5 V of body bias. Their thresholds rise to about 1.3 V (N) and
1.5 V (P). The PMOS is then off and the NMOS has about 0.2 V of overdrive. The review concluded that a gate
within the 15 fF budget is several kOhm, that tau into 10.3 pF is tens of ns, that settling to 0.5 LSB takes
hundreds of ns, and that no sampling time is stated.

**Verdict: the device physics holds, but the conclusion does not.** At ss_cold and 1.5 V the NMOS threshold
is 1.25 V (0.25 V overdrive). The PMOS |Vth| is 1.45 V (0.05 V overdrive), and the PMOS carries only about
11 % of the conductance. But the largest listed gate that fits the budget is 10 / 20 um. It measures
12.0 fF at 1.5 V and at most 14.1 fF at 0 V. Its resistance is 0.80 kOhm at ss_cold and 1.5 V, which gives
tau = 8.2 ns and settling to 0.5 LSB in 48 ns (49 ns at ss_hot, the worst corner). The figures in the review
(several kOhm, tens of ns, hundreds of ns) are right only for the smallest gate, 2 / 4 um: 4.4 kOhm, 45 ns
and 260 ns. That gate uses less than a quarter of the budget. The point that no sampling time is stated is
correct. The numbers are given below.

## Bench

- Gate: sky130_fd_pr__nfet_g5v0d10v5 (gate `rst` = vdd, body 0) in parallel with
  sky130_fd_pr__pfet_g5v0d10v5 (gate `rst_n` = 0, body = vdd). Both have L = 0.5 um. `top` is on the drain
  terminals. With an even finger count, the drain is the inner, shared strips. ad/as/pd/ps follow the
  kit's xschem symbols (0.29 um S/D extension, `int((nf+1)/2)` drain strips).
- Sizes (fixed list, NMOS W / PMOS W in um, fingers): 2/4 (1/1), 5/10 (1/2), 10/20 (2/4), 20/40 (4/8),
  40/80 (8/16).
- Corners:

  | corner | fet | res/cap | temp | vdd | top C |
  | --- | --- | --- | --- | --- | --- |
  | tt | tt | nom | 27 C | 3.3 V | 8.8 pF |
  | ss_cold | ss | high | -40 C | 3.0 V | 10.3 pF |
  | ss_hot | ss | high | 125 C | 3.0 V | 10.3 pF |
  | ff_cold | ff | low | -40 C | 3.6 V | 7.5 pF |
  | ff_hot | ff | low | 125 C | 3.6 V | 7.5 pF |

- Model loading: `run.py` reads the `.lib tt|ss|ff` section of
  `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and `.include`s each of its files with its whole
  path. For the high or low corners it replaces `res_nom`/`cap_nom` with `res_high`/`cap_high` (or low), and
  `res_typical__cap_typical` with `res_high__cap_high` (or `res_low__cap_low`). The run folder has a
  `.spiceinit` containing `set ngbehavior=hsa`, `set ng_nomodcheck` and `set num_threads=1`.
- On-resistance: DC sweep of the common voltage v = 0, 0.75, 1.5, 2.25, 3.0 V, with `vrst` = v + 0.5 mV and
  `top` = v - 0.5 mV. R = 1 mV / I. A DC operating point at v = 1.5 V gives each device's Vth and the R of
  each device alone (1 mV / Id).
- Settling: an ideal capacitor (corner value) on `top`, with `.ic` at 0 V or 3.0 V and `vrst` ideal.
  `rst`/`rst_n` switch at 1 ns with 100 ps edges. Time is counted from the 50 % point of the edge to the last
  time that |v(top) - vrst| = 5.86 mV. This includes the turn-on charge injection. Cases: 0 -> 1.5 V,
  3.0 -> 1.5 V, and 3.0 -> 0 V (the present release). The run lasts 2 us, with reltol 1e-4. A spot check at
  ss_hot with reltol 1e-5 and a 0.1 ns maximum step changed all settling times by less than 0.2 %.
- Off capacitance: `rst` = 0 and `rst_n` = vdd. An AC source at `top` (DC 1.5 V or 0 V, with `vrst` at the
  same DC) gives C = |Im I| / (2 pi 1 MHz). It includes both drain junctions and the gate and S/D overlaps;
  `rst`, `rst_n` and `vrst` are AC ground. An NMOS-only copy gives the NMOS share.

## Results

### On-resistance (Ohm)

Sweep at ss_cold, followed by R at 1.5 V for every corner:

| N / P W (um) | ss_cold 0 V | 0.75 V | 1.5 V | 2.25 V | 3.0 V | 1.5 V tt | 1.5 V ss_cold | 1.5 V ss_hot | 1.5 V ff_cold | 1.5 V ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 2 / 4 | 970 | 1399 | 4389 | 2847 | 1669 | 2308 | 4389 | 4347 | 1333 | 2045 |
| 5 / 10 | 376 | 534 | 1600 | 1118 | 655 | 893 | 1600 | 1657 | 528 | 807 |
| 10 / 20 | 188 | 267 | 796 | 559 | 327 | 447 | 796 | 827 | 264 | 404 |
| 20 / 40 | 94 | 133 | 397 | 279 | 164 | 223 | 397 | 413 | 132 | 202 |
| 40 / 80 | 47 | 67 | 198 | 140 | 82 | 112 | 198 | 206 | 66 | 101 |

At the ss corners R peaks at 1.5 V. At tt and ff it peaks at 2.25 V: for 2 / 4, 3247 Ohm at tt, 2021 Ohm at
ff_cold and 2560 Ohm at ff_hot.
At 0 V the worst R is at ss_hot: 1682, 649, 324, 162 and 81 Ohm. The full five-voltage sweep for every
corner is in `summary.txt`.

Device split at top = vrst = 1.5 V (|Vth| in V, R of each device alone in Ohm):

| N / P W (um) | ss_cold Vth N / P | ss_cold R N / P | ss_hot Vth N / P | ss_hot R N / P |
| --- | --- | --- | --- | --- |
| 2 / 4 | 1.261 / 1.444 | 5026 / 34663 | 1.085 / 1.132 | 6698 / 12389 |
| 5 / 10 | 1.248 / 1.449 | 1799 / 14466 | 1.073 / 1.135 | 2485 / 4974 |
| 10 / 20 | 1.247 / 1.449 | 895 / 7183 | 1.071 / 1.135 | 1239 / 2483 |
| 20 / 40 | 1.246 / 1.448 | 447 / 3579 | 1.071 / 1.135 | 619 / 1240 |

At ss_hot the thresholds are lower, but mobility is also lower. The NMOS alone is therefore weaker than at
ss_cold, while the PMOS carries a third of the current. For every size except 2 / 4, ss_hot is the worst
corner for settling.

### Settling to 0.5 LSB (ns, from the rst edge)

For vrst = 1.5 V, each corner shows the worse of the starts from 0 V and from 3.0 V. For vrst = 0 V, the
start is 3.0 V.

| N / P W (um) | ->1.5 tt | ss_cold | ss_hot | ff_cold | ff_hot | **worst ->1.5** | ->0 tt | ss_cold | ss_hot | ff_cold | ff_hot | **worst ->0** |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 2 / 4 | 122 | 260 | 254 | 62 | 90 | **260** (ss_cold) | 77 | 87 | 136 | 48 | 74 | **136** (ss_hot) |
| 5 / 10 | 48 | 97 | 98 | 25 | 36 | **98** (ss_hot) | 30 | 34 | 53 | 19 | 30 | **53** (ss_hot) |
| 10 / 20 | 24 | 48 | 49 | 12 | 18 | **49** (ss_hot) | 15 | 17 | 26 | 10 | 15 | **27** (ss_hot) |
| 20 / 40 | 12 | 24 | 24 | 6 | 9 | **24** (ss_hot) | 8 | 8 | 13 | 5 | 7 | **13** (ss_hot) |
| 40 / 80 | 6 | 12 | 12 | 3 | 5 | **12** (ss_hot) | 4 | 4 | 7 | 2 | 4 | **7** (ss_hot) |

The worst-corner column is the minimum sampling (reset) time for that size, with no margin. Settling
scales as 1/W, as expected. For vrst = 1.5 V it is about 5.5 to 6.5 times R(1.5 V) x C. The 3.0 -> 1.5 V start
is the slower of the two by 3 to 22 %.

### Off capacitance at `top` (fF, worst corner; budget 15 fF)

| N / P W (um) | fingers N / P | at 1.5 V | NMOS share at 1.5 V | at 0 V | within budget |
| --- | --- | --- | --- | --- | --- |
| 2 / 4 | 1 / 1 | 3.52 (ss_hot) | 1.25 | 3.55 (ss_hot) | yes |
| 5 / 10 | 1 / 2 | 7.01 (ss_hot) | 3.04 | 8.20 (ss_hot) | yes |
| 10 / 20 | 2 / 4 | 12.01 (ss_hot) | 4.07 | 14.08 (ff_hot) | yes, 0.9 fF margin at 0 V |
| 20 / 40 | 4 / 8 | 24.01 (ss_hot) | 8.13 | 28.15 (ff_hot) | no |
| 40 / 80 | 8 / 16 | 48.02 (ss_hot) | 16.27 | 56.28 (ff_hot) | no |

With top on the shared inner strips, the cost is about 0.4 fF per um of width for each device. At 1.5 V,
the PMOS is two thirds of the capacitance. At 0 V the NMOS share rises when hot: for 10 / 20 it is 7.2 fF at
ff_hot against 4.8 fF at ff_cold. This is probably gate-channel capacitance of the weakly inverted off device,
but that cause was not checked.

## Recommendations

- **State a sampling (reset) time.** For each size, the minimum is its "worst" column above, before margin.
- **Present release (reset to vrst = 0 V):** use **NMOS 10 um (nf 2) / PMOS 20 um (nf 4), L = 0.5 um**,
  with `top` on the inner drain strips. It is within budget at every corner: 12.0 fF at 1.5 V and 14.1 fF
  at 0 V. Its worst R at 0 V is 324 Ohm (ss_hot). Reset from 3.0 V to 0 V takes 27 ns at worst (ss_hot), so
  state a reset time of at least 30 ns. The same gate reaches 1.5 V in 49 ns. If extraction shows the drain
  capacitance above the model's ad/pd estimate (only 0.9 fF of margin at 0 V, ff_hot), fall back to 5 / 10
  (nf 1/2): 8.2 fF, 53 ns to 0 V and 98 ns to 1.5 V. At 0 V the PMOS contributes nothing. A gate with less
  PMOS and more NMOS would use the budget better for this release, but it was not simulated.
- **Tile (reset to vcm = 1.5 V and input sampling over 0 to 3.0 V through the same gate):** within the 15 fF
  budget, the best plain transmission gate is 10 / 20. It needs a sampling phase of at least 49 ns at the
  worst corner (ss_hot); about 60 ns with margin would be a reasonable figure to state. Its R varies with
  the input from 188 to 827 Ohm at the ss corners. A held DC input still settles to 0.5 LSB, but for a
  moving input the signal-dependent tau gives a signal-dependent tracking error. A shorter sampling phase
  with a transmission gate means more width beyond the budget: 20 / 40 reaches 24 ns at 24 fF, and 40 / 80
  reaches 12 ns at 48 fF. The alternative is a bootstrapped NMOS gate. It holds Vgs at about vdd
  whatever the input, so R is near the low-voltage NMOS values (about 190 to 320 Ohm for 10 um at the ss
  corners, somewhat higher at high input because of the body effect), and nearly constant. It needs no PMOS,
  so the capacitance at top is roughly the NMOS share above (about 4 fF for 10 um). The cost is a bootstrap
  capacitor, a few switches, and a check of the 5 V devices' voltage limits, because the gate is driven above
  vdd. No design of it is made here.

## Not run

- Turn-off charge injection and clock feedthrough onto `top` (the pedestal when `rst` falls). The turn-on
  injection is included in the settling times.
- Sampling of a moving input (tracking error or distortion), and kT/C noise.
- Mismatch and Monte Carlo, and the fs/sf corners. Only the five corners listed were run.
- The real drive of `rst`/`rst_n` (ideal 100 ps edges), the real `vrst`/vcm source impedance (ideal here),
  and the array as a distributed RC (ideal capacitor here).
- Any extracted layout. The off capacitance uses the model's junction and overlap capacitances with the
  xschem ad/pd estimate. Wiring is excluded.
- Gate sizes other than the five listed, including a gate with less PMOS than NMOS.

## Files

- `studies/reset_sampling/run.py`: builds the decks, runs them, checks them and prints the tables.
- `studies/reset_sampling/report.md`: this report.
- Generated and not tracked: `build/studies/reset_sampling/run/{tt,ss_cold,ss_hot,ff_cold,ff_hot}.{sp,log}`,
  `results.json`, `summary.txt` and `.spiceinit`. Note: there is no `.gitignore` in the checkout yet, so
  `git status` lists `build/` as untracked. Do not commit it.
