# Second calculations of the blocks' figures

The `cdac8` benches give their figures from transient runs of the extracted array in `signoff run signoff/cdac8.toml`, and the benches of the comparator's groups from DC runs of the extracted cells in `signoff run signoff/comparator.toml`. This study sets each kind of figure against a hand calculation from the extracted netlist and the sign-off rows, or against a second method in the same run, so that a factor of 2, a swapped edge or a wrong sign in a bench or its post script would show. The sections up to "Not run" cover the array, and the sections from "Input pair offset" on cover the comparator's groups.

    python3 studies/second_calculations/run.py

The script runs after `signoff run signoff/cdac8.toml`, whose run folder it reads (`build/signoff/cdac8`), and runs `signoff extract signoff/cdac8.toml cdac8` for the netlist, unless `--netlist` names one. `make check` passes the netlist that `make gradient` has just extracted. For the pedestal the script also runs one ngspice operating point of the reset gate's devices in `build/second_calculations/gate` (`--work` names another folder). It exits 1 when a comparison falls outside its bound and 2 when an input is missing or unreadable, and `make check` runs it after the sign-off run.

The figures below are from `python3 studies/second_calculations/run.py --netlist build/signoff/cdac8/netlists/cdac8.spice` on the sign-off run of this release, the netlist that the run itself extracted.

## Gain error

Every capacitor of the extracted netlist on `top` is sorted by its far net. Capacitance to the bottom plates `b0` to `b7` moves with the code, so it joins the bit weights in C_total with the MIM devices (kit area model at tt) and the termination unit. Capacitance to `vss`, `vdd`, `vref`, `vrst`, `rst` and `rst_n` holds still from the end of the reset to the end of a conversion and forms C_par, with the reset gate's own device capacitance added from row `reset_c_off` at tt, which the wiring capacitors do not hold. Any other net on `top` stops the script. No `d` line and no pre-driver node (`dn0` to `dn7`) couples to `top` in the extraction.

| Quantity | Value |
|---|---|
| C_total | 9.1690 pF |
| Wiring to still nets | 57.71 fF |
| Reset gate off, `top` at 0 V, tt | 22.18 fF |
| C_par/(C_total + C_par) | 0.864 % |
| Hand calculation, 1 − (bits/(C_total + C_par))·256/255 | 0.849 % |
| `gain_error_pct` at tt, transfer bench | 0.776 % |
| Apart | 0.073 percentage point (bound 0.1) |

C_par/(C_total + C_par) holds only while the bits make exactly 255/256 of C_total. The bottom-plate wiring adds to the bits and not to the termination, so the hand calculation takes full scale as `vref` times the bits over C_total + C_par, against `vref`·255/256, which gives 0.015 point less. The rest of the difference comes from the reset gate's capacitance, which is taken at 0 V where it is largest, and from the part of the gate's wiring to `vrst` that is counted in both terms.

## Settling

The MSB switch drives C_MSB, bit 7's units with its wiring, in series with the rest of the array and C_par. The first-order settling time to 0.5 LSB of a 128 LSB step is ln(256) time constants, with the output device's on-resistance from rows `switch_r_pmos` (rising edge, `b7` pulled to `vref`) and `switch_r_nmos` (falling edge). The unit capacitance is the kit's at the corner's capacitor corner. The bench's `step` array resets at code 0 and 0 V and then steps 0 to 128 to 0. Its rise is the post script's `settle_step_1_ns` and its fall `settle_step_2_ns`, each timed from the middle of the code edge.

| Corner | Edge | R (Ohm) | C_MSB in series with the rest (pF) | ln(256)·R·C (ns) | Bench (ns) | Ratio |
|---|---|---|---|---|---|---|
| tt | rise | 220.6 | 2.3121 | 2.828 | 4.130 | 1.460 |
| tt | fall | 160.3 | 2.3121 | 2.055 | 2.398 | 1.167 |
| ss_hot | rise | 280.8 | 2.6800 | 4.172 | 5.621 | 1.347 |
| ss_hot | fall | 236.6 | 2.6800 | 3.516 | 4.198 | 1.194 |

