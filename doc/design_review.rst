Design review
=============

The table holds the findings of the design review of the plan, made before design work and carried into the plan, the two cases of a second review filed later, the cases found when the signed-off array was driven as a SAR drives it, and those found in the comparator's matched groups. Each row gives the failing case, its severity, the fix or the reason for none, the test or run that covers it, and whether that cover exists in the project yet. The figures in the first review's failing cases and fixes are those of the design review of the plan, not of runs in this project. Figures from this project's runs name their command.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - 1
     - A reset to ``vcm`` with every ``d`` low drives the top plate to 4.49 V at code 255, where the reset gate's PMOS drain diode clamps it, so codes above about 200 are lost.
     - high
     - Two stated reset conditions, code 0 with ``vrst`` at 0 V for the ``cdac8`` benches and code 128 with ``vrst`` at ``vcm`` for the tile, which keep the top plate within 0 to 2.99 V.
     - Every array bench asserts that ``v(top)`` stays below ``vdd`` + 0.3 V. A tile bench converts 0.1 V and 2.9 V.
     - yes for the array: rows ``headroom_linearity`` (all 40 samples at each corner), ``headroom_transfer`` and ``headroom_settling`` of ``signoff run signoff/cdac8.toml`` hold at all five corners, least margin 0.260 V at ``ss_cold`` in the settling run's first trial after sampling 3.0 V; the tile benches are not built
   * - 2
     - A comparator pair sized for 1.5 mV loads the top plate with 58 to 180 fF that depends on its voltage, which costs up to 2.5 % of gain with 20 fF units and gives up to 0.95 LSB of INL, and the one-hot loop then reports a false DNL.
     - high
     - A 4.0 um unit (34.4 fF typical, 29.3 fF at cap low), a pair sized for 2.0 mV, a tile parasitic budget that counts the comparator, and tile linearity taken at the decision point.
     - Tile ``transfer`` and ``linearity`` benches, and a test of the loop code with a voltage-dependent load.
     - the unit (``mim_unit``, 34.4 fF on its schematic at tt from ``signoff sim signoff/cdac8.toml unit --schematic``) and the loop test (``tests/test_transfer.py``, where a parasitic of 100 fF that grows by 50 % a volt puts the one-hot loop 0.78 LSB from the settled codes of a 6-bit array); the comparator's pair is sized for 2.0 mV (36 um² a device) and its input capacitance is 47.6 to 123.6 fF over 0 to 3.0 V at tt, ``ss_cold`` and ``ff_hot`` (row ``input_cap`` and the datasheet of the comparator); the tile benches are not built
   * - 3
     - About 850 ngspice runs at 5 to 15 s each with the models loaded by ``.lib`` exceed an hour on 2 cores.
     - high
     - The models are loaded file by file (0.3 s), every bench is kept short, and CI prints the time of every sign-off run.
     - ``.ci/run`` prints the wall time of each sign-off run and of the whole run, and ``make check`` prints the seconds of every bench run after each sign-off run (``python3 -m roltile.runtimes build/signoff/cdac8/spec``).
     - yes: one sign-off run of ``signoff/cdac8.toml`` on the development machine took 582.2 s of ngspice time for its 226 runs, the 200 linearity runs 1.50 s each on average and the five runs of the ``reset`` bench 48.0 s each
   * - 4
     - A ``via2`` under the MIM's 0.14 um ``met3`` margin breaks Magic's capm.8, which the KLayout deck lacks, so every unit would fail sign-off.
     - high
     - Each plate carries a 0.45 um strip beyond ``capm`` for its ``via2``, and the pitch grows to 6.2 um.
     - ``signoff run signoff/cdac8.toml``, Magic's full deck on ``mim_unit``.
     - yes
   * - 5
     - The MSB switch was sized at ``ss_cold``, but on-resistance rises with temperature, which gives 3.1 ns at ``ss_hot``, 85 % of the settling budget.
     - medium
     - Sized at ``ss_hot`` with cap high, both output devices, bit line included, for 350 Ohm.
     - Rows ``switch_r_nmos`` and ``switch_r_pmos`` at all five corners, a test of ``least_widths`` against R·C, and the ``settling`` row at all five corners.
     - yes: ``signoff run signoff/cdac8.toml`` gives 236.6 and 280.8 Ohm, an MSB step that settles in 5.62 ns and a first SAR trial that settles in 7.64 ns at ``ss_hot``, the slowest corner
   * - 6
     - The kickback budget allowed 15 fC, which is 0.256 LSB, over the 0.25 LSB limit.
     - medium
     - Kickback in LSB is Q/(``vref``·C_u), so the 0.1 LSB target allows 8.8 fC at cap low, and the bench loads the input with the array at cap low.
     - ``kickback`` stretch row at all five corners.
     - yes on the bench's load of 256 grounded MIM units and 95 fF at 5.9 mV: 0.020 to 0.032 LSB over the five corners, one decision without mismatch at each; the array's own top plate, driven through its bit switches, is not run
   * - 7
     - With bit 0's single unit on an even core, its centroid cannot meet the centre, and the checker had been loosened for it.
     - medium
     - An odd 17 × 17 core with bit 0 at the centre and the other bits in point-symmetric pairs, held exactly in integer database units.
     - Placer tests (``tests/test_place.py``, every centroid exactly on the centre for N = 4, 6 and 8) and layout checker tests (``tests/test_check.py``: a centred array passes, one unit moved by one pitch fails, a centroid off by 1 nm fails, and two unequal offsets report the worse in both orders).
     - yes, and ``python3 -m roltile.check designs/cdac8.toml build/gds/cdac8.gds`` in ``make check`` finds every centroid of the built array 0.000 um from the centre
   * - 8
     - A bundle of ten bit lines could not all take a ``via2`` within the plate, and ``vss`` took a line in every column.
     - medium
     - Dummy plates are joined to each other, the strip spans 4.28 um, and the placer keeps every column within ten nets.
     - Layout checker's column count (tests with a column at its count and one net over it), and ``lvs`` of ``cdac8`` in ``signoff run signoff/cdac8.toml``.
     - yes, the built array holds at most 5 bit-line nets a column, the termination unit sits on the ``vss`` mesh, and ``lvs`` passes
   * - 9
     - With the pending list locked, a failing crossing case could not become a new pending row.
     - medium
     - A failing crossing is mended, or named in the release's crossings row and in the closing note.
     - The crossings report of each release.
     - no, no crossing has been run
   * - 10
     - With the MSB one unit short, Netgen merges the parallel units within its 1 % tolerance and LVS passes.
     - medium
     - The layout checker's unit count and centroids gate this fault.
     - The ``msb_short`` fault entry of ``signoff/cdac8.toml``, gated by the layout checker.
     - yes, the faults check of ``signoff run signoff/cdac8.toml`` sees the checker report ``b7 127/128`` under this patch

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - 11
     - At ``ss_cold`` with ``top`` and ``vrst`` at 1.5 V, both devices of the reset gate carry 1.5 V of body bias, the PMOS is nearly off, and no sampling time was stated. The review expected several kOhm and hundreds of ns for a gate within its 15 fF budget. The study "Reset and sampling gate on the DAC top plate" found 0.8 kOhm and 49 ns at 1.5 V for a 10/20 um gate. A finer sweep of the extracted gate in ``signoff run signoff/cdac8.toml`` (rows ``reset_time`` and ``reset_c_off``) then found the slowest level at 1.7 V, 62.7 ns at ``ss_cold``, and an off capacitance of 16.3 to 19.0 fF, over the 15 fF share.
     - medium
     - The gate is drawn at 10/20 um, and the least sampling time is stated as 70 ns for any ``vrst`` from 0.5 to 2.9 V. The 15 fF share is not met, and a bootstrapped gate is left for the tile.
     - Row ``reset_time`` in ``signoff/cdac8.toml``, which samples 19 levels onto the full array at all five corners, and the stretch row ``reset_c_off``.
     - yes, with ``reset_c_off`` printed as missed
   * - 12
     - A saturated preamplifier that must reverse from about 0.75 V of overdrive to 6 mV of the opposite sign between two SAR trials can still hold its old output when the clock rises, and the latch repeats the old decision. The ``decision`` bench starts from no overdrive and would not see it. This was found by reasoning and has not been simulated.
     - high
     - The ``decision`` bench steps its input from 0.75 V of overdrive to 5.9 mV of the opposite sign a stated time before ``clk``, requires the right decision for both signs, and the datasheet publishes that time as the least wait.
     - The ``decision`` bench of the comparator.
     - yes: the right decision for both signs at every corner with 14 ns from the code change to ``clk`` (row ``least_wait``, 13.90 ns)

