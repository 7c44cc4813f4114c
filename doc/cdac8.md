# cdac8: 8-bit capacitor DAC

The 8-bit array is a binary-weighted charge-redistribution DAC on 3.3 V devices, with a reference of 3.0 V. Bit k owns 2^k MIM units, a termination unit completes the 256, and each bottom plate is driven by a CMOS switch between `vref` and `vss`. The top plate is reset through a transmission gate to `vrst`.

The block and the three cells that it is built from each pass the kit's KLayout DRC, Magic's full DRC and Netgen LVS in `signoff run signoff/cdac8.toml`, which ends in `SIGNOFF PASS`. Every row of the specification is met on the extracted array at the five corners, and so are the project's own rows, except that the switches' skew row `switch_skew` is held at `ss_hot` only. Every row that names no corners of its own, and one linearity run without mismatch, also hold at four crossed corners of the project's own. The layout checker (`python3 -m roltile.check designs/cdac8.toml build/gds/cdac8.gds`) confirms the array's matching from the GDS, and the gradient gate (`make gradient`) holds the placement against a linear gradient.

## Performance

Figures from `signoff run signoff/cdac8.toml` on the extracted netlist (`parasitics = "c"`), with `vref` at 3.0 V. DNL and INL are the worst of 40 mismatch draws at each of the five corners of the specification. Sign-off gives the same seeds (1 to 40) at every corner, so each corner holds the same 40 draws. At tt and at the crossed corners one more linearity run is made without mismatch (the nominal sample). The crossed corners are the project's own: `ss_cold_x` is ss at −40 °C and 3.0 V with resistors and capacitors low, `ff_hot_x` is ff at 125 °C and 3.0 V with them high, and `sf_hot_x` and `fs_hot_x` are the two skewed processes at 125 °C and 3.0 V with them high. In the kit's files `fs` slows the 5 V NMOS and `sf` the PMOS (study "Crossed corners of the 8-bit array").

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_x | ff_hot_x | sf_hot_x | fs_hot_x |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL, worst of 40 draws (LSB) | ≤ 0.5 | 0.133 | 0.116 | 0.118 | 0.150 | 0.151 | – | – | – | – |
| INL, worst of 40 draws (LSB) | ≤ 0.5 | 0.081 | 0.071 | 0.070 | 0.092 | 0.089 | – | – | – | – |
| DNL, nominal sample (LSB) | ≤ 0.5 | 0.102 | – | – | – | – | 0.120 | 0.089 | 0.090 | 0.089 |
| INL, nominal sample (LSB) | ≤ 0.5 | 0.067 | – | – | – | – | 0.078 | 0.056 | 0.054 | 0.057 |
| Gain error (%) | ≤ 3 | 0.776 | 0.673 | 0.675 | 0.900 | 0.902 | 0.910 | 0.672 | 0.675 | 0.672 |
| Settling, worst step (ns) | ≤ 20 | 5.87 | 6.13 | 7.64 | 4.24 | 5.57 | 4.80 | 6.63 | 8.07 | 5.68 |
| Sampling, slowest level (ns) | ≤ 70 | 30.7 | 53.5 | 52.5 | 17.8 | 24.4 | 39.6 | 40.8 | 46.4 | 46.0 |
| Top plate below vdd + 0.3 V, least (V) | ≥ 0 | 0.556 | 0.260 | 0.264 | 0.856 | 0.856 | 0.259 | 0.265 | 0.266 | 0.257 |
| MSB switch NMOS (Ohm) | ≤ 350 | 160 | 146 | 237 | 122 | 189 | 146 | 211 | 213 | 235 |
| MSB switch PMOS (Ohm) | ≤ 350 | 221 | 195 | 281 | 177 | 252 | 195 | 252 | 278 | 255 |
| Switch skew (ns) | ≤ 0.2 | – | – | 0.158 | – | – | – | – | – | – |
| Reset gate off capacitance (fF) | ≤ 15 (target) | 22.2 | 22.2 | 24.4 | 21.6 | 24.7 | 22.2 | 24.9 | 25.7 | 23.8 |

The table and the three pictures below are written by `python3 doc/cdac8_figures.py` from that run's `spec/values.csv`, its linearity logs and the `ss_hot` settling waveform. The LSB at the top plate is 11.61 to 11.64 mV (`lsb_mv` of the transfer bench).

![cdac8 figures at every corner](cdac8_corners.png)

DNL and INL over all 256 codes, built from the bit weights of the nominal sample at tt and of the worst of the 40 draws at the corner where the worst lies. The DNL figure also takes the two transistor-level steps, drawn as circles.