The first-order figure leaves out the pre-driver's delay, the output device's saturated start at the full step and the bottom plate's own capacitance to ground, so the bench must be slower than it. The script requires a ratio from 1.0 to 1.6. A time constant off by a factor of 2 in either direction gives a ratio outside that window, and so do the two resistances taken for the wrong edges (2.01 for the rise and 0.85 for the fall at tt). The rising edge is the slower at both corners because the PMOS has the higher on-resistance and starts the step saturated.

## Charge drawn from vref in the first trial

The settling bench runs two more arrays beside the `step` array, each with its own `vref` source: `high` samples 3 V at code 128 and then steps 128 to 64 to 32, and `low` samples 0 V at code 128 and then steps 128 to 192 to 224. The post script integrates each source's current over each trial (`vref_charge_<sequence>_<n>_pc`, positive when `vref` delivers). The comparison takes the first trial of both at tt.

The hand calculation uses every capacitor of the extracted netlist, with the MIM units at tt by the kit's area model. `top` floats after the reset, so its change is the sum of C·ΔV over every capacitor on `top`, divided by all the capacitance on `top` plus row `reset_c_off`. A step of the code moves `b`k by `vref`·Δbit_k, `d`k by `vdd`·Δbit_k and `dn`k by −`vdd`·Δbit_k, and every other net holds still. `vref` delivers the change of charge on its own net and on the plates that are at `vref` after the step. Each capacitor with one end in that set takes C·(ΔV of that end − ΔV of the far end). For a plate at `vref` this is C_k·(Δb_k − Δtop) through its units and its wiring to `top`, plus its wiring to still nets times Δb_k, plus its wiring to another plate times the difference of the two plates' changes.

In the `high` case bit 6 rises and bit 7 falls, so bit 6 draws charge through its units as `top` falls, and its 155 fF of wiring to `b7` sees twice the step. In the `low` case bit 6 rises under bit 7, which holds at `vref` and gives charge back through its units as `top` rises, so the two cases differ by a factor of about 4 in the hand figure and not only in sign.

| Case | Δtop (mV) | To `top` (pC) | To still nets (pC) | To other plates (pC) | To `d` and `dn` lines (pC) | Hand (pC) | Bench (pC) | Ratio |
|---|---|---|---|---|---|---|---|---|
| `high`, 128 to 64 after 3 V | −743.9 | 8.5776 | 0.2376 | 1.3702 | 0.0064 | 10.1917 | 10.2499 | 1.006 |
| `low`, 128 to 192 after 0 V | +743.1 | 1.7636 | 0.2376 | 0.4266 | 0.0151 | 2.4429 | 2.5678 | 1.051 |

The bench's integral also holds charge that the capacitors of the netlist do not. It holds the crowbar current of the output stages while they switch, the channel charge of the output PMOS that turns on, the charge through the output devices' overlap to the pre-driver node, which moves against the plate, and the NMOS drain junction. These add to what `vref` delivers for a rising bit. In the `high` case bit 7's PMOS turns off at the same time and returns part of its channel charge. The crowbar current should stay small, because the device that turns off has almost no voltage across it while the large plate holds its old level. So the bench is expected a few percent above the hand figure, and further above it in the `low` case, whose hand figure is a quarter of the `high` one. The script requires a ratio from 0.95 to 1.2. A factor of 2 either way, a wrong sign, and the two cases swapped (ratios near 4 and 0.25) all fall outside.

## Reset pedestal

The reset bench samples each level onto the whole extracted array at code 128 through the reset gate, which closes at 1 ns and opens at 100 ns with 100 ps edges on `rst` and `rst_n`. The post script gives `pedestal_<level>_mv`, the top plate at 110 ns less the level, averaged over the runs from 0 V and from `vref`. The gate is 2 fingers of 6.5/0.5 um NMOS on `rst` and 4 fingers of 6.5/0.5 um PMOS on `rst_n`, between `top` and `vrst`.

