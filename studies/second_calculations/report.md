# Second calculations of the 8-bit array's figures

The `cdac8` benches give their figures from transient runs of the extracted array in `signoff run signoff/cdac8.toml`. This study sets each kind of figure against a hand calculation from the extracted netlist and the sign-off rows, or against a second method in the same run, so that a factor of 2, a swapped edge or a wrong sign in a bench or its post script would show.

    python3 studies/second_calculations/run.py

The script runs after `signoff run signoff/cdac8.toml`, whose run folder it reads (`build/signoff/cdac8`), and runs `signoff extract signoff/cdac8.toml cdac8` for the netlist, unless `--netlist` names one. `make check` passes the netlist that `make gradient` has just extracted. It exits 1 when a comparison falls outside its bound and 2 when an input is missing or unreadable, and `make check` runs it after the sign-off run. The figures below are from its run on the sign-off run of this release.

## Gain error

Every capacitor of the extracted netlist on `top` is sorted by its far net. Capacitance to the bottom plates `b0` to `b7` moves with the code, so it joins the bit weights in C_total with the MIM devices (kit area model at tt) and the termination unit. Capacitance to `vss`, `vdd`, `vref`, `vrst`, `rst` and `rst_n` holds still from the end of the reset to the end of a conversion and forms C_par, with the reset gate's own device capacitance added from row `reset_c_off` at tt, which the wiring capacitors do not hold. Any other net on `top` stops the script. No `d` line and no pre-driver node (`dn0` to `dn7`) couples to `top` in the extraction.

| Quantity | Value |
|---|---|
| C_total | 9.1690 pF |
| Wiring to still nets | 55.84 fF |
| Reset gate off, `top` at 0 V, tt | 17.06 fF |
| C_par/(C_total + C_par) | 0.789 % |
| Hand calculation, 1 − (bits/(C_total + C_par))·256/255 | 0.774 % |
| `gain_error_pct` at tt, transfer bench | 0.718 % |
| Apart | 0.056 percentage point (bound 0.1) |

C_par/(C_total + C_par) holds only while the bits make exactly 255/256 of C_total. The bottom-plate wiring adds to the bits and not to the termination, so the hand calculation takes full scale as `vref` times the bits over C_total + C_par, against `vref`·255/256, which gives 0.015 point less. The rest of the difference comes from the reset gate's capacitance, which is taken at 0 V where it is largest, and from the part of the gate's wiring to `vrst` that is counted in both terms.

## Settling

The MSB switch drives C_MSB, bit 7's units with its wiring, in series with the rest of the array and C_par. The first-order settling time to 0.5 LSB of a 128 LSB step is ln(256) time constants, with the output device's on-resistance from rows `switch_r_pmos` (rising edge, `b7` pulled to `vref`) and `switch_r_nmos` (falling edge). The unit capacitance is the kit's at the corner's capacitor corner. The bench's two edges are read from the post script's `settle_rise_ns` and `settle_fall_ns`.

| Corner | Edge | R (Ohm) | C_MSB in series with the rest (pF) | ln(256)·R·C (ns) | Bench (ns) | Ratio |
|---|---|---|---|---|---|---|
| tt | rise | 220.6 | 2.3103 | 2.826 | 4.333 | 1.533 |
| tt | fall | 160.2 | 2.3103 | 2.052 | 2.450 | 1.194 |
| ss_hot | rise | 280.8 | 2.6781 | 4.170 | 5.611 | 1.346 |
| ss_hot | fall | 236.5 | 2.6781 | 3.513 | 4.251 | 1.210 |

The first-order figure leaves out the pre-driver's delay, the output device's saturated start at the full step and the bottom plate's own capacitance to ground, so the bench must be slower than it. The script requires a ratio from 1.0 to 1.6. A time constant off by a factor of 2 in either direction gives a ratio outside that window, and so do the two resistances taken for the wrong edges (2.1 for the rise and 0.87 for the fall at tt). The rising edge is the slower at both corners because the PMOS has the higher on-resistance and starts the step saturated.

## Mismatch at the MSB step

The kit gives each 4 × 4 um MIM unit a relative sigma σ_u = 0.1133 % from its mismatch coefficient, and the relation of the reference bench (study "Reference bench of the charge-redistribution DAC", section Mismatch) predicts σ_u·√255 for the DNL of the step from code 127 to 128. The estimate is the sample sigma of the transistor-level step `dnl_127_128_lsb` over the 40 tt samples of the sign-off run, with its two-sided 95 % interval for 40 samples.

| Quantity | Value (LSB) |
|---|---|
| Sample sigma, 40 samples at tt | 0.01363 |
| 95 % interval | 0.01116 to 0.01750 |
| σ_u·√255 | 0.01809, outside |
| σ_u·√255 with the LSB widened by the bottom-plate wiring | 0.01739, inside |

The extracted LSB holds 1.38 fF of bottom-plate wiring a unit besides the 34.45 fF of the MIM, and that wiring has no mismatch, so the relation in the array's own LSB is σ_u·√255·34.45/35.82. The script requires this form inside the interval. The plain form lies outside it by 3 %. A run of the same bench with 200 samples at tt (`signoff sim signoff/cdac8.toml linearity --corner tt --samples 200`, outside CI) gave a sample sigma of 0.01748 LSB with an interval of 0.01592 to 0.01939 LSB, which holds both forms. The first 40 seeds give a low draw.

## Behavioural loop against the transistor steps

The linearity bench builds all 256 codes from the one-hot steps and also steps 63 to 64 and 127 to 128 at transistor level in the same run. At tt sample 1:

| Step | Loop (LSB) | Transistor (LSB) | Apart (LSB) |
|---|---|---|---|
| 63 to 64 | −0.08538 | −0.08656 | 0.00117 |
| 127 to 128 | −0.05634 | −0.05823 | 0.00189 |

The script requires them within 0.01 LSB. Over the 200 samples of the sign-off run, `loop_vs_transistor_lsb` stays at or below 0.007 LSB, so the top plate's load is linear enough for the loop. The 0.1 LSB step short of ideal at 63 to 64 in both methods is the wiring spread of the extraction (study "Extraction of the 8-bit array").

## Not run

The gain error was compared at tt only, the settling at tt and `ss_hot` only, and the loop at one sample. The reset gate's capacitance was taken from its own bench at 0 V and was not recomputed over the top plate's swing.
