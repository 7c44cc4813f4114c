# comparator: preamplified double-tail comparator

The comparator is a preamplifier followed by a double-tail dynamic latch, all in 3.3 V devices (`nfet_g5v0d10v5` and `pfet_g5v0d10v5`). The preamplifier is the NMOS input pair `input_pair` on a tail of twice `ibias` from `tail_mirror`, with the diode-connected PMOS loads of `load_pair`. Its outputs `dp` and `dn` are shorted by a switch while `prst` is high, so that the preamplifier recovers from a saturated trial while the array settles. The latch's first stage is a PMOS pair (`latch_pair`) whose tail turns on when `clk` rises. It charges `dia` and `dib` from ground, and the faster of the two releases the second stage, a cross-coupled pair of each type (`cross_pmos`, `cross_nmos`), whose outputs `xa` and `xb` are buffered by inverters onto `outp` and `outn`. While `clk` is low both outputs are held low.

The first stage is a PMOS pair because the preamplifier's outputs sit at 1.38 V (`ss_cold`, 3.0 V) to 2.19 V (`ff_hot`), one load's gate voltage under `vdd`, where an NMOS pair would have little overdrive at `ss_cold`.

The block and its ten cells each pass the kit's KLayout DRC, Magic's full DRC and Netgen LVS in `signoff run signoff/comparator.toml`. The layout checker (`python3 -m roltile.check designs/comparator.toml build/gds/comparator.gds`) confirms from the GDS that every group sits in its closed guard ring, contacted along each side, that each pair's centroids coincide, and that every row carries its end dummies.

## Ports

| Port | Direction | Function |
|---|---|---|
| `inp`, `inn` | in | inputs; `inn` is held at `vcm` = 1.5 V in the tile |
| `clk` | in | latch clock, 3.3 V logic; the latch decides while `clk` is high and resets both outputs while it is low |
| `prst` | in | preamplifier reset, 3.3 V logic; `dp` and `dn` are shorted while `prst` is high |
| `outp`, `outn` | out | latch outputs, low during reset; `outp` rises when `inp` is above `inn` |
| `ibias` | in | bias current into the block, 10 uA from `vdd` |
| `vdd`, `vss` | supply | 3.3 V and ground |

## Timing

A trial runs as follows. `clk` falls with the code change, and `prst` rises at the same time. `prst` falls again 10 ns before `clk` rises, and `clk` rises no sooner than 14 ns after the code change, which is the least wait after a code change. `clk` stays high until the decision is complete at every corner, 10 ns in the benches. The preamplifier's outputs settle with a time constant of several ns, so a shorter release leaves less of its gain ahead of the latch and a larger offset.

| Parameter | Value | Where it is held |
|---|---|---|
| Least wait, code change to `clk` rising | 14 ns (13.90 ns from the 50 % point of the input step) | row `least_wait`, at most 15 ns, `decision` bench |
| `prst` falling to `clk` rising | 10 ns | `decision`, `offset` and `kickback` benches |
| `prst` high after `clk` falls | 3 ns in the `offset` bench, 4 ns in the `decision` bench | |
| `clk` high | 10 ns | `offset` and `decision` benches |
| Edges of `clk` and `prst` | 0.2 to 0.5 ns | |

## Sizes

Every group is drawn from `designs/comparator.toml`. Widths are per finger and every device is drawn in two-finger units.

| Cell | Device | W (um) | L (um) | Fingers a device | Role |
|---|---|---|---|---|---|
| `input_pair` | nfet | 4.5 | 1.0 | 8 | input pair, `inp` and `inn` onto `dp` and `dn` |
| `tail_mirror` | nfet | 2.0 | 2.0 | 4 reference, 8 output | tail of twice `ibias` |
| `load_pair` | pfet | 2.5 | 5.0 | 4 | diode loads on `dp` and `dn` |
| `reset_nmos`, `reset_pmos` | nfet, pfet | 2.0 | 0.5 | 4 | two devices in series from `dp` to `dn`, on `prst` and its inverse |
| `latch_pair` | pfet | 4.0 | 2.0 | 4 | first stage, `dp` and `dn` onto `dia` and `dib` |
| `cross_pmos` | pfet | 2.0 | 1.0 | 4 | second stage, cross-coupled onto `xa` and `xb` |
| `cross_nmos` | nfet | 2.0 | 1.0 | 4 | second stage, cross-coupled, on the clocked tail `ls` |
| `latch_pmos` | pfet | 2.0 | 0.5 | 2 or 4 | first-stage tail (2), pull-ups of `xa` and `xb` on `dia` and `dib` (4), output, clock and `prst` inverters (2) |
| `latch_nmos` | nfet | 1.0 | 0.5 | 2 | first-stage resets, second-stage tail, output, clock and `prst` inverters |

The layout is 81.8 by 66.5 um (5,434 um², `comparator.area_um2` of the sign-off run below). The cells stand in two columns about a channel of met4 lanes, with `load_pair` across the top and `tail_mirror` under the left column. Each pair of lanes (`inp` and `inn`, `dp` and `dn`, `dia` and `dib`, `xa` and `xb`, `outp` and `outn`) runs side by side between two `vss` shields, so that both lanes of a pair have the same neighbours.

![comparator layout](comparator.png)

