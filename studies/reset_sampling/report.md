# Reset and sampling gate on the DAC top plate

The top plate `top` of the 8-bit array is reset to `vrst` through `top_reset`, a transmission gate of a
sky130_fd_pr__nfet_g5v0d10v5 (gate `rst`, body at 0 V) and a sky130_fd_pr__pfet_g5v0d10v5 (gate `rst_n`, body
at vdd). The present release resets to 0 V. The later tile resets to vcm = 1.5 V and samples its input over
0 to 3.0 V through the same gate. With the gate off, its capacitance loads `top` and must stay within 15 fF.

At `top` = `vrst` = 1.5 V both devices have only 1.5 V of gate drive and 1.5 V of body bias, so their
thresholds rise towards the drive at the slow corners. The study finds how long a gate within the budget takes
to sample 1.5 V to 0.5 LSB (5.86 mV), and which size to use.

## Bench

Every figure of the study comes from one command, run from the repository root:

    python3 studies/reset_sampling/run.py

It runs the five corners of the specification in about 7 s and writes its decks, logs and tables to
`build/studies/reset_sampling/run/`. It fails on any ngspice error, missing figure or unsettled transient.

Five sizes are simulated, all with L = 0.5 um and `top` on the drains (the inner strips for an even finger
count). On-resistance is 1 mV divided by the DC current at a common voltage of 0 to 3.0 V. For settling, an
ideal capacitor (8.8 pF at tt, 10.3 pF at ss, 7.5 pF at ff) starts at 0 V or 3.0 V and `rst` switches with
100 ps edges. The time runs from the 50 % point of the edge to the last exit from the 0.5 LSB band, so it
includes the turn-on charge injection. Off capacitance is taken from an AC source on `top` at 1 MHz.

## Results

Every figure is the worst of the five corners. "To 1.5 V" is the slower of the starts from 0 V and 3.0 V.

| N / P W (um) | Fingers | Off C 1.5 V (fF) | Off C 0 V (fF) | R at 1.5 V (Ohm) | To 1.5 V (ns) | 3.0 V to 0 V (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| 2 / 4 | 1 / 1 | 3.52 | 3.55 | 4389 (ss_cold) | 260.2 (ss_cold) | 136.2 (ss_hot) |
| 5 / 10 | 1 / 2 | 7.01 | 8.20 | 1657 (ss_hot) | 97.7 (ss_hot) | 52.9 (ss_hot) |
| 10 / 20 | 2 / 4 | 12.01 | 14.08 | 827 (ss_hot) | 48.8 (ss_hot) | 26.5 (ss_hot) |
| 20 / 40 | 4 / 8 | 24.01 | 28.15 | 413 (ss_hot) | 24.4 (ss_hot) | 13.2 (ss_hot) |
| 40 / 80 | 8 / 16 | 48.02 | 56.28 | 206 (ss_hot) | 12.3 (ss_hot) | 6.6 (ss_hot) |

At ss_cold and 1.5 V the thresholds are 1.25 V (NMOS) and 1.45 V (PMOS), and the PMOS carries about 11 % of
the conductance. At ss_hot the thresholds are lower but so is the mobility. The weaker NMOS there leaves a
third of the current to the PMOS and makes ss_hot the slowest corner for every size but 2 / 4. Settling scales
as 1/W and takes about six time constants of R(1.5 V) times C. A gate of several kOhm that settles in hundreds
of ns is found only at 2 / 4, which uses less than a quarter of the budget.

Off capacitance costs about 0.4 fF per um of width for each device, and the PMOS gives two thirds of it at
1.5 V. At 0 V the NMOS share grows when hot, probably from the gate capacitance of the weakly inverted off
device, but the cause was not checked.

## Present release

The gate should be NMOS 2 fingers of 5 um and PMOS 4 fingers of 5 um, with L = 0.5 um, and the product now
uses this size. It stays within the budget at every corner, with 0.9 fF of margin at 0 V (ff_hot), and resets
from 3.0 V to 0 V in 26.5 ns at ss_hot. If extraction shows more drain capacitance than the model estimates,
5 / 10 is the fallback (8.20 fF, 52.9 ns to 0 V). Because the PMOS does nothing at 0 V, a gate with more NMOS
and less PMOS would use the budget better, but it was not simulated.

The sign-off bench for `top_reset` first measured the same 1.5 V sampling on the extracted gate at every
corner, loaded by 256 MIM units (`signoff sim signoff/cdac8.toml reset --corner NAME`, with the bench's
1.5 V level).

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Study, schematic 10 / 20 (ns) | 23.8 | 48.1 | 48.8 | 12.4 | 18.0 |
| Sign-off, extracted `top_reset` (ns) | 23.9 | 48.4 | 49.0 | 12.4 | 18.0 |

The two agree within 0.3 ns at every corner. The study's 0.75 V steps of on-resistance, however, miss the
worst level. The sign-off bench now sweeps `vrst` in 0.1 V steps near mid-rail and finds the slowest level
at 1.7 V (62.7 ns at ss_cold) and 1.9 V (58.4 ns at ss_hot), so the datasheet (cdac8: 8-bit capacitor DAC,
section Reset gate) gives a least sampling time of 70 ns. Its extracted off capacitance is 16.3 to 19.0 fF,
which misses the 15 fF budget that this study's model-only figures met. The recommendation above rests on
those model-only figures.

## Later tile

Within 15 fF, 10 / 20 is the best plain transmission gate. Its R varies with the input from 188 to 827 Ohm at
the ss corners, which gives a moving input a signal-dependent tracking error. A shorter sampling phase needs
width beyond the budget (24.4 ns at 24 fF for 20 / 40). A bootstrapped NMOS gate keeps R near the low-voltage
NMOS values whatever the input and needs no PMOS (about 4 fF at 1.5 V for 10 um). It costs a bootstrap
capacitor, a few switches and a check of the 5 V devices' limits, because the gate is driven above vdd. No
such gate was designed.

## Not run

- Turn-off charge injection, clock feedthrough, kT/C noise and the sampling of a moving input.
- Mismatch, Monte Carlo and the fs and sf corners.
- The real drive of `rst` and `rst_n`, the source impedance of `vrst`, and the array as a distributed RC.
- Layout parasitics. The study's off capacitance uses the model's junction and overlap terms only.