![cdac8 DNL and INL against code](cdac8_linearity.png)

The settling row takes the worst of six steps: the MSB step up and down after the reset to 0 V, and the SAR's first two trials after sampling 3.0 V and after sampling 0 V (see Benches). The slowest is the first trial after sampling 3.0 V, 128 to 64, in which bit 7 falls while bit 6 rises. It is slowest of all at `sf_hot_x`, where the rising bit's PMOS is slow and the falling bit's NMOS fast.

| Settling to 0.5 LSB (ns) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_x | ff_hot_x | sf_hot_x | fs_hot_x |
|---|---|---|---|---|---|---|---|---|---|
| MSB step, 0 to 128 | 4.13 | 4.18 | 5.62 | 2.90 | 4.08 | 3.27 | 4.97 | 5.86 | 4.24 |
| MSB step, 128 to 0 | 2.40 | 2.72 | 4.20 | 1.51 | 2.32 | 2.14 | 3.67 | 3.69 | 4.19 |
| after 3.0 V, 128 to 64 | 5.87 | 6.13 | 7.64 | 4.24 | 5.57 | 4.80 | 6.63 | 8.07 | 5.68 |
| after 3.0 V, 64 to 32 | 5.22 | 5.41 | 6.41 | 3.84 | 4.98 | 4.33 | 5.51 | 7.05 | 4.81 |
| after 0 V, 128 to 192 | 3.71 | 3.85 | 5.00 | 2.68 | 3.59 | 3.06 | 4.34 | 5.14 | 4.14 |
| after 0 V, 192 to 224 | 3.51 | 3.70 | 4.70 | 2.59 | 3.34 | 2.99 | 4.04 | 4.75 | 3.98 |
| highest top plate, settling run (V) | 3.031 | 3.040 | 3.036 | 3.034 | 3.035 | 3.041 | 3.034 | 3.034 | 3.039 |

The SAR's first two trials at `ss_hot`, with the band of 0.5 LSB about each settled value. The lower plots give the top plate less its settled value, in LSB of the step, from the 50 % point of the code edge.

![cdac8 top plate through the first trials at ss_hot](cdac8_trials.png)

The DNL holds a systematic part of about −0.1 LSB at the step from code 63 to 64 (mean of the 40 tt draws −0.103 LSB). Bit 6 carries 86.57 fF of bottom-plate wiring to `top` against 88.87 fF on bits 0 to 5 together (the netlist of that run). The rest is mismatch, with a sigma of 0.0170 LSB at the MSB step over the 40 tt draws. The gain error comes from the wiring from `top` to still nets and the reset gate's own capacitance, against 9.17 pF of array. It is signed, and a full scale longer than `vref`·255/256 would read negative, which `signoff` fails against the row's lone maximum.

### Sampling and pedestal

The top plate is sampled through the reset gate with the bottom plates at code 128, as the tile samples its input. The least sampling time is 70 ns for any `vrst` from 0.5 to 2.9 V, held by the row `reset_time` at every corner. Sampling is slowest above mid-rail (at 1.7 to 2.7 V, depending on the corner), where both devices of the gate carry a body bias and neither is far above its threshold.

Opening the gate leaves a pedestal on the held top plate, the gate's channel charge and its overlap charge over the array's capacitance. The NMOS pulls the plate down and dominates at low levels, and the PMOS pulls it up and dominates at high levels, so the pedestal depends on `vrst`. Its span and its bow enter the gain and the INL of a converter that samples its input through this gate. The bow is the largest distance from the line through the pedestals at 0 V and 3.0 V, in LSB of 3.0 V/256.

| Pedestal (mV) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_x | ff_hot_x | sf_hot_x | fs_hot_x |
|---|---|---|---|---|---|---|---|---|---|
| at 0 V | −1.254 | −0.899 | −1.024 | −1.540 | −1.720 | −1.211 | −1.041 | −1.081 | −0.978 |
| at 0.5 V | −0.849 | −0.551 | −0.662 | −1.093 | −1.257 | −0.744 | −0.693 | −0.743 | −0.610 |
| at 1.5 V | +0.300 | +0.326 | +0.583 | +0.024 | +0.351 | +0.440 | +0.656 | +0.438 | +0.804 |
| at 2.9 V | +3.616 | +2.912 | +3.310 | +4.086 | +4.571 | +3.933 | +3.446 | +3.273 | +3.488 |
| at 3.0 V | +3.795 | +3.063 | +3.466 | +4.287 | +4.804 | +4.134 | +3.593 | +3.424 | +3.639 |
| span (LSB) | 0.431 | 0.338 | 0.383 | 0.497 | 0.557 | 0.456 | 0.395 | 0.384 | 0.394 |
| bow (LSB) | 0.086 | 0.066 | 0.063 | 0.115 | 0.108 | 0.089 | 0.065 | 0.069 | 0.059 |

