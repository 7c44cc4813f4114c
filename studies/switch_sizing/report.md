# MSB switch sizing

The MSB's bottom-plate switch must settle its 128 units with a time constant of 1.8 ns at `ss_hot` with cap high, so each output device of `bp_switch` must reach 350 Ohm on its own, bit line included. The study takes R·W of one 10 um device at `tt` and `ss_hot`, gives the least widths that `roltile.blocks.switch.least_widths` computes from the design table, and runs `benches/switch.sp` on the netlist that `signoff extract` writes, outside `signoff`.

Every figure below comes from these commands, run from the repository root:

    signoff extract signoff/cdac8.toml bp_switch
    python3 studies/switch_sizing/run.py

## Results

| Corner | Device | R·W of a 10 um device (Ohm·um) | Scaled to the drawn width (Ohm) | Extracted `bp_switch` (Ohm) |
|---|---|---|---|---|
| tt | NMOS, 16 um | 2156 | 134.7 | 160.2 |
| tt | PMOS, 40 um | 7509 | 187.7 | 220.6 |
| ss_hot | NMOS, 16 um | 3256 | 203.5 | 236.5 |
| ss_hot | PMOS, 40 um | 9899 | 247.5 | 280.8 |

The least widths for 350 Ohm are 9.32 um (NMOS) and 28.30 um (PMOS). The `ss_hot` values of R·W agree with finding 5 of the design review (326 Ohm and 990 Ohm at 10 um). The extracted figures equal those of rows `switch_r_nmos` and `switch_r_pmos` of `signoff run signoff/cdac8.toml` at both corners, so the two ways of running the bench on the extracted netlist agree.

## Not run

The lower bits' switches, the bit line of the finished array, mismatch and the other three corners are not part of this study. The sign-off rows cover all five corners on the extracted cell.
