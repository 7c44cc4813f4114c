# Matched primitives

The comparator's matched groups are drawn by three primitives in `roltile/primitives/`: the differential pair, the current mirror and the guard ring. The pair and the mirror are rows of two-finger units (source, gate, drain, gate, source) that share their source columns, so every drain lies inside the row and every device has the same drain area and perimeter a finger. Each unit is one `mos.draw` device of two fingers from `roltile/devices/mos.py`. The order of the units comes from the placer (`roltile/place/centroid.py`), and the gate, drain and via wiring is drawn through the track router, which checks every wire against the shapes of other nets before it draws it. Each primitive returns the drawn row or ring with its cell, and labels its terminals on metal in that cell. A block that places the cell takes the labels off with `roltile.layout.take_ports` and labels its own ports.

Every row carries a dummy unit of two fingers at each end, on the row's own diffusion at the row's pitch, so that every working finger lies at least one unit from the end of the diffusion. The kit's models shift a finger's threshold with its distance to the ends of its diffusion, and Magic's extraction does not carry that distance, so the sign-off benches cannot see it (study "Stress at the ends of the diffusion"). A dummy's drain is joined to the row's source bar, so that it carries no current, and its gate bar is returned for the caller to join to the supply that turns it off: the guard ring. In the input pair the dummies' source and drain are therefore on `tail` and their gates on `vss`. The row's implant is drawn as one rectangle over the whole row.

## Differential pair

    from roltile.primitives.diff_pair import diff_pair
    row = diff_pair(layout, "nfet_g5v0d10v5", w=4.5, l=1.0, fingers=8, name="input_pair_row")

| Parameter | Meaning |
|---|---|
| `device` | `nfet_g5v0d10v5` or `pfet_g5v0d10v5` |
| `w`, `l` | width of one finger and gate length in um, on the 5 nm grid; w from 0.42 um, l from 0.5 um (poly.13) |
| `fingers` | fingers of each device, a multiple of 4 |
| `name` | name of the row cell |

The units of device A and device B are placed in blocks of A B B A, and every second block is turned round to B A A B (A B B A B A A B for 8 fingers a device). The centroids of A and B coincide in every block, and the row is antisymmetric: wherever A has a unit at some distance from one end, B has one at that distance from the other end, so the stress at the ends of the diffusion falls on both devices alike. An odd number of blocks from three up (12, 20, ... fingers) takes the first antisymmetric order with equal centroids that the placer finds, B A B A A A B B B A B A for 12 fingers. With the blocks all in the order A B B A, both ends belong to A, and the input pair's netlist read from its GDS with the drawn distances to the ends shows a systematic offset of 0.40 mV, against 0.00 mV in the turned order (study "Stress at the ends of the diffusion"). A multiple of 4 fingers is needed because each unit holds two fingers round its drain, and a block of two units a device is the least that can take the order A B B A. A pair of 4 fingers a device, such as the load pair, has no antisymmetric order and keeps device A at both ends.

| Terminal | Layer | Net |
|---|---|---|
| `ga`, `gb` | met2 | gates of A and B, one track each above the row |
| `da`, `db` | met3 | drains of A and B |
| `s` | met1 | common source, the bar below the row |
| `dummy` | met1 | gate bar of the left dummy; the right one is `row.ties[1]` |

The two drain tracks run over the row at 0.4 um above and below the height of the drain vias, and both span the same length. Each drain is reached by a met2 stub of the same length from its via to its track, so the drain wiring of A and of B has the same length.

## Current mirror

    from roltile.primitives.mirror import mirror
    row = mirror(layout, "nfet_g5v0d10v5", w=2.0, l=2.0, reference=4, ratios=[2], name="tail_mirror_row")

| Parameter | Meaning |
|---|---|
| `device`, `w`, `l`, `name` | as for the pair |
| `reference` | fingers of the diode-connected reference, an even number |
| `ratios` | one whole ratio for each output; output k has `reference` times `ratios[k]` fingers |

Each device's units are split evenly between the two halves of the row, dealt so that each device is spread along its half, and the second half is the mirror image of the first. Every device's centroid therefore lies on the row's centre. The gate track is placed above the highest drain track, so that a narrow row can carry several outputs. A device with an odd number of units places one unit on the centre, so at most one device may have an odd unit count. A reference of 2 fingers with an odd ratio is refused for that reason. The reference's drain is joined to its gate bar in every reference unit.

| Terminal | Layer | Net |
|---|---|---|
| `ref` | met3 | reference drain and every gate |
| `out`, or `out1`, `out2`, ... | met3 | output drains |
| `s` | met1 | common source |
| `dummy` | met1 | gate bar of the left dummy |

## Guard ring

    from roltile.primitives.guard_ring import guard_ring
    ring = guard_ring(layout, "ptap", hole, "vss", name="input_pair_ring")

| Parameter | Meaning |
|---|---|
| `kind` | `ptap` (tap in psdm, for NMOS) or `ntap` (tap in nsdm, for PMOS) |
| `hole` | the inner edge of the ring, a `roltile.layout.Box` in um |
| `net` | the net whose label the ring carries on met1 |
| `width` | width of the ring, 0.41 um by default and at least the 0.41 um that one contact needs (licon.7) |