At 2.9 V and tt, where the NMOS is off, half the PMOS channel charge and both devices' overlap charge over the 9.25 pF on `top` give +4.01 mV against the bench's +3.62 mV (same study).

### Switch timing and reference charge

The `switching` bench switches every bit at once with the top plate held at 1.5 V by the bench, so that each output drives its own plates and its wiring, and times each bit from the 50 % point of its `d` edge to its output at `vref`/2. The row `switch_skew` holds the spread at `ss_hot` within 0.2 ns. At the cold corners the falling edges spread further, because bit 0's long-channel NMOS gains more than the short-channel devices of the other bits as the temperature falls.

| Delay (ns) | b7 | b6 | b5 | b4 | b3 | b2 | b1 | b0 | Spread |
|---|---|---|---|---|---|---|---|---|---|
| `ss_hot`, rising | 2.23 | 2.18 | 2.14 | 2.16 | 2.21 | 2.18 | 2.22 | 2.30 | 0.158 |
| `ss_hot`, falling | 2.56 | 2.52 | 2.47 | 2.48 | 2.49 | 2.55 | 2.49 | 2.57 | 0.096 |
| tt, rising | 1.59 | 1.56 | 1.54 | 1.55 | 1.58 | 1.56 | 1.55 | 1.59 | 0.055 |
| tt, falling | 1.51 | 1.49 | 1.46 | 1.47 | 1.46 | 1.46 | 1.37 | 1.32 | 0.191 |

The `ss_hot` rows are from `signoff run signoff/cdac8.toml`, the tt rows from `signoff sim signoff/cdac8.toml switching --corner tt`. The same command gives spreads (rising, falling) of 0.129 and 0.265 ns at `ss_cold`, 0.044 and 0.216 ns at `ff_cold`, and 0.083 and 0.157 ns at `ff_hot`. At the crossed corners it gives 0.146 and 0.152 ns at `ss_cold_x`, 0.153 and 0.298 ns at `ff_hot_x`, 0.085 and 0.210 ns at `sf_hot_x`, and 0.104 and 0.188 ns at `fs_hot_x`. The falling edges spread over 0.2 ns at `ss_cold`, `ff_cold`, `ff_hot_x` and `sf_hot_x`, which the row does not hold.

The settling bench gives each array its own `vref` source and integrates its current over each trial. The charge includes the output stages' crowbar current.

| Charge drawn from `vref` (pC) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ss_cold_x | ff_hot_x | sf_hot_x | fs_hot_x |
|---|---|---|---|---|---|---|---|---|---|
| after 3.0 V, 128 to 64 | 10.25 | 11.62 | 11.63 | 9.00 | 9.01 | 9.00 | 11.63 | 11.63 | 11.63 |
| after 3.0 V, 64 to 32 | 5.06 | 5.68 | 5.68 | 4.50 | 4.50 | 4.50 | 5.68 | 5.68 | 5.68 |
| after 3.0 V, both trials | 15.31 | 17.30 | 17.31 | 13.50 | 13.51 | 13.50 | 17.31 | 17.31 | 17.31 |
| after 0 V, 128 to 192 | 2.57 | 2.83 | 2.84 | 2.33 | 2.33 | 2.31 | 2.84 | 2.84 | 2.84 |
| after 0 V, 192 to 224 | 0.94 | 1.00 | 1.00 | 0.88 | 0.88 | 0.87 | 1.01 | 1.00 | 1.00 |
| after 0 V, both trials | 3.51 | 3.83 | 3.84 | 3.21 | 3.22 | 3.17 | 3.85 | 3.84 | 3.84 |
| MSB step, 0 to 128 | 8.48 | 9.55 | 9.56 | 7.51 | 7.51 | 7.46 | 9.58 | 9.57 | 9.57 |

After 0 V the trial that raises bit 6 also lifts the top plate, so bit 7's plate, held at `vref`, returns charge to `vref`, and the sequence draws far less than after 3.0 V. The capacitor relations on the extracted netlist give 10.19 pC and 2.44 pC for the two first trials at tt, against the bench's 10.25 pC and 2.57 pC (study "Second calculations of the blocks' figures").

## Benches

Each bench is an ngspice deck written by `python3 benches/cdac8_deck.py`, with bit edges of 100 ps. The post script `benches/cdac8_post.py` turns each run's log into figures through `roltile.model.benches`.

