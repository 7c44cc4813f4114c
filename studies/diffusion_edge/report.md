# Stress at the ends of the diffusion

The kit's models of `nfet_g5v0d10v5` and `pfet_g5v0d10v5` shift a finger's threshold and mobility with its distance to the ends of its diffusion (the instance parameters `sa` and `sb`). Magic's extraction does not write `sa` and `sb`, and without them the model takes every finger at its reference distance from both ends (`saref` and `sbref`, 3 um in the NMOS card), so every bench of `signoff run` simulates a finger at the end of a row like one in the middle, although the silicon will not match them. This study puts the drawn distances back and measures what they move.

    python3 studies/diffusion_edge/run.py [--gds build/gds] [--extracted build/signoff/comparator/netlists]

The script reads each cell's GDS with the layout checker's device reader. For every gate it takes the width, length and nets, and its distances along the row to both ends of the diffusion that holds it. It writes each cell as a netlist, once without and once with `sa` and `sb`, and runs the cell's own bench (`benches/pair.sp`, `mirror.sp` and `loads.sp`) on both, at tt without mismatch. With `--extracted` it first holds the netlist without `sa` and `sb` against the sign-off run's extraction, transistor by transistor (nets, model, w and l), and stops with exit 1 if they differ. On the run of `make signoff` at commit f45cbd8 the three cells hold the same 20, 16 and 12 transistors as their extractions, and the mirror's ratio without `sa` and `sb` is the sign-off run's 1.9412 at tt. The runs are written under `build/studies/diffusion_edge`.

## Results

| Layout | `input_pair` offset (mV) | `tail_mirror` ratio | `load_pair` mismatch (%) |
|---|---|---|---|
| One-finger dummies on their own diffusion, pair units A B B A A B B A (commit 4135bcd) | +2.659 | 1.9202 | −1.646 |
| Dummy units on the row's diffusion, pair units A B B A A B B A (commit f45cbd8 with the placer's pair order set back) | +0.397 | 1.9396 | −0.200 |
| Dummy units on the row's diffusion, pair units A B B A B A A B (commit f45cbd8) | 0.000 | 1.9396 | −0.200 |
| No `sa` and `sb`, as extracted | 0.000 | 1.9412 | 0.000 |

With the dummies on their own diffusion, both outer fingers of the row belong to device A of each pair and to the output of the mirror, and sit 0.29 um from the end of the diffusion, where the inner fingers sit many microns from it. The input pair then carried a systematic offset of 2.66 mV, more than the 2.17 mV sigma of its 40 draws at tt in the sign-off run at commit f45cbd8, and no row of the sign-off could see it. A two-finger dummy unit on the row's own diffusion at the row's pitch moves every working finger at least one unit from the end, and cuts the offset to 0.40 mV. Turning every second block of the pair round (A B B A B A A B) makes the row antisymmetric, so that each device has a finger wherever the other has one at the same distance from the other end, the stress falls on both alike, and the offset is zero. The layout checker's `ends` rule now fails a row split over several diffusions and a pair of 8 or more fingers a device whose two devices sit unlike at the ends.

The load pair has two units a device, too few for an antisymmetric order, so both of its ends still belong to device A. Its −0.20 % of current at 10 uA is a systematic 0.11 mV at the comparator's input, with the pair's 180 uS. The mirror keeps its output at both ends, which lowers its ratio by 0.09 %.

The first three rows of the table were made by this script on the GDS of the named trees, built by `python3 -m roltile.build` in a temporary folder.

## Not run

The study runs at tt only and without mismatch. The kit's models of both devices pass no well-proximity parameters and set no `wpemod`, so the distance of a PMOS to the edge of its n-well is not studied. The stress terms of `nfet_g5v0d10v5` were read from its model card in the kit (`saref`, `sbref`, `kvth0` and `ku0`); the card of `pfet_g5v0d10v5` was not read. Their effect was measured, not derived.
