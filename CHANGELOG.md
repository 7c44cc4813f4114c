# Changelog

## Unreleased: release 2, the comparator

| Part | Contents |
|---|---|
| Library | the differential pair (`diff_pair`, two-finger units in blocks of A B B A and B A A B in turn), the current mirror (`mirror`, symmetric interleave) and the guard ring (`guard_ring`, ptap or ntap) in `roltile/primitives/`, on the row drawer `mos_row.py` with a dummy unit at each end of the row's own diffusion, and the placer's `abba` and `symmetric` orders |
| Cells | the comparator's `input_pair`, `tail_mirror` and `load_pair`, and its latch's `latch_pair`, `cross_pmos`, `cross_nmos`, `latch_pmos` and `latch_nmos` and the preamplifier's reset switch `reset_nmos` and `reset_pmos`, each in its guard ring, sized in `designs/comparator.toml` |
| Block | `comparator`: the preamplifier with its reset switch on `prst` and a double-tail latch with a PMOS first stage, in two columns about a met4 lane channel |
| Checks | the layout checker's `ring`, `centroids`, `dummies` and `sizes` rules for the comparator's groups (`roltile/check/devices.py`, `ring.py`, `pair.py`), the ring's contacts along each side, the series switch as a pair, and its run on the block; the bench decks' bias check, every comparator on a 10 uA source of its own (`roltile/model/decks.py`) |
| Benches | `pair` (offset and transconductance), `mirror` (ratio, feeding the input pair) and `loads` (current mismatch) on the extracted cells; `offset`, `decision`, `kickback`, `preamp` and `inputcap` on the extracted block, with their post code (`benches/comparator_post.py`, `roltile/model/comparator_benches.py`) |
| Sign-off | `signoff/comparator.toml`: the ten cells and the block, the locked `offset` row, the project rows of the cells, `preamp_gain` and `least_wait` at the five corners, and the faults `pair_resized` (LVS) and `guard_ring_deleted` (the checker's ring rule), each held on `input_pair` and on the block |
| Studies | second calculations of the pair's offset sigma and the mirror's ratio (`studies/second_calculations/groups.py`), of the comparator's offset, decision time and kickback (`studies/second_calculations/comparator.py`), and the stress at the ends of the diffusion (`studies/diffusion_edge`) |
| Documents | `doc/primitives.md` with the cells' pictures, the comparator's datasheet `doc/comparator.md` |

## 1.0.0: release 1, the 8-bit capacitor DAC

The array `cdac8` and the library that draws it, signed off with nothing of `cdac8` open.

| Part | Contents |
|---|---|
| Devices | the project's own 3.3 V NMOS and PMOS and the MIM unit, drawn from the rule values in `roltile/tech.py` |
| Cells | `mim_unit`, the bottom-plate switch `bp_switch` scaled for every bit, the reset gate `top_reset` |
| Block | `cdac8`: 255 bit units, a termination unit and 105 dummies on a 19 × 19 grid of 6.2 um pitch, placed in common centroid, with its switch row, reset gate and shielded `top` track (115.92 × 146.37 um) |
| Library | the common-centroid placer and the row-order baseline, the track router and shielded track, the schematic writers, the layout checker, the gradient gate, and the transfer, linearity, settling, sampling and switch-timing relations of the array as code |
| Benches | `linearity`, `transfer`, `settling`, `reset`, `switching`, `switch` and `reset_cap`, on the extracted netlists |
| Sign-off | `signoff/cdac8.toml`: every row of the specification at the five corners, four crossed corners of the project's own, the project's headroom, switch and nominal-sample rows, and six planted faults |
| Studies | reference bench, top-plate parasitic, mismatch, switch sizing, reset and sampling, extraction, linear gradient, crossed corners and the second calculations of the array's figures |
| Documents | the datasheet `doc/cdac8.md` with its pictures, and the design review `doc/design_review.rst` |

The figures of the datasheet are from `signoff run signoff/cdac8.toml` on the tree of this release, which ended in `SIGNOFF PASS` with every row met except the stretch row `reset_c_off` (21.6 to 25.7 fF against a 15 fF target, which gates nothing) and 6 of 6 faults caught. `signoff run signoff/cdac8.toml --release` on the same tree also ended in `SIGNOFF PASS`, and CI runs it from this release on.

Known misses, each stated in the datasheet:
- `reset_c_off` is over its 15 fF target at every corner.
- The switches' skew row holds at `ss_hot` only. The falling edges spread over 0.2 ns at `ss_cold`, `ff_cold`, `ff_hot_x` and `sf_hot_x`.
- The SAR's first trial settles about 2 ns after the MSB step alone.