| Bench | What it runs | Figures |
|---|---|---|
| `linearity` | reset to 0 V with code 0, then codes 0, 1, 2, 4, ..., 128, 255, 63, 64, 127, 128, each held 20 ns | `dnl_lsb`, `inl_lsb`, `dnl_63_64_lsb`, `dnl_127_128_lsb`, `loop_vs_transistor_lsb`, `top_headroom_v` |
| `transfer` | reset to 0 V with code 0, then codes 0 and 255, each held 20 ns | `gain_error_pct`, `lsb_mv`, `top_headroom_v` |
| `settling` | three arrays side by side, each code held 30 ns: after the reset to 0 V with code 0, codes 0, 128, 0; after sampling 3.0 V at code 128, codes 128, 64, 32; after sampling 0 V at code 128, codes 128, 192, 224 | `settle_ns` and each step's `settle_<sequence>_<n>_ns`, `vref_charge_<sequence>_<n>_pc`, `top_headroom_v` |
| `reset` | the array at code 128, each `vrst` level from 0 to 3.0 V sampled from 0 V and from 3.0 V (a level at a rail from the other rail only), the gate closed at 1 ns and opened at 100 ns, the top plate read at 110 ns | `reset_ns`, `reset_level_v`, `pedestal_<level>_mv`, `pedestal_span_lsb`, `pedestal_bow_lsb`, `top_headroom_v` |
| `switching` | every bit at once, top held at 1.5 V, `d` up at 10 ns and down at 30 ns | `delay_rise_b<k>_ns`, `delay_fall_b<k>_ns`, `skew_rise_ns`, `skew_fall_ns`, `switch_skew_ns` |

The top plate is read 0.1 ns before each next edge. The linearity bench takes each bit's weight as its one-hot step from code 0 and builds all 256 codes as sums of those weights (`roltile.model.transfer.loop`). Endpoint DNL and INL follow from those codes. The steps 63 to 64 and 127 to 128 are also measured at transistor level, each in the LSB of the measured end points, and `dnl_lsb` is the largest magnitude of the loop's DNL and those two steps. `dnl_63_64_lsb` and `dnl_127_128_lsb` are signed. `loop_vs_transistor_lsb` is the larger of the two steps' differences between loop and transistor level, at most 0.009 LSB over the 40 draws at each of the five corners of `signoff run signoff/cdac8.toml`. Gain error is the shortfall of the step from 0 to 255 against `vref`·255/256. Each settling step is timed from the 50 % point of its code edge to the last time the top plate lies more than half an LSB from its value at the end of the step, with the LSB taken from the step itself. A sampling run is timed from the 50 % point of `rst` to the last time, while the gate is closed, that the top plate lies more than half an LSB (5.86 mV) from its level, and `reset_ns` is the slowest run of the levels from 0.5 to 2.9 V. The pedestal at a level is the mean of its runs' held top plate less the level.

Every array bench except `switching` also prints the top plate's highest voltage over the run and its margin below `vdd` + 0.3 V, where the reset gate's PMOS drain diode would start to leak the top plate's charge. The project's rows `headroom_linearity` (every draw), `headroom_linearity_nominal`, `headroom_transfer`, `headroom_reset` and `headroom_settling` require a margin of at least 0 at every corner. The least is 0.257 V, at `fs_hot_x` in the nominal linearity run. At the five corners of the specification it is 0.260 V, at `ss_cold`, where the first trial after sampling 3.0 V lifts the top plate to 3.040 V on a 3.0 V supply.

In the sign-off run of `.ci/run` on a clean clone of commit 0530ea4 with 8 cores, the 251 runs took 1143.6 s of ngspice time (`python3 -m roltile.runtimes build/signoff/cdac8/spec`, which `make check` prints after each sign-off run) and 215 s of wall time. A linearity run took 1.83 s on average, a settling run 7.2 s and a reset run, with its 40 arrays, 76.9 s. The crossed corners' 24 runs took 336.6 s of the total (study "Crossed corners of the 8-bit array"). The figures were compared with hand calculations in the study "Second calculations of the blocks' figures" (`python3 studies/second_calculations/run.py`, also in `make check`).

## Gradient

`python3 -m roltile.model.gradient` scales each extracted unit of the array by 1 + G·((x − x_c)·cos θ + (y − y_c)·sin θ) with G = 2 × 10⁻⁴ per um, at 12 angles from 0° to 165°, with each bit's wiring to `top` added unscaled. It reads the unit positions and bits from the GDS through the layout checker and the units and wiring from the netlist of `signoff extract`. The gate passes only when the library placement's worst DNL and INL are within 0.5 LSB and below those of the row-order baseline `cdac8_rows`, which the same generator draws and `signoff run` also checks in DRC, LVS and extraction.

