# Linear gradient on the 8-bit array

The `cdac8` array holds 19 x 19 sites at 6.2 um pitch. Its 255 bit units and the termination unit are 4 x 4 um sky130_fd_pr__cap_mim_m3_1 devices, placed by the common-centroid placer so that every bit is point-symmetric about the centre site. The row-order baseline `cdac8_rows` is the same circuit from the same generator, with the 255 bit units filled into the 15 middle rows from the bottom, MSB first. This study applies the project's linear-gradient model (roltile architecture, section Studies) to both extracted arrays and compares them. The same model code runs as the gradient gate, `python3 -m roltile.model.gradient`.

## Model

Each bit and termination unit takes the tt capacitance of its own extracted device from the kit's area model, scaled by 1 + G·((x − x_c)·cos θ + (y − y_c)·sin θ). Here (x, y) is the centre of the unit's `capm`, read from the GDS through the layout checker, and (x_c, y_c) is the centre of the middle site. Each bit's weight is the sum of its scaled units plus its extracted wiring capacitance to `top`, which is not scaled. The capacitors from `top` to every other net form C_par. The code voltage is v = Vref·Σ b_k·W_k / (Σ W_k + C_term + C_par), and DNL and INL are taken against the endpoint fit of the 256 codes.

| Quantity | Value |
|---|---|
| G | 2 × 10⁻⁴ per um |
| θ | 0° to 165° in steps of 15° |
| Unit capacitance (4 x 4 um, tt) | 34.445 fF |
| Centre (x_c, y_c) | (55.8, 55.8) um |
| Vref | 3.0 V (cancels from DNL and INL) |
| Wiring from `top` to the bits, library / row order | 351.04 fF / 351.91 fF |
| C_par, library / row order | 55.84 fF / 55.41 fF |

A unit count that differs between the GDS and the netlist for any bit, the termination or the dummies, a device whose size is not that of its `capm` within 1 nm, an open, shorted or miswired unit, and an unreadable or non-finite netlist line all stop the gate with exit code 2. So do a bit with no capacitor to `top`, because every bit line runs beside the top plates and an absent capacitor means a lost extraction, and a netlist whose subcircuit is not the GDS's top cell (compared without regard to case), because units are paired with devices by count and size only and the row-order netlist given with the library's GDS would otherwise pass. The name is the only link, so a netlist of another placement under the top cell's name, or a stale extraction of the same cell, still passes. A netlist with no capacitor on `top` at all is not a parasitic extraction and stops the gate.

## Run

Every figure and the plot come from one command, run from the repository root after `make gds` and `make gradient` (which runs `signoff extract signoff/cdac8.toml cdac8 cdac8_rows`):

    python3 studies/gradient/run.py --plot studies/gradient/gradient.png

It reads `build/gds/` and `build/extracted/`, and other files can be given with `--library GDS NETLIST` and `--baseline GDS NETLIST`. The run takes about 2 s.

## Results

With the extracted wiring:

| θ (deg) | Library DNL (LSB) | Library INL (LSB) | Row order DNL (LSB) | Row order INL (LSB) |
|---|---|---|---|---|
| 0 | 0.101 | 0.067 | 0.304 | 0.179 |
| 15 | 0.101 | 0.067 | 0.595 | 0.298 |
| 30 | 0.101 | 0.067 | 0.860 | 0.430 |
| 45 | 0.101 | 0.067 | 1.082 | 0.541 |
| 60 | 0.101 | 0.067 | 1.244 | 0.622 |
| 75 | 0.101 | 0.067 | 1.337 | 0.669 |
| 90 | 0.101 | 0.067 | 1.354 | 0.677 |
| 105 | 0.101 | 0.067 | 1.293 | 0.646 |
| 120 | 0.101 | 0.067 | 1.159 | 0.579 |
| 135 | 0.101 | 0.067 | 0.960 | 0.480 |
| 150 | 0.101 | 0.067 | 0.712 | 0.356 |
| 165 | 0.101 | 0.067 | 0.429 | 0.218 |

With the wiring set to zero (ideal units):