The comparison is made at 2.9 V and tt. There the NMOS, with 0.4 V from gate to source, is off and the PMOS conducts, so the PMOS's channel charge and both gates' overlap charge give a clear positive figure. At a low level such as 0.5 V the NMOS's channel charge and the PMOS's overlap charge have opposite signs and nearly cancel, which would leave a small difference to compare.

The channel charge of a conducting device is W·L·Cox·(V_GS − V_th), with V_SG − |V_th| for the PMOS. V_th is read from an ngspice operating point of one finger with its gate on and its source and drain at the level, run with the tt model header. Cox is epsrox·ε0/toxe, and the channel is W − 2·dwc by L − 2·dlc, all from the same device's model as ngspice lists it (`showmod`). Half of the channel charge goes to `top`, because the 100 ps edge is short against the conducting gate's R_on times the array's capacitance (in the same run `top` takes 30.70 ns at tt to settle within 0.5 LSB, `reset_ns`). The overlap capacitance on `top` is (cgdo, or cgso where `top` is the device's source, plus cf) times W, and it couples the gate's whole swing of `vdd`. `rst_n` rises and puts positive charge on `top`, and `rst` falls and takes charge off it. The extracted wiring from `top` to `rst_n` and to `rst` couples the same swings. The charge is divided by all the capacitance on `top` in the netlist plus row `reset_c_off` at tt.

| Device | V_th (V) | toxe (nm) | Cox (fF/um²) | Channel W × L (um) | cgdo = cgso (fF/um) | cf (fF/um) |
|---|---|---|---|---|---|---|
| NMOS, 6.5/0.5 um | 1.285 | 11.600 | 2.977 | 6.500 × 0.368 | 0.2755 | 0 |
| PMOS, 6.5/0.5 um | 1.047 | 11.750 | 2.939 | 6.500 × 0.410 | 0.1942 | 0.0120 |

| Quantity | Value |
|---|---|
| PMOS, half of 4 channels | +29.02 fC |
| PMOS overlap, 4 fingers | +17.69 fC |
| NMOS channel | 0 (off) |
| NMOS overlap, 2 fingers | −11.82 fC |
| Wiring from `top` to `rst_n` (1.259 fF) and `rst` (0.596 fF) | +2.19 fC |
| Charge on `top` | +37.08 fC |
| Capacitance on `top`, with 22.18 fF of reset gate | 9.2489 pF |
| Hand calculation | +4.009 mV |
| `pedestal_2v9_mv` at tt, reset bench | +3.616 mV |
| Ratio | 0.902 |

The half split of the channel charge holds only roughly. The overlap charge is taken over the whole swing, though the PMOS's overlap couples partly through its still conducting channel early in the edge. The bias-dependent overlap parameters cgdl and cgsl are left out, and so is the weak-inversion charge past the threshold. The script requires a ratio from 0.75 to 1.33. A factor of 2 either way and a wrong sign fall outside. The drawn length in place of the model's 0.410 um would make the channel term 22 % larger.

## Mismatch at the MSB step

The kit gives each 4 × 4 um MIM unit a relative sigma σ_u = 0.1133 % from its mismatch coefficient, and the relation of the reference bench (study "Reference bench of the charge-redistribution DAC", section Mismatch) predicts σ_u·√255 for the DNL of the step from code 127 to 128. The estimate is the sample sigma of the transistor-level step `dnl_127_128_lsb` over the 40 tt samples of the sign-off run, with its two-sided 95 % interval for 40 samples.

| Quantity | Value (LSB) |
|---|---|
| Sample sigma, 40 samples at tt | 0.01701 |
| 95 % interval | 0.01393 to 0.02184 |
| σ_u·√255 | 0.01809, inside |
| σ_u·√255 with the LSB widened by the bottom-plate wiring | 0.01739, inside |

The extracted LSB holds 1.37 fF of bottom-plate wiring a unit besides the 34.45 fF of the MIM, and that wiring has no mismatch, so the relation in the array's own LSB is σ_u·√255·34.45/35.82. The script requires this form inside the interval. In this run the plain form lies inside it too.