| Placement | Worst DNL (LSB) | Worst INL (LSB) |
|---|---|---|
| `cdac8`, common centroid | 0.103, at every angle | 0.068, at every angle |
| `cdac8_rows`, row order | 1.355, at 90° | 0.677, at 90° |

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

The block is 115.92 um wide and 146.37 um tall, 16967 um² (`cdac8.area_um2` from `signoff run signoff/cdac8.toml`). The array of 19 × 19 sites at a pitch of 6.2 um fills the upper 116 um. Below it lie the eight bit rails on met1, the `vdd` rail on met3 and the `vref` rail on met4, and then a row of the eight switches, MSB at the left, with the reset gate at the right end under the top-plate track. The row's height is set by the reset gate, the tallest cell in it. The switches stand on a common `vss` rail along their substrate taps.

## Placement

![cdac8 placement](cdac8_placement.png)

The map is written by `python3 doc/placement.py` from the placer. Bit 0 sits on the centre site (row 9, column 9). Bits 1 to 7 take pairs of sites that are point-symmetric about the centre, dealt out from the centre in proportion to each bit's size, so every bit's centroid lies exactly on the centre and a linear gradient in any direction cancels. The ring of 72 sites and the first and last core rows hold dummies, 105 in all, and the termination unit sits at the end of the first core row beside the spine, paired with a dummy at the opposite end of the last core row. The 15 middle rows hold exactly the 255 bit units, so every row strap crosses bit units only. The row-order baseline (`roltile.place.rows`) fills the same 255 sites row by row from the bottom, MSB first, and is kept for the gradient comparison.

## Routing

Every unit's bottom plate drops by its own `via2` onto a met2 bit line of its bit, 0.28 um wide on a 0.42 um grid under the plates of its column. The lines keep one global grid, on which 9 tracks reach a plate's `via2` in every column, so the design table allows 9 bit-line nets a column (`max_nets`). No column holds more than 5 (the columns line of the layout checker in `make check`). The termination unit needs no bit line, because its bottom plate joins the `vss` mesh. The bit lines leave the array at the bottom edge and land by `via1` on their bit's rail, and each rail reaches its switch's output on a met2 drop in a gap between columns.

The dummies tie their top plate to their own bottom plate by one `via3` on the plate's strip, 0.30 um clear of the `capm`, and their met3 plates are joined into one mesh with the termination unit's plate. The mesh reaches the `vss` rail on met2 down the left side, so `vss` needs no bit line inside the array.

