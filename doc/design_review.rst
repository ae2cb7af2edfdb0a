Design review
=============

This table keeps the result of the design reviews of ultraflat-supply: DR1 to DR11 from the first
review of the architecture, C1 to C4 from the second review, R1 to R7 from the review of the
changes after the first cell, S1 to S9 from the review of the change after the balance bench, and
T1 to T5 from the review of the change after the improved OR. F1 to F12 are findings of the
project's own runs, and F13 is a finding on its documents. Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.

The severities are the project's reading of each finding. *Blocks milestone 1* means no
configuration could pass. *Wrong figure* means a cell is passed or failed on a figure that does
not say what it claims. *Stale view* means a committed view can disagree with its sources.
*Budget* means CI cannot end within 60 minutes on a 2-core machine. *Illegal layout* means the
generator can draw, from a stick that it accepts, geometry that the kit's DRC refuses.

The states are *answered* (the covering test or run exists and does what the row asks),
*partly answered* (the part still missing is named), *open* (the covering part is a later step of
the order of work) and *not built yet* (the part concerned does not exist, and a row stands in
signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 24 9 26 24 12

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1
     - The improved adder needed uf_dp2li_xor3_1 and uf_dp2li_maj3_1, no block held
       uf_dp2lp_or2_1, and ``--release`` refuses while release-2 rows are open.
     - blocks milestone 1
     - Milestone 1 is judged by signoff/uf_r1.toml and its locked limits. block/add2_dp2l uses
       release-1 cells only. Release-2 and -3 items stand in signoff/pending under r2: and r3:.
     - signoff run of uf_r1 with routed passing; the r2: and r3: rows
     - partly answered: configuration and rows stand; the routed block is step 9
   * - DR2
     - 10 minutes serial plus 30 pooled on 8 cores is 130 minutes on 2 cores.
     - budget
     - .ci/run prints wall and children's CPU minutes per stage and a budget line of serial wall
       plus CPU/2, at most 60 minutes (R1). Each issue that adds CI work rehearses under
       ``taskset -c 0,1``.
     - .ci/run's budget line, which fails CI when over; closing notes
     - answered for today's CI
   * - DR3
     - About 400 transistors for 129 cycles cost 30 to 60 minutes a corner and gigabytes at a
       1 ps step.
     - budget
     - Block NED runs outside CI as ``make block-ned``, saving supplies and pins only.
       doc/blocks/<block>.md names the command, commit and netlist SHA-256.
     - doc/blocks/add2_dp2l.md
     - open: step 9
   * - DR4
     - 11 cells characterised in CI are 132 minutes on 2 cores, and a layout change would leave
       Liberty stale.
     - budget, stale view
     - Replaced by R2 and R4: characterisation runs in CI on every landing at a 10 ps step, with the
       slowest and fastest side states found at the table centre before one sweep. No cache.
     - CI's characterisation stage
     - open: step 7
   * - DR5
     - Steps 1, 2, 6 and 9 were several issues each.
     - budget
     - The order of work was cut into issues of about three hours.
     - the order of work
     - answered
   * - DR6
     - uf_dp2li_xor2_1 with Q_N 3 ps slower prints -3 ps, which signoff fails as met only by being
       negative. i(VDD) of a supplying source is negative.
     - wrong figure
     - Bounded skews are magnitudes per edge (skew_eval_ps, skew_pre_ps). E = -VDD times the
       integral of i(VDD), held positive.
     - tests/test_metrics.py: skew cases with each rail slower, E's sign cases
     - answered in uf/metrics.py; the bench prints the figures from step 3
   * - DR7
     - Shared-diffusion inner nodes carry 0 fF of wiring (0/0), and unequal drain junctions on Q and
       Q_N read 1.00.
     - wrong figure
     - C is the net's total extracted capacitance: wiring, junction and gate, with the kit's model
       values. A missing net or a C that is not positive fails.
     - tests/test_checks.py: test_closed_form, test_missing_net_fails, test_zero_capacitance_fails;
       the lengthen_qn_metal1 fault, caught by uf_dp2li_or2_1.cap_ratio
     - answered
   * - DR8
     - Binary order never runs 11 to 00 or 10 to 01, and the noise floor counted history.
     - wrong figure
     - A de Bruijn history part runs every ordered change once. The floor comes from repeats 2 to 4
       of a value, and a history figure is printed beside it.
     - tests/test_sequence.py (every ordered change once); noise_floor_pct and history_pct cases in
       tests/test_metrics.py; tests/test_bench.py (deck order); bal_uf_dp2lp_or2_1 in signoff
     - answered
   * - DR9
     - The register evaluates before any CLK fall has loaded S: a one-rail violation at every
       corner.
     - wrong figure
     - Every bench opens with a precharge half-cycle (a CLK fall after D is set), left out of every
       figure.
     - tests/test_bench.py (inputs at 0 through the opening half-cycle); the register's bench
     - partly answered: the bench opens with the half-cycle; the register's CLK fall is step 6
   * - DR10
     - uf_sabl_maj3_1 with A=B=1 and C at 00 gives Q=1 in ngspice and 0 in a blanket Verilog rule.
       A legal key of (A ^ A_N) & (B ^ B_N) never simulates a pair at 00.
     - wrong figure
     - Each cell file states one function per rail as its transistors behave. The legal key forbids
       only a pair with both rails high.
     - test that Liberty and Verilog agree over every legal state; signoff's logic check
     - partly answered: uf_dp2lp_or2_1 states its functions and legal key (doc/topology.md); step 7
       simulates them
   * - DR11
     - Rails swapped on an or2-as-and2's inputs give carry = NAND, yet block NED prints. The
       capture flops may take 0 at fast_1p32V_m40C.
     - blocks milestone 1
     - The block bench checks every captured sum and carry and the rail invariants
       (block_function_errors = 0). CI simulates the routed netlist at gate level and times it at
       three corners with the register's CLK-fall arcs.
     - the block bench; CI's gate-level and STA steps
     - open: steps 7 and 9
   * - C1
     - uf_dp2li_xor2_1 loading A's driver with 6 fF and A_N's with 5 fF draws 1.44 fJ more when
       A=1: 3.6 % of a 40 fJ cell, against a 1 % NED row.
     - wrong figure
     - E_in per cycle from the drivers' supplies. The bounded NED and NSD are the larger of the
       figure on E and on E + E_in, each over the cell's own E.
     - metrics case (flat 40 fJ, drivers 1.44 fJ apart, ned_pct 3.6); tests/test_bench.py (a supply
       for each driver); bal_uf_dp2lp_or2_1 prints ned_own_pct and ned_in_pct
     - answered
   * - C2
     - In s = p^c, c arrives one XOR before p. The case's delays of 60 and 75 ps are a 22 % spread
       that a bench with every pair at once never shows.
     - wrong figure
     - The hold part gives each value one cycle with each pair leading the others by 60 ps, in
       evaluation and in precharge. The figures name the cycle that gave the worst.
     - tests/test_sequence.py (hold part); tests/test_bench.py (the lagging pair's edges 60 ps
       later); bal_uf_dp2lp_or2_1, whose worst E is a B-leading cycle
     - answered
   * - C3
     - With only the slowest arcs, OpenSTA sees +20 ps of hold slack where the fast side state
       gives -10 ps (the case's figures).
     - wrong figure
     - Each arc is written twice with 'when' conditions, at its slowest and at its fastest legal
       side state.
     - the characteriser's OpenSTA test; the block's STA
     - not built yet (rv2:hold_fastest_arc)
   * - C4
     - Q falls 40 ps after 01 and 100 ps after 10, Q_N 40 ps after 00 and 100 ps after 11:
       skew_pre is 0 while the fall delay moves by 86 % of its mean.
     - wrong figure
     - precharge_spread_pct, from the first input rail (or CLK) to fall, at most 10 % for the
       improved cells and a stretch row for the others. The rows are in the locked specification.
     - metrics cases just inside and past 10 %; bal_uf_dp2lp_or2_1 (stretch row)
     - partly answered: uf_dp2li_or2_1's binding row is met at three corners; uf_dp2li_xor2_1's
       comes with it (step 5)
   * - R1
     - A 90-minute CI on 2 cores passed a 100-minute budget line and breaks the 60-minute
       requirement.
     - budget
     - The budget line holds 60 minutes (45 planned), and the milestone-1 cost table was
       recomputed.
     - .ci/run's budget line "of 60", which fails CI when over; closing notes' 2-core rehearsals
     - answered
   * - R2
     - A stick changed and landed leaves a Liberty from the old netlist, which a hash test only
       flags.
     - stale view
     - Characterisation runs in CI on every landing, on signoff extract's netlists. No cache stands
       in for a run.
     - CI's characterisation stage
     - open: step 7
   * - R3
     - ngspice-45 starts two OpenMP threads, and the kit's .spiceinit keeps them. Two runs side by
       side on two cores took 101 to 104 s against 4.2 to 5.6 s with one thread.
     - budget
     - Each run folder's .spiceinit is the kit's plus ``set num_threads=1``.
     - tests/test_bench.py: a bench run's CPU time is within 1.2 times its wall time
     - answered
   * - R4
     - About 400 points a corner at 0.40 s, the register's searches and a serial fault tail come to
       about 95 CPU-minutes, 53 to 55 minutes on 2 cores.
     - budget
     - Characterisation at a 10 ps step, one bench session a corner, and the fault tail counted in
       the cost table.
     - each issue's 2-core rehearsal
     - open: steps 3 and 7
   * - R5
     - With lib/ and verilog/ written in place, [[rebuilt]] compares a file with itself.
     - stale view
     - Every view is built under build/. [[rebuilt]] compares the committed folders with it, and
       ``make views`` copies.
     - signoff's rebuilt check
     - partly answered: spice/ and lef/ are compared; lib/ and verilog/ come at step 7
   * - R6
     - 3-input cells at 260 cycles, four arrival runs and three corners: release 2 near 145
       CPU-minutes, 72 minutes on 2 cores.
     - budget
     - One session a corner with a hold part and a history part: 41 cycles for 2 inputs, 121 for 3.
       One 3-input cell is measured before release 2, and remedies are taken in a stated order.
     - tests/test_sequence.py (41 and 121 cycles); the release-2 measurement
     - partly answered: the sequence is built; the measurement comes before release 2
   * - R7
     - vmax_inner_v reads X, X_N, Y1 and Y2, which the bench did not save, so every bal\_ row of the
       cell fails.
     - wrong figure
     - The bench saves the cell's inner nets by their extracted names beside the supplies and pins.
     - vmax_inner_v and vmin_inner_v cases in tests/test_metrics.py; tests/test_bench.py (the save
       line holds every inner net of the extracted netlist)
     - answered
   * - F1
     - The plan's 5 ps step limit was measured on E alone. On the balance bench of uf_dp2lp_or2_1
       at typ_1p20V_25C, NCD moves 0.134 points from 5 ps to 2.5 ps, and only 1.25 ps moves it by
       less than 0.02 points against half of it.
     - budget, wrong figure
     - The step limit was 1.25 ps until S4's settings replaced it. The halving table stays in
       doc/bench.md as the record of how the old limit was set.
     - doc/bench.md, "Step limit before the settings study"
     - answered; superseded by S4
   * - S1
     - 10.3 minutes of wall time on two cores printed a budget line of 19.0 (W + C/2 counted the
       pooled CPU twice).
     - budget
     - The line projects each stage to two cores from its wall W, its CPU C and the N CPUs it may
       use: C - (C - W) N / (2 (N - 1)), never less than W, which is W itself on one or two CPUs.
       .ci/budget.awk computes it, and CI fails over 60 minutes.
     - tests/test_ci_budget.py (two and one CPUs give the wall time, a hand calculation on eight,
       60 minutes within and 60.01 over, garbled and empty stage lists fail); the closing note's
       ``taskset -c 0,1`` rehearsal
     - answered
   * - S2
     - The sum of wiring, AD/AS/PD/PS junction and gate capacitance gave 0.46 fF on m1 where
       ngspice gave 0.96 fF, so 0.03 fF of extra wiring read 1.065 against a true 1.031.
     - wrong figure
     - cap_ratio takes C of each net from ngspice small-signal analysis on signoff extract's
       netlist, every other net held at its precharge level, both nets of a pair at 0 V and at
       VDD. The static sum (zero-bias junction from the kit's PSP parameters, gate-edge term, gate
       and wiring) is the second computation.
     - tests/test_checks.py: test_closed_form, test_missing_net_fails, test_zero_capacitance_fails,
       test_static_sum_of_an_off_drain, test_static_sum_of_the_published_or (Q and Y1 within 10 %
       at both levels); layout_uf_dp2lp_or2_1 and layout_uf_dp2li_or2_1 in signoff; doc/checks.md
     - answered. The static sum stands as the second computation on Q and the inner net Y1. On Y2
       it lies 10.01 % off at VDD, on X, which carries the inverter's gates, 10.75 to 12.50 %, and
       on m1 14.08 to 17.06 % (doc/checks.md).
   * - S3
     - The 0.625 ps comparison ran in ``make test``: about 9 CPU-minutes, against about 8 minutes
       saved on two cores.
     - budget
     - The full comparison is ``make step-study``, outside CI, recorded in doc/bench.md. CI compares
       the first hold value's six cycles at the bench's settings with the reference.
     - tests/test_bench.py::test_settings_against_the_reference; tests/test_step_study.py
     - answered
   * - S4
     - Tolerances of 0.02 points were set on a cell whose NED is a hundred times the improved
       cell's. Two cycles off by 0.01 fJ in opposite senses move NED by 0.075 points.
     - wrong figure
     - The bench takes the cheapest settings that keep NED and NSD within 0.002 points, NCD within
       0.005 points and every cycle's E within 0.001 fJ of the 0.625 ps reference (F2), on the
       published OR at typical and fast, the kit XOR and the improved OR at typical and its worst
       corner.
     - ``make step-study`` (doc/bench.md, "Step study"); tests/test_step_study.py (each tolerance
       just inside and just past, an unsettled reference)
     - answered: reltol 2e-6, chgtol 1e-18 and a 50 ps limit meet the tolerances on both ORs and
       the kit XOR; at these settings a dual-rail corner costs about what the 1.25 ps bench did,
       not half (m1:bench_half_cost)
   * - S5
     - A reconstruction of the improved OR is balanced to 0.0015 % within each arrival order but
       draws 24.42, 24.94 and 25.74 fJ for A leading, together and B leading, so the union NED of
       5.13 % would fail a cell that is balanced for every fixed order.
     - wrong figure
     - Every bounded figure is computed within each arrival condition (together; each pair
       leading) and is the worst over conditions. The union figures and arrival_pct are printed
       beside. A condition that cannot give a spread is refused, never read as 0.
     - tests/test_metrics.py: test_balance_case with bal_arrival_example (the plan's example on
       the bench's 41 cycles), bal_worst_a_leading, bal_worst_b_leading, the *_over and *_inside
       cases of each bounded figure in one condition, and the refusals bal_condition_one_cycle,
       bal_condition_missing, bal_condition_draws_nothing; test_conditions_of_the_balance_order
     - answered
   * - F2
     - The first step study held the candidates to a 0.625 ps run at ngspice's default tolerances.
       Halving that run's step moved the kit XOR's NED by 0.0099 points and the published OR's NCD
       at fast_1p32V_m40C by 0.0074, more than the tolerances it judges.
     - wrong figure
     - The reference keeps 0.625 ps at reltol 1e-6 and chgtol 1e-18, and the study runs it again at
       half the step. A reference that moves past a tolerance leaves the comparison undecided, and
       the study fails.
     - ``make step-study``; tests/test_step_study.py (an unsettled reference)
     - answered
   * - F3
     - The first drawing of uf_dp2li_or2_1 (42 sites) balanced to 0.0018 % on its schematic but
       gave NED 4.36 to 4.86 %, NSD 2.1 % and NCD 9.4 to 9.8 % extracted. Y1 coupled 0.17 fF to
       Y2 (and Y1_N to Y2_N), paid only at b = 0 in both halves, and A on the top lane coupled
       1.74 fF to VDD against 0.48 fF for A_N on the bottom lane.
     - wrong figure
     - Redrawn on 60 sites: B and B_N on Metal2 buses that change slots in the middle, so Metal1
       carries only inner nets; A and A_N change lanes in the middle. The stick format gained
       buses, bars, jogs and poly bridges for it.
     - bal_uf_dp2li_or2_1 and layout_uf_dp2li_or2_1 in signoff; doc/bench.md, "Results of
       uf_dp2li_or2_1"
     - answered: every row of the specification is met at three corners (NED 0.49 to 0.64 %); the
       stretch row of 0.40 % is not (m1:ned_study_dp2li_or2_1)
   * - F4
     - The locked fault drop_balancing_pmos_one_rail expects the one-rail row to fail when one
       balancing PMOS is left out of uf_dp2li_or2_1's layout. Each node keeps one whole precharge
       stack without it, so the cell stays one-rail at every corner.
     - blocks milestone 1
     - None in the design, which is not made weaker so that a fault is caught. The same patch
       fails lvs (drop_balancing_pmos_lvs), and its balance figures move (doc/topology.md,
       "Dropping one balancing PMOS").
     - signoff's faults check
     - open: uf_r1:faults:drop_balancing_pmos_one_rail stands in signoff/pending
   * - F5
     - The kit's DRC, run by signoff over the stick cases, failed M1.d (0.09 um2) on twelve of
       sixteen, among them the three series gates of tests/cases/layout_series_three.stick: a
       one-column gate track or a lone contact pad is 0.26 by 0.16 um of Metal1. The generator
       left Metal1 area to the stick.
     - illegal layout
     - The generator lengthens each Metal1 piece under M1.d along its slot, M1.b clear of every
       other piece, and refuses the stick where there is no room (doc/stick.md, "Connections").
       The cells of the library draw unchanged. The three-gate case is refused; its drawable
       form puts B's poly contact on another slot (layout_series_three_slots.stick).
     - tests/test_case_drc.py (signoff's drc over fifteen cases, all pass);
       tests/test_layout.py: test_small_piece_grows_only_under_m1_d (at M1.d and one grid step
       under), test_small_piece_joins_no_piece_of_its_own_net,
       test_small_piece_that_is_no_box_is_refused,
       test_three_series_gates_on_one_slot_are_refused_for_metal1_area
     - answered
   * - S6
     - A current whose cycle holds no sample, a flat hand-built cycle or a quiet stretch that the
       solver crossed in one step, was refused (``cycle 3 at 6.9 ns holds 0 samples``), although a
       piecewise-linear current defines it.
     - wrong figure
     - Each cycle is integrated over its window with both edges interpolated, and C is the largest
       of its inner samples and its two edge values. A file of fewer than two samples, time running
       backwards and a window more than 1e-3 of a cycle outside the samples are still refused.
     - tests/test_metrics.py: supply_quiet_flat, supply_quiet_straddle, supply_quiet_edges_only and
       supply_quiet_gap (formerly the refusal bad_gap); the refusals bad_one_sample, bad_backwards,
       bad_mid_cycle and sr_ends_early; test_window_within_the_samples,
       test_window_outside_the_samples_is_refused
     - answered
   * - S7
     - uf/bench.py stopped ngspice after 1800 s, and the tests stopped ngspice and make after 60 or
       120 s, so a correct run on a loaded 2-core machine could fail.
     - budget
     - The limits are removed. A transient run is bounded by its stop time and step limit, and CI's
       own limit bounds the whole.
     - tests/test_no_time_limits.py (fails on ``timeout=``, a timeout command, ``*_LIMIT_S`` or
       ``signal.alarm`` in uf/, tests/ and the Makefile)
     - answered
   * - S8
     - noise_floor_pct and history_pct of the published OR printed 0.0000, so a floor of 1e-6 %
       could not be told from a figure that was not measured.
     - wrong figure
     - The bench prints every figure with at least four decimals and four significant digits
       (1e-6 % as 0.000001000), and uf/study.py gives its table four significant digits.
     - tests/test_metrics.py: test_printed_digits, and test_command_line on supply_tiny_ned (NED
       1e-6 %); tests/test_study.py. ``signoff sim signoff/uf_r1.toml bal_uf_dp2li_or2_1 --corner
       typ_1p20V_25C`` at 92697b7 reads every row's figure, and prints noise_floor_pct 0.0002374,
       which four decimals gave as 0.0002.
     - answered: doc/study.md's table was written with four significant digits by ``python -m
       uf.study --write`` from the signoff run at 9f95357
   * - S9
     - A random draw of 30 one-line mutations over uf/metrics.py, uf/sequence.py and the deck
       writer of uf/bench.py was killed 27 times. The single-rail check's 0.9 VDD comparison
       turned from ``<=`` to ``<`` and the inner-net reader cut to three terminals survived,
       because no case put an output exactly on a limit or an inner net only on a fourth terminal.
       The crossing search's branch for two equal samples could never run.
     - wrong figure
     - Cases with the output exactly on 0.9 VDD and 0.1 VDD, and 1e-4 VDD past and inside each. An
       output on a limit is a logic error, as a rail on a limit is in the dual-rail invariants. A
       netlist whose inner nets sit only on a bulk and on pin 4 of an instance. The dead branch is
       removed.
     - tests/test_metrics.py: sr_logic_high_at, sr_logic_high_past, sr_logic_high_inside,
       sr_logic_low_at, sr_logic_low_past and sr_logic_low_inside;
       tests/test_bench.py::test_inner_net_on_a_fourth_terminal_only. Both mutations, applied
       again, fail these tests.
     - answered
   * - F6
     - ``.venv/bin/python -m uf.screen uf_dp2li_or2_1``, as doc/topology.md gives it, stopped with
       ``TypeError: run() got an unexpected keyword argument 'step'``. uf.bench.run takes its step
       limit and tolerances as one Settings, and no test ran the screen's command.
     - stale view
     - The screen runs the bench with ``Settings(step_s=0.625e-12)``, so ngspice keeps its own
       default tolerances as doc/topology.md states, and ``--step`` sets the step limit of that
       Settings. ``--count N`` runs the first N cycles only. Without it the printed report is
       unchanged.
     - tests/test_screen.py: test_command_on_the_first_cycles (ngspice on the first two cycles of
       uf_dp2li_or2_1: exit 0, the figures printed, E of cycle 2 from the waves within 0.0005 fJ
       of ngspice's integral, the deck's ``.options`` at ngspice's defaults and a 0.625 ps limit),
       test_step_limit_with_ngspice_tolerances (the default and ``--step 1.25e-12``),
       test_cycle_count_out_of_range_fails
     - answered: the full screen of uf_dp2li_or2_1, run again, gives doc/topology.md's row
       (NED 0.0018 %, NSD 0.0008 %, NCD 0.0056 %, E 24.420 to 25.740 fJ, union NED 5.1271 %). The
       other three screens of that table were not run again.
   * - F7
     - A random draw of one-line mutations left four paths that no test reached (F7 to F10). In
       extracted_sizes of uf/checks.py, either clause of the finger check could be removed, because
       no case gave ``ng=1.5`` or ``ng=0``. A size class could then be counted from a fractional or
       zero finger count.
     - wrong figure
     - None in the code, which refuses both. Cases with ``ng=1.5``, ``ng=0`` and ``ng=-1`` must be
       refused as not a whole number of fingers, and ``ng=2`` is read as two fingers.
     - tests/test_checks.py: test_fingers_not_whole_fail, test_whole_fingers_pass. Each clause,
       removed again, fails a case.
     - answered
   * - F8
     - read_subckt of uf/checks.py refuses a netlist that holds the named subckt not at all or
       twice, and no test gave either. With the check cut to ``len(start) > 1`` a missing subckt
       stopped with an IndexError, and with ``not start`` the first of two was read silently.
     - wrong figure
     - None in the code. Cases with another subckt only and with the name twice (``c`` and ``C``,
       because names compare without case) must be refused, and a subckt that follows another is
       read alone.
     - tests/test_checks.py: test_subckt_missing_or_twice_fails, test_subckt_among_others_is_read.
       Both mutations, applied again, fail these tests.
     - answered
   * - F9
     - main of uf/step_study.py exits 1 when the reference run at half its step limit moves a
       figure past its tolerance (F2), but no test ran main, because the tests call table on fake
       results. Without that ``return 1`` the study passed on an unsettled reference.
     - wrong figure
     - None in the code. The test stubs run_all with fake results in which the halved reference
       moves NED, NSD or NCD by 1.05 and by 0.95 of its tolerance, every other run agreeing with
       the reference.
     - tests/test_step_study.py::test_command_on_a_reference_moved_by_halving (exit 1 past and
       exit 0 inside, for each figure). The removed ``return 1`` and the inverted test of the
       halved run's misses, applied again, fail it.
     - answered
   * - F10
     - main of uf/screen.py could return 0 before it printed a figure, because no test ran it
       (F6 had stopped it before ngspice).
     - wrong figure
     - None beyond F6. The test stubs the screen with a fake result and holds main to exit 0 and
       to its printed lines: the figures, E of cycle 2 both ways and ngspice's time.
     - tests/test_screen.py::test_command_prints_the_figures. An early ``return 0`` and a dropped
       figure print, applied again, fail it.
     - answered
   * - T1
     - signoff's arcs check cannot re-simulate the register's setup, hold or CLK-high pulse width,
       because both rails of uf_dr_dff_1 are 0 after CLK falls whichever of D and CLK came first.
       A setup off by a factor of 2 would reach the block's timing unchallenged.
     - wrong figure
     - The project's own constraint test: D at the stated setup (hold), then CLK falling and
       rising, must show the new (old) value on the rail, and 30 % short of it the other value;
       likewise for the high pulse.
     - the register's issue (step 6) and characterisation part 2 (step 7)
     - open
   * - T2
     - The XOR's halves are exchanged by the B pair alone, so A, A_N, VDD and VSS are their own
       images. A mirror map that refused a net named twice would refuse every real cell, and
       mirroring cannot balance A against A_N: 0.17 fF more on A than on A_N is 0.24 fJ between
       a = 1 and a = 0, 1 % of a 25 fJ cycle.
     - wrong figure
     - Each dual-rail cell file declares MIRROR, an involution in which a net may map to itself.
       The layout bench prints coupling_mirror_ff, the largest difference between a coupling of
       the extracted netlist and that of the mirrored pair, and input_pair_diff_ff, the largest
       difference in ngspice's C between the two rails of an input pair. A net missing from the
       map or from the netlist, a net with two images and an image that does not map back fail.
     - tests/test_coupling.py (closed-form case, the larger difference on either side of the map,
       parallel capacitors, the failing maps, and a second computation of one rail's C by a
       transient deck); layout_<cell> at three corners for the three dual-rail cells
     - answered: uf_dp2li_xor2_1 reads 0.0419 fF and 0.0969 fF at every corner (F11 explains the
       second)
   * - T3
     - The characteriser would know only positive arcs from a cell file, so it could not
       characterise the kit cells it is checked against, and positive arcs alone cannot catch a
       swapped sense.
     - wrong figure
     - Arcs from the function in either sense. The kit's sg13g2_inv_1 and sg13g2_xor2_1, described
       by their Liberty functions, are characterised and judged by a kind-models configuration's
       reference check.
     - characterisation part 1 (step 7)
     - open
   * - T4
     - The cost table converted wall minutes into CPU minutes wrongly and left out signoff's
       routed check, so milestone 1 was estimated at 47 minutes on 2 cores where 54 to 58 follow
       from the rehearsal.
     - budget
     - The plan counts 2-core wall minutes a stage from rehearsals, with a line for the routed
       check. Characterisation part 1 holds itself to 1 CPU-minute a cell and corner.
     - .ci/run's budget line and each issue's 2-core rehearsal; characterisation part 1
     - partly answered: the budget line and the rehearsals exist; the characterisation cost is
       step 7
   * - T5
     - A fixed-count bisection returns an end of its bracket when the bracket holds no change of
       outcome, so a negative hold would be reported as a small positive one.
     - wrong figure
     - Both ends are simulated first and must differ; the bracket reaches before the clock edge;
       a search whose outcome never changes fails.
     - the register's search tests (step 6)
     - open
   * - F11
     - On uf_dp2li_xor2_1, input_pair_diff_ff does not predict the input drivers' energy. With the
       lanes drawn to bring A's and A_N's total C within 0.018 fF (input_pair_diff_ff 0.054 fF, on
       the B pair), NED at typ_1p20V_25C rose from 0.27 % to 0.75 % and NSD to 0.29 %. A rising
       rail pays twice for its coupling to an inner net that falls as it rises, and A_N couples
       0.096 fF to Y1 where A couples 0.026 fF, while A couples 0.060 fF to Y2 against 0.002 fF.
     - wrong figure
     - The cell is drawn to the balance bench's rows. input_pair_diff_ff stays a reported figure,
       at 0.0969 fF (A over A_N) in the drawn cell, over the 0.07 fF the issue set as a drawing
       goal.
     - bal_uf_dp2li_xor2_1 and layout_uf_dp2li_xor2_1 at three corners; doc/bench.md, "Results of
       uf_dp2li_xor2_1"
     - answered; the 0.07 fF goal is not met and is named in the closing note of the XOR's issue
   * - F12
     - A mirror-image XOR keeps each rail of the A pair on its own lane, because A and A_N are
       their own images. Drawn so (A above the PMOS row, A_N below the NMOS row), the XOR met
       NED and NSD but read NCD 12.6 % (typ_1p20V_25C), 10.1 % and 15.0 %, because A coupled
       2.25 fF to VDD through the n-well under its lane and A_N 0.49 fF, and a falling A rail
       draws that charge from the cell's supply.
     - wrong figure
     - The A pair changes lanes in each half at N5, P12 and P11, whose gates carry A across and
       whose empty NMOS column lets A_N cross on slot 3, so each rail runs about half its length
       on each lane. A's slot-3 loop beside X matches A_N's crossing in its coupling to X.
     - bal_uf_dp2li_xor2_1 at three corners: NCD 2.87, 1.33 and 3.86 %
     - answered
   * - F13
     - Precharge was said not to wait for the A pair, and delays and balance figures named no load.
     - wrong figure
     - doc/topology.md and doc/study.md corrected, with uf_r1:routed's pending row
     - cases run outside the project's benches
     - answered in documents only