## Behavioural loop against the transistor steps

The linearity bench builds all 256 codes from the one-hot steps and also steps 63 to 64 and 127 to 128 at transistor level in the same run. At tt sample 1:

| Step | Loop (LSB) | Transistor (LSB) | Apart (LSB) |
|---|---|---|---|
| 63 to 64 | −0.09324 | −0.09479 | 0.00156 |
| 127 to 128 | −0.05867 | −0.06113 | 0.00246 |

The script requires them within 0.01 LSB. Over the 40 draws at each of the five corners of the sign-off run, `loop_vs_transistor_lsb` in the post scripts' logs stays at or below 0.009 LSB, so the top plate's load is linear enough for the loop. The step short of ideal at 63 to 64 in both methods is the wiring spread of the extraction (study "Extraction of the 8-bit array").

## Not run

The gain error was compared at tt only, the settling at tt and `ss_hot` only, and the loop at one sample. The charge from `vref` was compared at tt for the first trial of the `high` and `low` arrays only, and the pedestal at 2.9 V and tt only. The reset gate's capacitance was taken from its own bench at 0 V and was not recomputed over the top plate's swing.

## Input pair offset

    python3 studies/second_calculations/groups.py

The script reads the sign-off run of the comparator's groups (`build/signoff/comparator`, or the folder that `--run` names) and the design table, and runs one ngspice operating point in `build/second_calculations/groups/mirror` (`--work` names another folder). It exits 1 when a comparison falls outside its bound and 2 when an input is missing or unreadable, or when a transistor line of the extracted netlists (any `M` line, and any `X` line that names a FET) is not a plain instance of one of the two 5 V models with its w and l. `make check` runs it after the sign-off runs. The figures below are from the script of commit 770b11f on the run of `make signoff` at commit f45cbd8, whose figures the CI run of 770b11f repeated to the last digit.

The extracted `input_pair` gives each device a gate area of 36 um2 (eight fingers of 4.5 by 1.0 um). With the kit's 8.2 mV·um for `nfet_g5v0d10v5`, a pair's offset sigma is 8.2·√2/√36 = 1.933 mV. The estimate is the sample sigma of `offset_mv` over the 40 tt draws of the `pair` bench, with its two-sided 95 % interval.

| Quantity | Value (mV) |
|---|---|
| Sample sigma, 40 draws at tt | 2.173 |
| 95 % interval | 1.780 to 2.791 |
| 8.2·√2/√(WL) | 1.933, inside |

A bench figure off by a factor of 2 either way would put the prediction outside the interval. A gate area off by a factor of 2 is caught only when doubled (1.37 mV, outside). Halved, it predicts 2.73 mV, which lies just inside the interval of these draws.

## Tail mirror ratio

The extracted `tail_mirror` holds 4 reference and 8 output fingers of 2.0 by 2.0 um, so the drawn ratio is 2, and the script holds both counts against the design table. The `mirror` bench feeds the input pair from the output, so the output works at the pair's tail voltage. The second calculation builds that operating point from single devices of the kit's model, apart from the extracted cells: the eight `inp` fingers of the extracted `input_pair` as one device with its gate at 1.5 V, its drain at `vdd` − 1.5 V and half the bench's output current drawn from its source, and four reference fingers as a diode at 10 uA. The correction for the drain voltages is the current of one mirror finger at the reference's gate voltage with its drain at that tail voltage, over that with its drain on its gate. It is run at tt, at `ss_cold`, where the tail is lowest, and at `ff_hot`, where it is highest.

| Corner | Reference gate (V) | Tail, hand (V) | Tail, `tail_v` (V) | Correction | Ratio, hand | `mirror_ratio` |
|---|---|---|---|---|---|---|
| tt | 1.0095 | 0.5058 | 0.5058 | 0.9706 | 1.9412 | 1.9412 |
| ss_cold | 1.0861 | 0.4164 | 0.4164 | 0.9581 | 1.9162 | 1.9162 |
| ff_hot | 0.9078 | 0.6251 | 0.6251 | 0.9846 | 1.9692 | 1.9693 |

