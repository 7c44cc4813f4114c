# Reference bench of the charge-redistribution DAC

The reference bench of "Charge-redistribution DAC" (sections Key relations and Signal path) is a 6-bit binary array with a termination unit, 20 fF units, a reference of 1.2 V and 10 GOhm from the top plate to ground. Bit sources count in binary at one code per ns, so one 64 ns transient walks every code. The study reproduces it with kit MIM units and compares it with the transfer relations of `roltile.model.transfer`.

Each unit is its own `sky130_fd_pr__cap_mim_m3_1` instance, a square of 3.0123 um, which the kit's area model puts at 20.00 fF at tt. The side and the deck come from `python3 studies/reference_bench/deck.py`, which reads the capacitance per area and the width offset from the PDK and writes `reference.sp`. Every run loads the tt section's model files one by one, at 27 °C, with one ngspice thread, in its own folder under `build/studies/reference_bench/`. The top plate is sampled at the middle of each code. A second copy of the array, with its bottom plates grounded, is driven from its top plate in an AC analysis at 1 MHz to give C_total.

## Nominal bench

    python3 studies/reference_bench/run.py reference

| Figure | Transfer relations | Simulation |
|---|---|---|
| LSB (mV) | 18.750000 | 18.749954 (endpoint fit) |
| Least and largest step (mV) | 18.750000 | 18.749908 and 18.749999 |
| C_total (pF) | 1.280000 | 1.280000 |

No code lies further than 1.6 × 10⁻⁴ LSB from the relations. The steps fall short by up to 5 × 10⁻⁶ of an LSB a code because the top plate leaks through the 10 GOhm resistor, whose time constant with 1.28 pF is 12.8 ms. The behavioural loop, given the six one-hot steps of this run, rebuilds every code within 1.0 × 10⁻⁴ LSB.

## Top-plate parasitic

    python3 studies/reference_bench/run.py parasitic --plot studies/reference_bench/parasitic.png

The bench is run with mismatch on (section tt_mm) and seed 1 for every case, so that the array is the same sample throughout and its DNL is not zero by construction. C_par is an ideal capacitor from the top plate to ground, from 0 to 20 % of the nominal C_total. The relation predicts that full scale shrinks by 2^N·C_u/(2^N·C_u + C_par) while endpoint DNL and INL stay the same. The study requires the ratio within 0.02 % of the relation and every code's DNL and INL within 0.01 LSB of the C_par = 0 case.

| C_par (% of C_total) | C_par (fF) | Full scale (mV) | Ratio, simulated | Ratio, relation | Worst DNL (LSB) | Worst INL (LSB) | Largest DNL change (LSB) | Largest INL change (LSB) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 1181.2260 | 1.000000 | 1.000000 | 0.01373 | 0.01011 | 0 | 0 |
| 2.5 | 32 | 1152.4174 | 0.975611 | 0.975610 | 0.01373 | 0.01011 | 6.0 × 10⁻⁸ | 9.4 × 10⁻⁷ |
| 5 | 64 | 1124.9805 | 0.952384 | 0.952381 | 0.01373 | 0.01011 | 1.2 × 10⁻⁷ | 1.8 × 10⁻⁶ |
| 10 | 128 | 1073.8479 | 0.909096 | 0.909091 | 0.01373 | 0.01011 | 2.2 × 10⁻⁷ | 3.5 × 10⁻⁶ |
| 15 | 192 | 1027.1614 | 0.869572 | 0.869565 | 0.01373 | 0.01011 | 3.2 × 10⁻⁷ | 5.1 × 10⁻⁶ |
| 20 | 256 | 984.3652 | 0.833342 | 0.833333 | 0.01373 | 0.01011 | 4.0 × 10⁻⁷ | 6.5 × 10⁻⁶ |

![Full scale and endpoint linearity against C_par](parasitic.png)

The ratio departs from the relation by at most 1.0 × 10⁻⁵. That is what a sample whose own C_total lies 0.006 % from the nominal 1.28 pF gives, and the total of 64 units has a sigma of 0.019 %. The small changes of DNL and INL come from the leak through Rt, whose time constant grows with C_par. In a copy of the deck with Rt raised to 10¹⁸ Ohm, run once outside the study script and not committed, both changes fell below 5 × 10⁻⁹ LSB and the ratio error stayed the same.

## Mismatch

    python3 studies/reference_bench/run.py mismatch --samples 500

The bench is run 500 times with mismatch on, with seeds 1 to 500, at C_par = 0. The kit gives each MIM unit a relative sigma of 0.47 % / √(W_eff·L_eff), from its mismatch coefficient `sw_mm_cmim`, so σ_u = 0.1486 % for this unit. At the transition where bit k turns on and the bits below it turn off, 2^k units are exchanged for 2^k − 1, so the relation of the reference predicts σ_DNL = σ_u·√(2^(k+1) − 1) LSB, and σ_u·√(2^N − 1) at the MSB step. The interval is the two-sided 95 % confidence interval of the sample sigma (chi-square, 499 degrees of freedom).

| Transition | σ of DNL, simulated (LSB) | 95 % interval (LSB) | σ_u·√(2^(k+1) − 1) (LSB) | Inside |
|---|---|---|---|---|
| 0 to 1 | 0.00144 | 0.00136 to 0.00154 | 0.00149 | yes |
| 1 to 2 | 0.00275 | 0.00259 to 0.00293 | 0.00257 | no |
| 3 to 4 | 0.00392 | 0.00369 to 0.00418 | 0.00393 | yes |
| 7 to 8 | 0.00552 | 0.00520 to 0.00588 | 0.00576 | yes |
| 15 to 16 | 0.00867 | 0.00816 to 0.00924 | 0.00828 | yes |
| 31 to 32 (MSB) | 0.01207 | 0.01136 to 0.01286 | 0.01180 | yes |

The MSB step lies within its interval. The prediction for the step from 1 to 2 lies just below its interval (0.00257 against 0.00259 LSB), and this is left as found. Each transition is held at 95 % on its own, and the six share units, so one of them outside is not unusual. The 500 runs took 84 s on 2 workers. Over the 500 samples the worst DNL is 0.035 LSB and the worst INL 0.019 LSB.

`make check` runs the same study with the first 40 seeds (`python3 studies/reference_bench/run.py mismatch --samples 40`) and fails when the MSB step's prediction lies outside the 95 % interval for 40 samples, 0.819 to 1.284 times the sample sigma. There σ of the MSB step's DNL is 0.01256 LSB, with an interval of 0.01029 to 0.01612 LSB that holds the prediction of 0.01180 LSB. `make check` also runs the nominal bench and the parasitic study as tests (`tests/test_reference_bench.py`).

## Not run

Only the tt section at 27 °C was run, since the reference bench is a model of the relations and not of the product. Process spread of the MIM capacitance (section mc), other corners and temperatures, the termination unit's effect on the DNL (it cancels from the ratios) and bottom-plate switches were not simulated. The top-plate parasitic was only ideal and linear. A voltage-dependent load is the subject of a test of the loop (`tests/test_transfer.py`), not of a simulation here.