A met4 strap 2.0 um wide runs along each of the 15 bit rows over the unit centres and joins the met4 spine, 1.0 um wide, in the gap between the last core column and the ring. The termination unit joins the spine on a short strap of its own. The spine leaves the array through the gap in the ring's bottom row and continues as the top-plate track to the reset gate, where it drops to met2 through an island in the met3 plane. Along the 6.1 um of track outside the array (the shield line of the layout checker in `make check`), grounded met4 lines 0.5 um wide run at 0.3 um on both sides and close under the track's end, and a grounded met3 plane lies below it, kept 1.34 um from the nearest `capm` (Magic's capm.11).

## Switches

Every bit's switch is scaled from the MSB's by the capacitance that it drives, so that the bits switch together and every bottom plate moves with about the MSB's time constant. The load of bit k is its 2^k units at cap high (40.2 fF each) and the wiring given for it in the design table (`[bp_switch] wiring_ff`). That wiring is half of each bit's bottom-plate wiring to every other net, `top` included, as an extraction of the array during design gave it (23.5 fF on `b0` to 607.4 fF on `b7`). The signed-off netlist gives 24.0 and 608.0 fF. With the whole of it the lower bits ran up to 0.25 ns ahead of the MSB at `ss_hot`, in a run of the `switching` deck on an array drawn that way during design, which is not kept. With half of it bits 2 to 7 lie within 0.1 ns of each other there (`signoff run signoff/cdac8.toml`).

The output stage keeps the binary finger count, 2^(k−7) of the MSB's, and each finger is widened by the bit's load over the MSB's load and its share. Below one finger a device is one finger of the scaled width. Under the kit's least width (0.42 um) it takes the least width and a length that keeps its W/L, which bits 0 and 1 need for their NMOS and bit 0 for its PMOS. Every pre-driver has the MSB's fanout, its width in proportion to the gate area of its output stage, down to one finger of the least width. `d` therefore loads the driving logic with about 24 um of gate width on bit 7 and under 1 um on bits 0 to 2.

| Bit | Pre-driver NMOS | Pre-driver PMOS | Output NMOS | Output PMOS |
|---|---|---|---|---|
| 7 | 4 × 2.0 / 0.5 | 4 × 4.0 / 0.5 | 8 × 2.0 / 0.5 | 8 × 5.0 / 0.5 |
| 6 | 3 × 1.375 / 0.5 | 3 × 2.745 / 0.5 | 4 × 2.06 / 0.5 | 4 × 5.15 / 0.5 |
| 5 | 2 × 1.07 / 0.5 | 2 × 2.135 / 0.5 | 2 × 2.135 / 0.5 | 2 × 5.34 / 0.5 |
| 4 | 1 × 1.09 / 0.5 | 1 × 2.18 / 0.5 | 1 × 2.18 / 0.5 | 1 × 5.45 / 0.5 |
| 3 | 1 × 0.56 / 0.5 | 1 × 1.125 / 0.5 | 1 × 1.125 / 0.5 | 1 × 2.81 / 0.5 |
| 2 | 1 × 0.42 / 0.5 | 1 × 0.57 / 0.5 | 1 × 0.57 / 0.5 | 1 × 1.42 / 0.5 |
| 1 | 1 × 0.42 / 0.5 | 1 × 0.42 / 0.5 | 1 × 0.42 / 0.725 | 1 × 0.72 / 0.5 |
| 0 | 1 × 0.42 / 0.5 | 1 × 0.46 / 0.5 | 1 × 0.42 / 1.375 | 1 × 0.42 / 0.55 |

Sizes are fingers × W / L in um, from `roltile.design.switch_sizes`. Where the two output devices of a bit have different lengths, their gate contacts stand apart, and the gate bar and the drain strap are drawn across both.

In a trial that moves two bits, the falling bit's NMOS pulls its plate down faster than the rising bit's PMOS pulls its plate up, because the rising plate starts from below ground where the top plate's fall has pushed it. The top plate therefore first undershoots its final value (the waveform `top.txt` of `signoff sim signoff/cdac8.toml settling --corner ss_hot`), and the first trial settles about 2 ns later than the MSB step at `ss_hot`.

## Extraction and wiring

The block is extracted with capacitance only (`parasitics = "c"`). Both settings were extracted and simulated on an MSB step and the first trial after sampling 3.0 V at `ss_hot`, and on the slowest sampling case at `ss_cold` (study "Extraction of the 8-bit array", `python3 studies/extraction/run.py`). Wire resistance added 1.45 ns to the MSB step, 7.06 ns against 5.61 ns, took 0.34 ns off the first trial (7.30 ns against 7.64 ns) and added 3.7 ns to the sampling time, and it made each transient 17 to 21 times slower. `"c"` therefore keeps the 40-draw rows within the CI budget while the limits keep their margin.

`signoff run signoff/cdac8.toml` gives `cdac8.wiring_fF` = 1466 fF, the wiring capacitance of every net of the block, which equals the sum of the capacitors in the netlist of `signoff extract signoff/cdac8.toml cdac8`. Of this, 408.8 fF is on `top` (same study, from the `"c"` netlist of `signoff extract`). 351.1 fF of that couples `top` to the bottom-plate nets, 1.35 to 1.64 fF a unit, and adds to the bit weights. The remaining 57.7 fF loads `top` against fixed nodes, 51.2 fF of it to `vss`. The reset gate's off capacitance of 21.6 to 25.7 fF over the nine corners (row `reset_c_off`) comes on top of it, and the sum stays under the plan's 95 fF target for array wiring, track and reset gate. The gate's own cell wiring is counted in both figures.

The datasheet of commit edac325 gave 1417 fF and that of commit e43cccf 1449 fF, with no change of geometry between them. Built and extracted again from each commit's own tree (`python3 -m roltile.build --out build/gds` and `signoff extract signoff/cdac8.toml cdac8`, summing the netlist's capacitors), every commit from edac325 to e43cccf gives 1449.35 fF, with byte-identical netlists, and an XOR of the flattened GDS of each pair of neighbouring commits is empty on every layer. The 1417 fF cannot be reproduced from any committed tree, so the earlier figure was wrong when it was written. The figure moved once since, from 1449.35 fF to 1465.83 fF, with the larger pre-drivers and reset gate of commit 50978f5. The array's own wiring did not change (`top` to the bit lines 351.0 and 351.1 fF). The increase lies in the switch row, chiefly `vref` to `vss` (+5.0 fF), `vdd` to `vss` (+4.4 fF) and the bit lines to `vss` (+4.2 fF).