The ring is a closed loop of tap with licon, li, mcon and met1 all the way round. An `ntap` ring sits in an n-well that covers the ring and everything inside it, 0.33 um beyond the tap (diff/tap.19). The ring's label names its net, and the block joins its sources and dummies to the met1 of the ring.

## Parameter errors

A parameter that cannot be drawn raises `roltile.layout.DrawError`, and the message starts with the parameter's name, for example `fingers: 6 is not a multiple of 4, ...`, `w: 0.415 um is under the kit's least width of 0.42 um`, `reference: 3 is not an even number of fingers of at least 2` and `kind: 'nokit' is neither ptap nor ntap`. A size that passes these checks but that the router cannot wire raises `DrawError` with the row's name and the two nets that come too close. A design table whose values are missing or of the wrong type raises `roltile.design.DesignError`, naming the entry (`input_pair.fingers: 8.5 is not a whole number`).

## Cells

The comparator's groups are drawn from `designs/comparator.toml` by `roltile/blocks/comparator.py`. Each sits in its own guard ring, with the dummies' gates and, where the source is the supply, the source bar joined to the ring on met1. The schematics in `cells/` are written from the same table by `python3 -m roltile.netlist`, with one instance a finger and the four dummy fingers with source and drain on the row's source and gate on the supply.

| Cell | Devices | Ring | Ports |
|---|---|---|---|
| `input_pair` | nfet_g5v0d10v5, 8 fingers of 4.5/1.0 um a device (36 um2) | ptap on `vss` | `inp`, `inn`, `dp`, `dn`, `tail`, `vss` |
| `tail_mirror` | nfet_g5v0d10v5, 2.0/2.0 um fingers, reference 4 and output 8 | ptap on `vss` | `ibias`, `tail`, `vss` |
| `load_pair` | pfet_g5v0d10v5, 4 fingers of 2.5/5.0 um a device | ntap on `vdd` | `gp`, `gn`, `dp`, `dn`, `vdd` |

The input pair's device `A` has its gate on `inp` and its drain on `dp`. The tail mirror's reference is the diode on `ibias`, and its output is `tail`. The load pair's gates are brought out apart, so that the comparator connects each load as a diode.

![input_pair](input_pair.png)

![tail_mirror](tail_mirror.png)

![load_pair](load_pair.png)

The pictures are drawn from `build/gds/` by `python3 doc/primitives_figures.py`, which needs the studies extra.

## Figures of the cells

The cells are signed off by `signoff run signoff/comparator.toml`, which runs DRC (the kit's KLayout deck and Magic's full rules), Magic extraction with Netgen LVS against the schematics, and the three benches on the extracted cells. Each bench is a DC run. The 40 draws of each mismatch row are the same at every corner.

| Bench | Conditions |
|---|---|
| `pair` | `inn` at 1.5 V, 20 uA into `tail`, both drains held at `vdd` − 1.5 V (near where the diode loads put them); `inp` swept from 1.485 to 1.515 V in 50 uV steps; `offset_mv` is `inp` − `inn` where the drain currents are equal, and `gm_us` the slope of their difference there, the transconductance of one device |
| `mirror` | 10 uA into `ibias`, the output feeding the input pair at `inp` = `inn` = 1.5 V with both drains held at `vdd` − 1.5 V, so that it works at each corner's own tail voltage; `ratio` is the pair's current over 10 uA, and `tail_v` the tail voltage |
| `loads` | 10 uA through the `dp` load as a diode, the `dn` load at the same gate and drain voltage; `mismatch_pct` is its current over 10 uA, less 1, in percent |

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `pair_offset`, sigma of 40 draws (mV) | at most 2.44 | 2.173 | 2.169 | 2.185 | 2.169 | 2.185 |
| `mirror_ratio` | 1.9 to 2.1 | 1.9412 | 1.9162 | 1.9549 | 1.9338 | 1.9693 |
| `mirror_spread`, sigma over mean of 40 draws | at most 0.033 | 0.0237 | 0.0287 | 0.0186 | 0.0295 | 0.0192 |
| `load_mismatch`, sigma of 40 draws (%) | at most 1.2 | 0.867 | 0.998 | 0.721 | 1.032 | 0.746 |

The figures are from `make signoff` on commit f45cbd8, which ran `signoff run signoff/comparator.toml` to `SIGNOFF OPEN` with only the comparator's `offset` row open, the three cells clean in DRC, LVS and extraction, and both planted faults caught. The cells' areas in that run are 350.4 um2 (`input_pair`), 349.4 um2 (`tail_mirror`) and 674.8 um2 (`load_pair`), each to the edge of its `hvi`. The 605 bench runs took 209 s of ngspice time. `.ci/run` on a clean clone of commit 770b11f gave the same figures to the last digit, with 166 s of ngspice time for the 605 runs and 315 s for the whole of CI.

The pair is sized for an offset sigma of 2.0 mV (8.2 mV·um·√2/√(36 um2) = 1.93 mV). The 40 draws give 2.17 mV at tt, and the 95 % interval of that estimate (1.78 to 2.79 mV) holds the 1.93 mV (study "Second calculations of the blocks' figures", section Input pair offset). A pair whose sigma is 2.0 mV gives a 40-draw estimate under 2.0·√(58.12/39) = 2.44 mV with a probability of 97.5 %, so the row holds the draws to 2.44 mV. The comparator's own `offset` row holds the whole comparator to 3 mV. The offset hardly moves with the corner, because it comes from the threshold mismatch. The mirror's ratio stays 1.5 to 4.2 % under its drawn 2 because the output works at the tail voltage, 0.42 V at `ss_cold` and 0.51 V at tt, against the reference's gate voltage of about 1.0 V. At tt the loads' current mismatch of 0.867 % of 10 uA, over the pair's 180 uS (the mean of `gm_us` over the 40 tt draws of that run), stands for 0.48 mV at the comparator's input.

Magic's extraction carries no distance from a finger to the ends of its diffusion, so none of these figures holds the stress there. With the drawn distances put back, the input pair shows no systematic offset, the load pair a current mismatch of −0.20 % and the mirror a ratio 0.09 % lower (study "Stress at the ends of the diffusion").

## Layout checker

`python3 -m roltile.check designs/comparator.toml build/gds/CELL.gds` reads the GDS of a cell or block and the design table, and judges the matched groups from the drawn shapes alone. It finds every gate as poly over diffusion, reads its width along the gate and its length across it from the sides that touch source and drain diffusion, takes the device kind from the implant, the n-well and `hvi`, and traces the gate and both sides through licon, li and the metals to the port labels. Every tap polygon is a candidate ring. The gates inside one ring's hole form that ring's group, and the gates of a group whose extents across the row overlap form one row. A row that draws a section of the table with `order` or `units` (the latch's rows and the reset switches) is a row of single devices, which is not a matched group. Coordinates are compared in whole nanometres, so a cell moved by 5 nm, mirrored or rotated reads the same.

| Rule | Passes when |
|---|---|
| `ring` | every tap polygon is one closed loop (exactly one hole), a ptap ring lies on `vss` and an ntap ring on `vdd`, every gate lies in the hole of a closed ring of its own kind (NMOS in ptap, PMOS in ntap), and every side of every closed ring is contacted at the kit's pitch |
| `centroids` | in every row except a row of single devices, each device (the fingers that share a gate net and a pair of source and drain nets) has its centroid exactly on that of every other device of the row |
| `dummies` | both ends of every row are a dummy: a finger whose source and drain are one net, so that it carries no current, and whose gate lies on the ring's supply, which turns it off |
| `sizes` | every finger of a row has the width and length that most of the row holds, the two devices of a pair have the same finger count, one common source, a drain each and gates on two nets of different labels, and the row matches one group of the table in device, w, l and finger counts (the mirror by its diode-connected reference and its ratio, a row of single devices by two fingers a device for each of its entries in `order`, or two for each of `units`); a cell named after a group must draw that group, and a block named after none must draw every group |
| `ends` | every row, end dummies included, lies on one diffusion, and the two devices of a pair of 8 or more fingers a device have the same set of distances to the ends of that diffusion, exactly; a pair of 4 fingers a device, which cannot balance its ends, is named and passes |
| `ports` | every label names one net; in a cell named after a group, every gate, source and drain of its devices carries a label, a pair's gates, drains and source carry five labels (three in a cross-coupled pair, whose gates lie on each other's drains), and no drain of a mirror is labelled as a supply |

A closed ring is read as four sides, each as long as the edge of the hole and as wide as the ring, so the corners belong to no side. A licon counts where it lies on the ring's tap under li of the ring's net, and an mcon where it lies on that li under met1. On every side, the widest stretch without a licon, between two neighbouring cuts or from the end of the side to its first cut, must not exceed the 0.34 um pitch at which `guard_ring.py` draws them (licon.3 and licon.2), and the widest stretch without an mcon must not exceed 0.36 um (ct.1_a and ct.2). A failing side is named with its ring, its cut and the ends of the gap.

The checker prints one line a rule and ends with `CELL layout check: PASS` or `FAIL`. It exits 0 when every rule passes, 1 when one fails, and 2 when it cannot judge: a missing, empty or unreadable GDS, a GDS without gates or labels, or a table that is missing, unreadable or holds none of the groups. A table with `[array]` is sent to the capacitor-array checks instead.

The side rule reads the cuts alone, so a ring whose li or met1 is cut through between two contacts passes, and a ring that is not a rectangle fails because its sides cannot be read. A row only has to match some group of the table, unless the cell is named after a group, and a block may draw a group more than once. A row of single devices is matched by its finger counts alone, so its drains and gates are left to LVS. Only the outermost finger at each end must be a dummy, so a row with one dummy finger an end passes, and an idle finger (source and drain on one net) inside the row counts in no device. Which gate drives which drain is not compared with the port names, so a pair whose drain labels are swapped passes, and only LVS fails it. A mirror's devices are not held to like distances from the ends. Two rows inside one ring at overlapping heights are read as one row.