| θ (deg) | Library DNL (LSB) | Library INL (LSB) | Row order DNL (LSB) | Row order INL (LSB) |
|---|---|---|---|---|
| 0 | 0.000 | 0.000 | 0.089 | 0.069 |
| 15 | 0.000 | 0.000 | 0.392 | 0.202 |
| 30 | 0.000 | 0.000 | 0.668 | 0.334 |
| 45 | 0.000 | 0.000 | 0.898 | 0.449 |
| 60 | 0.000 | 0.000 | 1.067 | 0.533 |
| 75 | 0.000 | 0.000 | 1.163 | 0.582 |
| 90 | 0.000 | 0.000 | 1.180 | 0.590 |
| 105 | 0.000 | 0.000 | 1.117 | 0.559 |
| 120 | 0.000 | 0.000 | 0.978 | 0.489 |
| 135 | 0.000 | 0.000 | 0.772 | 0.387 |
| 150 | 0.000 | 0.000 | 0.513 | 0.266 |
| 165 | 0.000 | 0.000 | 0.219 | 0.136 |

The worst over θ:

| Placement | Wiring | Worst DNL (LSB) | θ (deg) | Where | Worst INL (LSB) | θ (deg) | Where |
|---|---|---|---|---|---|---|---|
| Library | extracted | 0.101 | 0 | code 63 to 64 | 0.067 | 0 | code 31 |
| Row order | extracted | 1.354 | 90 | code 127 to 128 | 0.677 | 90 | code 128 |
| Library | zero | 0.000 | 0 | | 0.000 | 0 | |
| Row order | zero | 1.180 | 90 | code 127 to 128 | 0.590 | 90 | code 128 |

The library figures are the same at every angle to 3 decimals, because point symmetry cancels the gradient. Angles whose figure lies within 10⁻⁹ LSB of the worst count as ties, and the smallest of them is reported, so the library's 0° is a convention and not a direction. Its ideal-unit figures stay below 2 × 10⁻¹³ LSB.

![Worst DNL and INL against θ](gradient.png)

## Comparison with the plan's sketch

The numpy sketch of the model in roltile architecture (section Studies) uses ideal units and gives 1.18 LSB of DNL and 0.59 LSB of INL for row order on the 17 x 17 core at 6.2 um pitch, and 0.000 LSB of both for a point-symmetric placement. With the wiring set to zero, the extracted arrays give 1.180 and 0.590 LSB for row order at 90° and 0.000 LSB for the library, so the GDS positions and the model agree with the sketch.

The extracted wiring accounts for the whole difference. The wiring adds 1.38 fF to every LSB on average, so the gradient's share of the row-order figure falls to 1.135 LSB (1.180 × 34.45 / 35.83). In row order the MSB carries 172.73 fF of wiring against 179.18 fF on the seven lower bits, so the step from 127 to 128 is 6.45 fF short of a unit while the LSB holds 1.38 fF of wiring. That adds (6.45 + 1.38)/35.83 = 0.22 LSB at the 127 to 128 transition, for 1.354 LSB in all. In the library placement, bit 6 carries 86.57 fF against 88.83 fF on bits 0 to 5, so the step from code 63 to 64 is 2.26 fF short of a unit while the LSB holds 1.38 fF of wiring. That gives the library's 0.101 LSB of DNL at every angle. The sketch has no wiring, so it cannot show this term.

## Gate

    python3 -m roltile.model.gradient designs/cdac8.toml --library build/gds/cdac8.gds build/extracted/cdac8.spice --baseline build/gds/cdac8_rows.gds build/extracted/cdac8_rows.spice

The gate prints the worst DNL and INL over θ of each placement, one line for each failed condition, and `gradient gate: PASS` or `gradient gate: FAIL` last. It passes only when the library's worst DNL and worst INL are each within the specification's 0.5 LSB and each strictly below the row-order figure.

| Exit code | Meaning |
|---|---|
| 0 | pass |
| 1 | fail, with a line naming each figure (`past 0.5 LSB` or `not below row order`) |
| 2 | cannot run, with a message on stderr that starts with `error:` |

`make check` runs the gate through `make gradient` on the arrays it has just built and extracted, and the gate passes there with the figures above. The row-order fault (`tests/faults/row_order.patch`, which draws `cdac8` from the row-order baseline) is a `[[fault]]` entry of `signoff/cdac8.toml` whose command is `make gradient` and which must print `not below row order`.

## Since this run

The switches and the reset gate of both arrays were resized after this study was run, which moved the switch row and changed the wiring a little. `make gradient` on the resized arrays gives a worst DNL of 0.103 LSB and a worst INL of 0.068 LSB for the library placement (at 0°), and 1.355 LSB and 0.677 LSB for row order (at 90°), and the gate passes. The tables and the plot above were not rerun.

## Not run

Only the tt capacitance of the kit was used, and no mismatch was added on top of the gradient. Angles from 180° to 345° reverse the sign of the gradient and were not run, because to first order they give the same magnitudes. A nonlinear or local gradient was not modelled.