The picture is drawn by `python3 doc/primitives_figures.py` from `build/gds/comparator.gds`.

## Performance

Figures from `signoff run signoff/comparator.toml` on the extracted block (`parasitics = "c"`) at the five corners of the specification, on the tree of commit 2f87678, with `ibias` at 10 uA into each comparator and `inn` at 1.5 V. The offset is taken over 40 mismatch draws at each corner, with the same seeds (1 to 40) at every corner. The other figures are from one run without mismatch at each corner. The table is printed by `python3 doc/comparator_figures.py` from that run.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Offset sigma, 40 draws (mV) | ≤ 3 | 2.82 | 2.88 | 2.99 | 2.62 | 2.83 |
| Offset mean, 40 draws (mV) | – | +0.27 | +0.23 | +0.34 | +0.17 | +0.35 |
| Offset, largest of 40 draws (mV) | – | +6.51 | +6.81 | +6.61 | +6.21 | +6.31 |
| Decision time at 5.9 mV after 0.75 V (ns) | ≤ 8 (target) | 4.65 | 3.89 | 5.28 | 4.35 | 5.54 |
| Least wait after a code change (ns) | ≤ 15 | 13.90 | 13.90 | 13.90 | 13.90 | 13.90 |
| Kickback at 5.9 mV onto 256 grounded MIM units (LSB) | ≤ 0.25 (target) | 0.0255 | 0.0202 | 0.0286 | 0.0236 | 0.0323 |
| Preamplifier gain | ≥ 4 | 5.30 | 5.71 | 4.87 | 5.61 | 4.80 |
| Input capacitance, largest level (fF) | ≤ 253 (target) | 120.5 | 123.6 | – | – | 107.6 |

The offset bench ramps `inp` through `inn` by 0.1 mV a clock over ±10 mV, with `prst` and `clk` in the sequence of the timing table, and takes the offset where the decisions change sign, signed. Without mismatch the offset is +0.51 mV at `ss_hot` (`signoff sim signoff/comparator.toml offset --corner ss_hot --samples 0`), the systematic part that the layout leaves. The sigma at `ss_hot` lies 0.01 mV under the limit, so the row has no margin to spare at that corner.

The decision bench makes one trial at 0.75 V of overdrive, changes the input to 5.9 mV of the other sign as `clk` falls, and clocks again 14 ns later, for both signs. Both cases decide right at every corner, and the decision time is the slower case from the 50 % point of `clk` to the output at `vdd`/2. The least wait is held by the project's row `least_wait` at 15 ns or less.

The kickback bench holds `inp` 5.9 mV above `inn` on 256 of the kit's MIM units at cap low, whose bottom plates are grounded, and 95 fF of wiring, and takes the largest excursion of `inp` over one `prst` release and one decision, in LSB of 3.0 V/256. It does not run the array's own top plate, whose bottom plates reach `vref` and `vss` through the bit switches, nor an input larger than 5.9 mV. The preamplifier's gain is that of `dp` − `dn` over `inp` − `inn` at 1.5 V, from a DC sweep.

## Input capacitance

The input capacitance at `inp` is taken from an AC run at 1 MHz with `prst` and `clk` low, so the preamplifier amplifies and its Miller charge is counted, at five levels of `inp` with `inn` at 1.5 V, by the `inputcap` bench of the same sign-off run, and the table is printed by `python3 doc/comparator_figures.py` with the one above. The tile uses these figures for its parasitic budget.

| Input capacitance (fF) | 0 V | 0.75 V | 1.5 V | 2.25 V | 3 V |
|---|---|---|---|---|---|
| tt | 71.1 | 64.6 | 111.7 | 48.5 | 120.5 |
| ss_cold | 72.8 | 63.6 | 115.3 | 67.7 | 123.6 |
| ff_hot | 69.3 | 66.3 | 107.6 | 47.6 | 87.5 |

## Limitations

The comparator is signed off with the offset row met at every corner, and that figure was reached as follows. With `prst` released 6 ns before `clk` and a first-stage tail of two units, the sigma was 2.39 to 3.17 mV, over the limit at `ss_hot`. Runs on the extracted netlist with the mismatch of single groups turned off (exploration runs at tt, not kept in the repository) gave the input pair 1.83 mV and the latch pair 0.71 mV over 12 draws, and the second stage's cross-coupled pairs 2.16 mV, the pull-ups 1.15 mV and the switch 0.05 mV over 8, against 2.90 mV with every group's mismatch over the same 12 draws. With a 10 ns release and the tail's width halved in the extracted netlist, the 12 draws gave 2.43 mV, and the block drawn that way gives the figures above. The cross-coupled pairs (8 um² a device) remain the largest share after the input pair, and a larger second stage or more gain ahead of it is the next step where margin is wanted.

The second calculation of the offset does not agree with the bench (study "Second calculations of the blocks' figures", section Comparator), and it is listed there as a miss. Those of the decision time and the kickback agree.

The decision time and the kickback are from one run without mismatch at each corner. The input noise is not yet measured, and the shortest benches are not yet run at crossed corners (`signoff/pending`).

The supply lines that the block draws beside each pair's reaches are left out where another track of the cell lies in their place, so a reset switch narrower than 1.5 um can be drawn. Such a block has not been through DRC.