The script requires the tail voltages within 2 mV and the ratios within 0.5 %. The two agree to the fourth decimal because both simulate the same devices and the extraction adds only capacitance, which a DC run does not see, so the comparison checks the bench's circuit and its arithmetic rather than the model. It catches a bench that measures the wrong current or drives the wrong node: the reference's current over the output's gives 0.52, a factor of 2 gives 0.97 or 3.88, and an output held at a fixed 0.5 V, as the bench first did, is 84 mV from the tail at `ss_cold` and gives 1.935 against 1.916 there.

## Not run for the groups

The pair's sigma is compared at tt only, and the mirror's ratio and tail voltage at tt, `ss_cold` and `ff_hot` only. The loads' current mismatch has no second calculation. The stress at the ends of the diffusion, which the extraction leaves out, is measured in the study "Stress at the ends of the diffusion".

## Comparator

    python3 studies/second_calculations/comparator.py

The script reads the sign-off run of the comparator (`build/signoff/comparator`, or the folder that `--run` names), its extracted netlist and the kit's mismatch coefficients, and runs two ngspice decks at tt in `build/second_calculations/comparator` (`--work` names another folder): the sign-off run's own kickback deck with the internal nets written out, and an operating point of the block at its latch's metastable point with `dia` and `dib` held by a swept source. It exits 2 when an input is missing or unreadable and 1 when a comparison that is not a listed miss falls outside its bound. `make check` runs it after the sign-off runs. The figures below are from the script on the sign-off run of the tree of commit 2f87678.

| Figure at tt | Hand | Bench | Ratio or interval | Verdict |
|---|---|---|---|---|
| Kickback at 5.9 mV onto 256 grounded MIM units, largest excursion of `inp` (mV) | +0.3002 | +0.2989 | 0.996 (0.6 to 1.6) | agrees |
| Offset sigma (mV) | 2.063 | 2.820, 40 draws | 95 % interval 2.310 to 3.621 | listed miss |
| Decision time (ns) | 4.234 | 4.655 | 1.099 (0.6 to 1.6) | agrees |

The kickback is the charge that the input pair's gate overlap and the extracted wiring pass to `inp` from `dp`, `dn` and `tail`, as the probed nets move on the `prst` and clock edges, over the bench's load of 7.70 pF (256 units of 29.27 fF with their bottom plates grounded, 95 fF of wiring and the comparator's own 111.7 fF). As in the bench, the array's own top plate, whose bottom plates are driven through the bit switches, and inputs larger than 5.9 mV are not covered. A coupling of the wrong sign or a load off by a factor of 2 puts the ratio outside its bound.

The offset's hand figure is the root sum square of three shares at the input: the input pair's 1.933 mV from 8.2 mV·um over 36 um², the loads' 2.400 mV times their transconductance over the pair's (0.446 mV), and the latch pair's 3.000 mV from 12 mV·um over 32 um² over the preamplifier's gain of 5.299 (0.566 mV). The 40 draws lie above it. The model leaves out the second stage, and runs on the extracted netlist with the mismatch of single groups turned off (exploration runs, not kept in the repository, see the comparator's datasheet) found the cross-coupled pairs at 2.16 mV and the pull-ups at 1.15 mV, far above the 0.17 mV that the model gives the pull-ups through a first-stage gain of 9.25. The comparison is therefore listed as a miss until the model counts the second stage.

The decision time's hand figure is the first stage's integration of `dia` from its level at the clock edge to the point where `xa` has come halfway to the metastable point (41.80 fF times 1.753 V at 19.21 uA, 3.816 ns), and the second stage's regeneration with 137.36 fF over 572 uS from the handed-over difference to `vdd`/2 (0.418 ns). It leaves out the fall of `xa` and `xb` to the metastable point at the second stage's tail current (92 uA a side at that point) and the delays of the clock and output inverters, and the bench takes 1.099 times as long.

Not run for the comparator: the figures at corners other than tt, and the input capacitance and the preamplifier's gain, which the benches measure directly.