## Layout checker

`python3 -m roltile.check designs/cdac8.toml build/gds/cdac8.gds` reads the GDS and the design table only. It finds every `capm`, traces each unit's plates through the metals and vias to the labels with `klayout.db`'s netlist extraction (a `via3` on `capm` joins the top plate to met4, not the met3 below) and prints one line a check. On the built array (`make check`):

| Check | Result |
|---|---|
| units | 2^k units on each bit, one termination unit, 361 units |
| centroid | worst 0.000 um (every bit exactly on the centre, in integer nm) |
| dummies | 105 of 105 dummies with both plates on `vss` |
| vias | 45 `via3` on every unit's `capm`, one `via2` on every bit unit's plate, one `via3` beside the `capm` of every dummy and none beside the others, no cut that joins nothing |
| columns | worst 5 of 9 nets |
| shield | 6.100 um of track, shielded on both sides |

The units check also requires every `capm` to lie wholly over met3 of its own bottom-plate net. The ground net is the net of the dummies, and the termination unit's bottom plate, every dummy plate and the shield metal must all be on it, whatever their labels say. The shield check covers both long sides of the track outside the array, its free end, and the met3 plane under it, which may stop only within 1.34 um of a `capm` and within 0.45 um of the track's own met3 island. The array's edge is the `capm` extent grown by the plate's enclosure and, at the bottom, by the strip (`[unit] strip` of the design table).

A plate on no port net, such as a plate whose `via2` has moved off its bit line or a dummy cut off from the `vss` mesh, is a layout fault: the units check fails and names the site by row and column, and the centroid check counts the unit as of unknown bit. The vias check counts the distinct cuts of every unit, so that copies drawn on one spot count once. Every bit unit's plate must hold exactly one `via2`, the drop to its bit line. The `via3` on each `capm`, and those beside it, must number what more than half the units of their kind hold, because the array's units are drawn as several cells that differ in the place of their `via2` and the GDS holds no single unit cell to count against. A cut that does not lie wholly inside the metals on both of its sides joins nothing and fails wherever it lies. A unit with one `via3` fewer or more, stacked on another or off the `met4` strap, or with a second `via2`, fails and is named. A `via3` fault shared by more than half the units passes, and none of the checker's cases covers it. The checker takes each plate's strip to lie below its `capm`, as the design table draws it, so a mirrored or rotated block fails (its `via2` lie outside the plates that it reads) rather than passing unread.

It exits 0 when every check holds, 1 when one fails and 2 when it cannot run (a missing or garbled design table or GDS).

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

The switch is a pre-driver on `vdd` followed by an output inverter between `vref` and `vss`, so that `d` high puts `out` at `vref`. The pre-driver's high level of `vdd` holds the output PMOS off with its gate 0.3 V above its source at 3.3 V. The output PMOS has its own n-well on `vref`, 2.0 um from the pre-driver's well on `vdd` (nwell.8). This cell is the MSB's switch. The array's switches are scaled from it (see Switches above).

| Port | Layer | Function |
|---|---|---|
| `d` | met1 | bit input, 3.3 V logic |
| `out` | met2 | bottom plate |
| `vref` | met1 | reference and output PMOS n-well |
| `vdd` | met1 | pre-driver supply and its n-well |
| `vss` | met1 | ground and substrate |

| Device | Fingers × W / L (um) |
|---|---|
| pre-driver NMOS | 4 × 2.0 / 0.5 |
| pre-driver PMOS | 4 × 4.0 / 0.5 |
| output NMOS | 8 × 2.0 / 0.5 |
| output PMOS | 8 × 5.0 / 0.5 |

### Sizing

The MSB drives C_MSB = 128 × 40.2 fF = 5.15 pF at cap high, and the plan allows a time constant of 1.8 ns, half of what settling to 0.5 LSB in 20 ns permits. Each output device must therefore reach R = 1.8 ns / 5.15 pF = 350 Ohm on its own at `ss_hot`, bit line included. One 10 um device has R·W = 3256 Ohm·um (NMOS) and 9899 Ohm·um (PMOS) at `ss_hot`, so the least widths are 9.3 um and 28.3 um (`python3 studies/switch_sizing/run.py`, which also runs `roltile.blocks.switch.least_widths`). The same script runs `benches/switch.sp` on the netlist that `signoff extract signoff/cdac8.toml bp_switch` writes, outside `signoff`, and gives the extracted figures below to the last digit. The output stage is drawn at 16 um and 40 um, which leaves room for the bit line of the finished array.