Review of the signed-off array
------------------------------

The signed-off array was driven as a SAR drives it, sampling through the reset gate at code 128 and then trials that move two bits at once. The figures in the failing cases are those of that review. The figures under "Covered yet" are from ``signoff run signoff/cdac8.toml`` unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - 13
     - The stated least sampling time of 70 ns was measured on 256 ideal units to ground. On the extracted array at code 128 the slowest level took 69.0 ns at ``ss_cold`` with capacitance extracted and 73.7 ns with wire resistance.
     - high
     - The reset gate grows from 2 × 5.0 and 4 × 5.0 um to 2 × 6.5 and 4 × 6.5 um (NMOS and PMOS, L = 0.5 um), and the ``reset`` bench samples onto the whole extracted array at code 128, from 0 V and from 3.0 V, at 19 levels from 0.5 to 2.9 V. The larger gate puts 21.6 to 24.7 fF on ``top`` with the gate off, and the gain error rose by 0.05 to 0.07 points with this change, which also resized the switches.
     - Row ``reset_time`` on ``cdac8`` at all five corners, and the extraction study "Extraction of the 8-bit array" with wire resistance at the slowest level and corner.
     - yes: 53.5 ns at ``ss_cold`` (slowest level 1.7 V) and 52.5 ns at ``ss_hot``; for wire resistance see the extraction study
   * - 14
     - Every bit had the same small pre-driver, so the MSB's output lagged. The first trial after sampling 2.9 V (128 to 64) lifted the top plate 0.21 V before it fell, and settled in 8.14 ns at ``ss_hot`` against 5.61 ns for bit 7 alone.
     - high
     - Every bit's switch is scaled from the MSB's by the capacitance that it drives, its units and half its extracted wiring, with the least-width output devices of bits 0 and 1 lengthened to keep their W/L, and every pre-driver has the MSB's fanout. The ``settling`` bench adds the SAR's first two trials in both directions, and a ``switching`` bench times every bit into its own plates.
     - Row ``settling`` (the worst of six steps) at all five corners, and row ``switch_skew`` at ``ss_hot``.
     - yes: the first trial after sampling 3.0 V settles in 7.64 ns at ``ss_hot`` and lifts the top plate to 3.036 V, and the bits' delays spread by 0.158 ns (rising) and 0.096 ns (falling) at ``ss_hot``; at the cold corners the falling edges spread up to 0.265 ns (``signoff sim signoff/cdac8.toml switching --corner ss_cold``), which the row does not hold
   * - 15
     - With 3.0 V sampled at code 128 at ``ss_cold``, the lagging MSB took the top plate to 3.247 V, 53 mV under ``vdd`` + 0.3 V, while the headroom rows reported 0.295 V.
     - medium
     - The settling bench's high-input sequence is held by the headroom row.
     - Row ``headroom_settling`` at all five corners.
     - yes: least margin 0.260 V at ``ss_cold``, a peak of 3.040 V
   * - 16
     - Releasing the reset gate leaves a pedestal that depends on ``vrst``, −1.35 mV at 0 V to +3.55 mV at 2.9 V at ``ff_hot``, and no bench printed it.
     - medium
     - The ``reset`` bench prints the pedestal at each level from 0 to 3.0 V, its span and its bow in LSB after an endpoint fit.
     - ``reset`` bench figures at all five corners, and the pedestal's hand calculation in the study "Second calculations of the blocks' figures"; the tile's ``linearity`` and ``transfer`` benches.
     - yes for the array: with the larger gate the pedestal runs from −1.72 mV at 0 V to +4.80 mV at 3.0 V at ``ff_hot``, a span of 0.56 LSB, and its bow is at most 0.115 LSB (``ff_cold``); the tile benches are not built
   * - 17
     - Sign-off gives seeds 1 to 40 at every corner, so the datasheet's "200 samples" were 40 draws.
     - low
     - The datasheet quotes 40 draws.
     - The datasheet of the 8-bit array (Performance and Benches) and the report "Second calculations of the blocks' figures" say 40 draws at each corner.
     - yes
   * - 18
     - The gradient gate took a bit's missing wiring to ``top`` as 0 fF. With every bit-to-``top`` capacitor removed from the netlist it printed 0.000 LSB and PASS, and a test held that as correct.
     - medium
     - A bit with no capacitor to ``top`` stops the gate with exit 2 and names the bit.
     - ``test_bit_without_wiring_cannot_run``, ``test_bit_without_either_line_cannot_run`` and ``test_extracted_netlist_without_bit_wiring_cannot_run`` (the review's case on the extracted netlist, all eight bits) in ``tests/test_gradient.py``, each of which must fail.
     - yes
   * - 19
     - The gradient gate paired units with devices only by count and size, so the row-order netlist given with the library's GDS passed (0.219 LSB in place of 0.101).
     - medium
     - The netlist's subcircuit must be the GDS's top cell (without regard to case), and a netlist without a subcircuit fails. Both exit 2. The name is the only link, so a netlist of another placement under the top cell's name still passes.
     - ``test_library_gds_with_row_order_netlist_cannot_run``, ``test_row_order_gds_with_library_netlist_cannot_run``, ``test_netlist_of_another_cell_cannot_run`` and ``test_netlist_without_subcircuit_cannot_run`` in ``tests/test_gradient.py``.
     - yes
   * - 20
     - A bottom plate whose ``via2`` was moved one bit line over, and a dummy cut from the ``vss`` mesh, made the layout checker exit 2 ("cannot run") rather than fail. A unit with 44 of its 45 ``via3`` removed passed.
     - medium
     - A plate on no port net is a layout fault, exit 1, naming the site. A new ``vias`` check counts each unit's distinct cuts: one ``via2`` on every bit unit's plate, and as many ``via3`` as more than half the units of its kind hold, because the array's units are drawn as several cells that differ in the place of their ``via2``. A cut that misses a metal on either side fails. Exit 2 stays for a missing or garbled input.
     - ``test_via2_past_the_end_of_the_next_line``, ``test_via2_moved_onto_the_next_line``, ``test_dummy_cut_from_the_mesh``, ``test_unit_cuts_against_the_array`` (one ``via3`` removed, 44 removed, one and 44 stacked on another, one lifted off the strap, one added, one ``via2`` added), ``test_a_fault_on_most_bit_plates_names_those_plates`` and ``test_a_mirrored_block_fails_rather_than_passes_unread`` in ``tests/test_check.py``, each on a damaged copy of the built ``cdac8``.
     - yes, except that a ``via3`` fault shared by more than half the units passes the ``vias`` check, and no case covers it

Review of the comparator's groups
---------------------------------

The three matched groups were signed off as cells and then probed as a designer reads them, with the drawn distances of each finger to the ends of its diffusion put back into the netlist, and with damaged copies of the cells, the extracted netlists and the sign-off run. The figures below are from the commands named, run in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - G1
     - The end dummies sat on their own diffusion, so both outer fingers of each row belonged to one device and sat 0.29 um from the end of the diffusion. The kit's models shift a finger's threshold there, Magic does not extract the distance, and the input pair carried a systematic offset of 2.66 mV that no row could see. The load pair's current was 1.65 % apart and the mirror's ratio 1.1 % low.
     - high
     - A dummy unit of two fingers at each end of the row's own diffusion, and the pair's blocks of A B B A and B A A B in turn, so that the two ends belong to different devices. The input pair then shows 0.00 mV, the load pair −0.20 % and the mirror a ratio 0.08 % low.
     - The study "Stress at the ends of the diffusion" (``python3 studies/diffusion_edge/run.py``), run on the trees before and after the fix, and the layout checker's ``ends`` rule (row G6).
     - yes, at tt without mismatch; the study is not part of CI, and the load pair, with two units a device, keeps device A at both ends
   * - G2
     - The layout checker passed a pair with its two drains shorted, and one with both gates labelled ``inp``.
     - medium
     - A pair must have one common source, a drain each and gates of two names.
     - ``test_pair_wiring_named`` and ``test_fault_fails`` in ``tests/test_check_groups.py``.
     - yes, except that a pair with its drain labels swapped still passes the checker, and only LVS fails it
   * - G3
     - The ``mirror`` bench held the output at 0.5 V at every corner, where the tail node sits at 0.42 V at ``ss_cold``, so it read 1.935 where the mirror gives 1.916 in the comparator.
     - medium
     - The bench feeds the input pair from the mirror, so that the output works at each corner's own tail voltage, and prints that voltage.
     - Row ``mirror_ratio`` of ``signoff run signoff/comparator.toml``, and the tail voltage's second calculation in the study "Second calculations of the blocks' figures" at tt, ``ss_cold`` and ``ff_hot`` within 2 mV, where a fixed 0.5 V is 84 mV off at ``ss_cold``.
     - yes: 1.9162 at ``ss_cold``, against its least 1.9
   * - G4
     - The second calculations of the groups skipped a transistor line that they could not read, and counted a line with ``m`` or ``nf`` as one finger.
     - medium
     - Such a line stops the script with exit 2.
     - ``test_transistor_line_never_skipped`` in ``tests/test_groups_study.py``.
     - yes
   * - G5
     - The guard ring at a width such as 0.415 um, and a mirror of several outputs at a width under 1 um, failed with a message on grid or spacing that named no parameter.
     - low
     - The ring's contacts are placed on the grid at any width, and the mirror's gate track rises above its highest drain track.
     - ``test_ring_of_odd_width_draws_on_grid`` and ``test_narrow_mirror_of_three_outputs_draws`` in ``tests/test_primitives.py``.
     - yes; a size that the router still cannot wire names the row and two nets, not the parameter
   * - G6
     - The layout checker passed the layouts of row G1 (dummies on their own diffusion, pair blocks all A B B A), and cells with a port label removed, a label on two nets, or a mirror's output labelled ``vss``.
     - medium
     - A rule ``ends``: every row on one diffusion with its dummies, and a pair of 8 or more fingers a device with its devices at the same distances from the ends. A rule ``ports``: every label on one net, and in a cell named after a group every terminal labelled, a pair on five labels, and no mirror drain on a supply.
     - ``test_ends_fault_named``, ``test_one_block_pair_named_but_passes``, ``test_ports_fault_named``, ``test_mirror_output_on_the_supply_fails`` and ``test_fault_fails`` in ``tests/test_check_groups.py``; ``python3 -m roltile.check`` on the GDS of commit 4135bcd fails the ``ends`` rule for all three cells.
     - yes, except that a 4-finger pair is passed with its imbalance named, and a mirror's devices are not held to like distances from the ends

Review of the comparator's cells and the tile's plan
----------------------------------------------------

The preamplifier built from the three signed-off cells was probed before the block was drawn, and the plan's rows 21 to 28 carry what that review found. The figures under "Covered yet" are from ``signoff run signoff/comparator.toml`` on the extracted block unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Covered yet
   * - 21
     - The preamplifier has a DC gain of 4.8 to 5.7 over the corners, and the pair and the loads take 2.25 mV of the 3 mV at the input, so the latch may have only about 9 mV of sigma at its own input.
     - high
     - The latch's first stage is a PMOS pair of 32 um² a device, 3.0 mV at its input from the kit's 12 mV·um. On the extraction the preamplifier had not settled when ``clk`` rose 6 ns after ``prst`` fell, and the second stage's cross-coupled pairs took more of the offset than the first stage, so ``prst`` now falls 10 ns before ``clk`` and the first stage's tail is one unit, for more gain ahead of the second stage.
     - Locked row ``offset`` at all five corners with 40 draws, row ``preamp_gain`` (at least 4) at all five corners, and the offset's second calculation in the study "Second calculations of the blocks' figures".
     - yes: sigma of 2.62 to 2.99 mV over the five corners against 3 mV, 2.99 mV at ``ss_hot``, and a gain of 4.80 (``ff_hot``) to 5.71 (``ss_cold``); the second calculation (2.06 mV at tt against 2.82 mV) leaves out the second stage and is listed as a miss
   * - 22
     - After 0.75 V of overdrive the preamplifier's outputs take 16 to 22 ns to change sign, so the least wait would be about 40 ns.
     - high
     - A switch of two equal devices in series across ``dp`` and ``dn`` (``reset_nmos``, ``reset_pmos``) is closed while ``prst`` is high, from the code change until 10 ns before ``clk`` rises.
     - Row ``least_wait`` (at most 15 ns) on the ``decision`` bench's stated wait at every corner, with the right decision for both signs.
     - yes: 13.90 ns at every corner, with the right decision in both cases
   * - 23
     - The preamplifier's outputs sit at 1.38 V at ``ss_cold`` and 2.19 V at ``ff_hot``, where an NMOS first stage would have about 0.3 V of overdrive at ``ss_cold``.
     - medium
     - The first stage is a PMOS pair, whose overdrive is largest at ``ss_cold`` and least at ``ff_hot``.
     - Stretch row ``decision_time`` at every corner.
     - yes: 3.89 ns at ``ss_cold`` to 5.54 ns at ``ff_hot``, within the 8 ns target at every corner
   * - 24
     - The comparator's input charge and the reset gate's pedestal follow the sampled input, which the decision-point linearity bench never sees.
     - high
     - ``inp`` is held at ``vcm`` while sampling and joined to the top plate after the gate opens, and the tile's INL adds a sampled term.
     - The tile's ``inl`` row with its sampled term.
     - no, the tile is not built; the comparator's input capacitance is reported at five levels for it (row ``input_cap`` and the datasheet)
   * - 25
     - Through the reset gate each code at the decision point settles with about 9 ns of time constant at ``ss_cold``.
     - high
     - At least 100 ns a code, no step over 128 LSB, and a read that asserts the top plate within 0.01 LSB of ``vcm``.
     - The tile's ``linearity`` bench and its headroom rows.
     - no, the tile is not built
   * - 26
     - The plan's simulation budget is already spent by ``cdac8`` and the comparator's groups.
     - medium
     - The budget is stated in measured seconds a bench, and the tile's offset is found by a search of about ten decisions.
     - The seconds of every bench, printed by CI.
     - yes for the comparator: ``make check`` prints the seconds of every bench run; the 200 offset runs took 9,680 s of ngspice time, 48.4 s each on average
   * - 27
     - A signal on the array's ``vss`` reaches the top plate at half its size, and no bench with one node a rail can see the latch's ground bounce.
     - medium
     - The switch row's and the comparator's grounds run apart and meet at the ``vss`` pin, and the tile's decision is run once with wire resistance.
     - The tile's ground-bounce run.
     - no, the tile is not built
   * - 28
     - A guard ring with the contacts of one whole side removed passed the layout checker, DRC and LVS on all three cells.
     - medium
     - The checker holds the contacts along every side of every ring at the kit's contact pitch.
     - ``test_side_without_contacts_named`` and ``test_one_missing_contact_named`` in ``tests/test_check_groups.py``, and ``python3 -m roltile.check designs/comparator.toml build/gds/comparator.gds`` in ``make check``.
     - yes: each of the three cells fails with one side bare and with one contact missing, and the block's 10 rings pass with 40 of 40 sides contacted
   * - C1
     - The ``decision`` bench fed both comparators from one 10 uA source, so its decision times were a half-biased block's.
     - medium
     - A source for each comparator.
     - ``tests/test_decks.py`` and the decision time's second calculation.
     - yes