The on-resistance is measured by `benches/switch.sp` with 50 mV across each output device, the other device off. The hand calculation scales the 10 um device's R·W to the drawn width. Extracted figures come from `signoff run signoff/cdac8.toml` (rows `switch_r_nmos` and `switch_r_pmos`, build/signoff/cdac8/spec/values.csv), with wire resistance extracted (`parasitics = "rc"`). Schematic figures come from `signoff sim signoff/cdac8.toml switch --schematic --corner NAME`.

| Corner | Device | Hand calculation (Ohm) | Schematic (Ohm) | Extracted (Ohm) |
|---|---|---|---|---|
| tt | NMOS | 134.7 | 138.6 | 160.3 |
| tt | PMOS | 187.7 | 192.0 | 220.6 |
| ss_hot | NMOS | 203.5 | 214.9 | 236.6 |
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

The NMOS is 2 × 6.5 / 0.5 um and the PMOS 4 × 6.5 / 0.5 um. The study "Reset and sampling gate on the DAC top plate" (`python3 studies/reset_sampling/run.py`) first chose 2 × 5.0 and 4 × 5.0 um against the 15 fF budget of the gate's capacitance on the top plate, with a load of ideal units. On the whole extracted array at code 128, where each unit reaches `vss` or `vref` only through its bit's switch, the review of the signed-off array measured 69.0 ns for that gate at `ss_cold` with capacitance extracted and 73.7 ns with wire resistance, so both devices were widened by 30 %.

The `reset` bench samples onto the whole extracted array (see Benches). The figures are from `signoff run signoff/cdac8.toml` (row `reset_time` and the bench's post log), and the times at 1.5 V from the `up` and `down` measures of the same runs' logs.

| Corner | Sampling within 0.5 LSB, slowest level (ns) | Slowest level (V) | At 1.5 V (ns) |
|---|---|---|---|
| tt | 30.7 | 2.2 | 22.2 |
| ss_cold | 53.5 | 1.7 | 42.1 |
| ss_hot | 52.5 | 1.9 | 44.3 |
| ff_cold | 17.8 | 2.5 | 11.9 |
| ff_hot | 24.4 | 2.7 | 17.6 |

With wire resistance extracted, the slowest case, 1.7 V sampled from 3.0 V at `ss_cold`, takes 57.2 ns against 53.5 ns with capacitance only, 12.8 ns under the 70 ns (study "Extraction of the 8-bit array", `python3 studies/extraction/run.py`). No other level or corner was run with wire resistance.

With the gate off, `benches/reset_cap.sp` measures the capacitance that the gate puts on `top` at a reset level of 0 V and 1.5 V (row `reset_c_off`, a stretch row, from `signoff run signoff/cdac8.toml`). The pex netlist of that run gives the wiring on `top`. The gate misses the plan's 15 fF share of the top-plate parasitic budget, as the smaller gate already did at 16.3 to 19.0 fF.

| Corner | Off, `top` at 0 V (fF) | Off, `top` at 1.5 V (fF) |
|---|---|---|
| tt | 22.2 | 21.5 |
| ss_cold | 22.2 | 21.8 |
| ss_hot | 24.4 | 22.0 |
| ff_cold | 21.6 | 21.1 |
| ff_hot | 24.7 | 21.3 |

The transfer bench gave 0.622 to 0.836 % of gain error at the five corners before this release's change and gives 0.673 to 0.902 % there now, 0.05 to 0.07 points more at every corner, the most at `ff_hot`, against the limit of 3 %. The same change resized every switch and moved the switch row, and no run separates the gate's share from theirs, but the gate's off capacitance grew by 5 to 6 fF, which alone gives about 0.06 points over 9.2 pF. Its pedestal grows with its channel charge (see Performance). A transmission gate cannot hold both 15 fF and a shorter sampling time, because its speed near mid-rail and its capacitance both follow its width. A bootstrapped NMOS gate would, and it is left for the tile.

## Not run

Mismatch is drawn at the five corners of the specification only, and the crossed corners take the nominal sample. Antenna rules are not run by `signoff`. The benches use the capacitance-only extraction. Wire resistance was run once, in the extraction study, on the MSB step and on the sampling and first trial at their slowest corners. The `switch_skew` row holds only at `ss_hot`, and the spread of the falling edges is over 0.2 ns at `ss_cold`, `ff_cold`, `ff_hot_x` and `sf_hot_x`. The tile's use of the pedestal and the `vref` charge is not simulated.
