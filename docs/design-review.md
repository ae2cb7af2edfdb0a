# Design review table

The project's own table of review findings: for each, the test or run that answers it, and its state. Part 1 takes the findings DR1 to DR11 of the design review of the architecture. Part 2 takes the second review of the plan. Steps are those of the plan's order of work; the project is at step 1 (skeleton, CI, template, stick format and generator, LEF; uf_dp2lp_or2_1 drawn and through signoff's drawn checks in CI).

States: **answered**: the test or run named exists and does what the finding asks. **Partly answered**: part of it exists; the rest is named. **Open**: answered in the named later step. **Not built yet**: the rule is adopted, the part it concerns does not exist, and a row stands in signoff/pending.

## Part 1: the design review of the architecture

| id | finding | answered by | state |
|---|---|---|---|
| DR1 | Milestone 1 could neither route nor be signed off: the adders needed release-2 cells, the routed check needs a block using every row cell, and signoff/pending holds every unbuilt item, so no configuration could pass. | signoff/uf_r1.toml (step 1): the milestone-1 configuration with the four central cells, including the locked signoff/uf_r1.limits.toml; rows under r2: and r3: in signoff/pending for every release-2 and release-3 cell, block and row. The routed check of block/add2_dp2l, built from release-1 cells only (step 9). | partly answered: configuration and pending rows stand from step 1; the routed block, and so a signoff run of uf_r1 with routed passing, comes at step 9 |
| DR2 | The CI bound "under 40 minutes on 8 cores" did not bound CI on a 2-core machine. | .ci/run prints wall minutes and the summed CPU minutes of its children per stage; serial wall plus CPU/2 held under 100 minutes; step 1's closing note gives its timed rehearsal under `taskset -c 0,1`. | answered for the CI of step 1; every later issue that adds CI work rehearses once more and gives its time in its closing note; the worker pool sized by os.sched_getaffinity serves each pooled stage as it lands |
| DR3 | The block bench costs 30 to 60 minutes a corner and would save gigabytes. | `make block-ned` outside CI, saving supplies and pins only; docs/blocks/add2_dp2l.md with command, commit and SHA-256 of the extracted netlist (step 9). | open: step 9 |
| DR4 | Characterisation does not fit one issue nor CI, and a layout change would stale it silently. | Cache keyed by the extracted netlist's SHA-256 and the corner; the test comparing each Liberty cell's recorded hash with signoff extract's netlist; slowest side state found at the table centre, then one sweep (step 7, three issues). | open: step 7 (the split into three issues stands in the order of work) |
| DR5 | Steps 1, 2, 6 and 9 were several issues each. | The order of work: one issue a step, each ending with .ci/run green on a clean clone. | answered |
| DR6 | A signed skew under a lone max fails a correct cell, and ngspice's sign makes E negative. | Metrics with tests/cases (step 2): a case with each rail slower, bounded as the magnitudes skew_eval_ps and skew_pre_ps; a test that E > 0. | open: step 2 |
| DR7 | cap_ratio on wiring capacitance alone is undefined or blind. | uf/checks.py with total extracted C (wiring, junction, gate) and its tests: hand case, missing net, zero C (step 4); the lengthen_qn_metal1 fault (step 8). | open: steps 4 and 8 |
| DR8 | Binary order runs 3 of 12 ordered changes, and the noise floor counted history. | Noise floor from repeats 2 to 4 and the history figure in the metrics (step 2); test of the de Bruijn sequence generator and the balance bench (step 3). | open: steps 2 and 3 |
| DR9 | The register's first evaluation comes before any sampling edge. | The opening precharge half-cycle, left out of every figure, in the balance bench (step 3); the register's bench (step 6). | open: step 6 |
| DR10 | A blanket Verilog rule contradicts cells that evaluate early, and signoff's example legal key hides partial states. | Each cell file states one function per rail as its transistors behave; the test that Liberty and Verilog agree over every legal state; signoff's logic check (step 7). The published OR's functions, Q = (A+B).(A+A_N).(B+B_N) and Q_N = A_N.B_N, are derived in docs/topology.md. | open: step 7; nothing simulates the functions yet |
| DR11 | Nothing would fail a block that does not add, and the capture flops race the precharge wave. | Block bench: every captured sum and carry against a+b+cin, rail invariants on every adder pair, block_function_errors = 0 (step 9); CI's gate-level simulation and OpenSTA at three corners (step 9); the register's CLK-fall arcs in its Liberty (step 7). | open: steps 7 and 9; the hold side of the race also needs case 3 of part 2 |

## Part 2: second review of the plan

Four cases, filed as an issue. The reviewers simulated nothing. Every figure in a case is the case's own illustration, from no run; the arithmetic was checked here. All four concern parts not built yet (benches, characterisation), so each stands as not built yet, with a row in signoff/pending under the key given.

| case | concerns | holds for the plan | step that takes the rule up | state | pending key |
|---|---|---|---|---|---|
| 1 | energy rows leave out the charge drawn through the inputs | yes | 2 (figures), 3 (bench) | not built yet | rv2:input_charge |
| 2 | balance measured with simultaneous arrival only | yes | 2 (delay reference), 3 (bench) | not built yet | rv2:arrival_order |
| 3 | Liberty holds only the slowest arcs, so hold is optimistic | yes | 7 (characteriser, Liberty), 9 (STA of the block) | not built yet | rv2:hold_fastest_arc |
| 4 | precharge delay may depend on data while skew_pre reads 0 | yes | 2 (figure), 3 (bench), 4 and 5 (rows) | not built yet | rv2:precharge_spread |

Their rows in signoff/pending:

    rv2:input_charge      not built yet: NED and NSD count the cell's own VDD only; input-charge figures in the metrics (step 2) and the balance bench (step 3)
    rv2:arrival_order     not built yet: the balance bench drives every pair at once; early-pair runs in the balance bench (step 3)
    rv2:hold_fastest_arc  not built yet: Liberty holds the slowest side state of each arc; fastest-state 'when' groups in the characteriser (step 7)
    rv2:precharge_spread  not built yet: no bound on the spread of precharge fall delays; figure in step 2, rows with uf_dp2li_or2_1 (step 4) and uf_dp2li_xor2_1 (step 5)

### Case 1: charge drawn through the inputs

**Case.** E counts only the charge from the cell's own VDD. The drivers' energy is printed beside E with no limit. cap_ratio covers Q/Q_N and the declared inner pairs but not A/A_N or B/B_N. In a block the driver is another cell on the same VDD, so an unequal input load shows on the supply that an attacker measures. Example of the case: uf_dp2li_xor2_1 loads A's driver with 6 fF and A_N's with 5 fF. The driver then draws 1 fF x (1.2 V)^2 = 1.44 fJ more when A=1. Against a cell E of 40 fJ that is 3.6 %, where the NED limit is 1 %.

**Holds.** Yes. The plan defines E as VDD times the charge from the cell's supply only. The drivers sit on supplies of their own, and their energy is reported without a bound. No figure bounds the input pairs' capacitance. The arithmetic holds: 1e-15 F x 1.44 V^2 = 1.44 fJ, the energy a supply gives to charge 1 fF to 1.2 V (half stored, half lost); 1.44 / 40 = 3.6 %. Each evaluation raises exactly one rail of each pair, so the 1.44 fJ separates the cycles with a=1 from those with a=0, which is what NED measures. uf_dp2li_xor2_1 is not built (step 5); its 6 fF and 5 fF are the case's figures.

For the published OR the counts per rail are equal by topology (docs/topology.md): 4 gates on each of A and A_N; 8 gates and 4 source diffusions on each of B and B_N. Counts do not settle the charge. A pass device gated by a rising rail forms a channel only if one of its terminals sits low; the diode-connected devices of the topology never do. Discharge current from inner nodes flows into the rail at 0 and ends in that driver's VSS, not its supply. How the drawn cells load their rails is a figure of the bench: not run yet.

**Rule: input charge.**

- The balance bench keeps one supply for each input rail's driver, as the plan has it. For each cycle, E_in = the sum over the cell's input rails of the driver supply's voltage times the charge drawn from it over the cycle, signed as E is (E_in > 0).
- ned_in_pct = (max(E + E_in) − min(E + E_in)) / max(E) x 100, and nsd_in_pct = sigma(E + E_in) / mean(E) x 100, over the same cycles as NED and NSD. Deviations of the sum are divided by the cell's own E.
- The figures the locked rows bound, bal_<cell>.ned_pct and bal_<cell>.nsd_pct, print the larger of the present figure (the cell's VDD alone) and the input figure. ned_own_pct, ned_in_pct, nsd_own_pct and nsd_in_pct are printed beside them. The limits stay the specification's (NED 1 %, NSD 0.3 % for the improved cells; stretch rows for the others). No locked row changes, and a bounded figure can only rise.
- tests/cases (step 2): a case with a flat cell E of 40 fJ and drivers that differ by 1.44 fJ between values must print ned_pct 3.6; and a case for each of the two figures being the larger.
- Block NED (`make block-ned`) needs nothing new: in the block the drivers and the cells share one VDD.
- Applies to every dual-rail cell. uf_dr_dff_1's D is single-rail, so its driver's charge follows D's changes; the register's energy rows are stretch rows and report it.

### Case 2: arrival order

**Case.** The balance bench drives every input pair at once. In the adder, s = p^c takes c from a register and p one XOR later. c's value may already have moved inner nodes when p rises. That can give a delay spread (case's figures: 60 ps against 75 ps, 22 %) or energy differences that a simultaneous-input bench never shows.

**Holds.** Yes. The plan drives every rail from an ideal ramp through its buffer at one time, and no figure sees a lead of one pair. The arithmetic holds: (75 − 60) / ((75 + 60) / 2) = 15 / 67.5 = 22.2 %, taking the delay spread as a share of the mean as the plan defines it.

Milestone 1 cells it bears on: uf_dp2lp_or2_1, uf_dp2li_or2_1 and uf_dp2li_xor2_1. All three see skewed pairs in block/add2_dp2l: s = p^c in uf_dp2li_xor2_1, and the carry terms in the or2 cells, where c meets a+b one or2 later. It does not bear on uf_dr_dff_1, whose single-rail D against CLK is setup and hold (step 7). DP2L waits for every pair, so the output cannot evaluate early. The question is whether the earlier pair's value moves inner nodes and energy. From the published OR's topology (docs/topology.md, by reasoning, not a run): an early B pair pulls Y1 low always, and Y2, m1, m3 (b=1) or Y2_N (b=0) before A arrives. A then discharges X into a node already low, with a shorter path than in the together run. The current through P5 and P6 while A ramps also depends on whether that node is low. An early A pair moves no node. In precharge the first pair to fall starts Q's fall: through X's own stack if A leads, through a Y stack and N5 or N6 if B leads. So order and data can both move delay and energy. By how much is not run yet. SABL and WDDL (release 2) evaluate early by design; their functions say so and a lead is their normal case. The rule applies to them when their benches are built.

**Rule: arrival order.**

- The balance bench runs three sessions per cell and corner: every pair together (the present run), A early, B early. "Early" means the pair's edges lead the other pair's by one cell delay, in evaluation and in precharge alike. One cell delay is the cell's mean evaluation delay at that corner from the together run.
- Cells with three pairs (release 2): each pair alone early and each pair alone late, beside the together run. The release-2 bench issue weighs the cost against the CI budget.
- Every figure of the balance bench is computed per run: NED, NSD, NCD, delay spread, skews, precharge spread (case 4), the invariants and the input-charge figures (case 1). Each row takes the worst of the runs.
- Evaluation delay stays measured from the last input rail to rise. The precharge fall delay is measured from the first input rail to fall, since a DP2L output starts its precharge at the first pair that falls. Measured from the last, it would read near zero or negative in the early runs. Step 2 fixes this reference for skew_pre and case 4 alike.
- Cost: three sessions where there was one. By the plan's estimate (about 2 minutes a corner for one session of a 40-transistor cell; an estimate, not run), about 6 minutes a corner for each two-pair cell. Step 3 rehearses under `taskset -c 0,1` and prints the budget line.

### Case 3: hold against the precharge wave

**Case.** Liberty holds only the slowest arcs, so the hold check on the precharge wave is optimistic. The capture flops sample at CLK falling, and CLK falling starts the precharge wave. The shortest path (cin register, one XOR, capture flop) needs the least delay. Case's figures: register 70 ps; XOR 80 ps at its slowest side state and 50 ps at its fastest; capture clock 110 ps late; hold 20 ps. OpenSTA sees 70 + 80 − (110 + 20) = +20 ps; the data that takes the fast side state gives 70 + 50 − 130 = −10 ps.

**Holds.** Yes. The plan takes each arc at its slowest legal side state and writes one table per arc, so the timer's least delay equals its greatest. A hold check through such an arc uses the slowest delay. The arithmetic holds: +20 ps and −10 ps. Both figures are the case's, from no run; the capture flop is the kit's sg13g2_dfrbpq_1, whose hold comes from the kit's Liberty. The fastest side state matters most in precharge. The published OR's Q falls at the first pair to fall (docs/topology.md), so a precharge arc whose side pair is still evaluated is the early path.

**Rule: fastest arc.**

- uf.charz already simulates every legal side state of an arc at the table's centre point to find the slowest; the same runs give the fastest. It now sweeps the table twice, at the slowest and at the fastest legal side state. Arcs with a single legal side state keep one sweep. The register's CLK-fall arcs, whose side input is D, are included.
- Liberty writes two timing groups for such an arc, with 'when' conditions over the side pins. One group's 'when' allows only the fastest state; the other's allows the remaining legal side states. Together they cover every legal side state (for the OR's A-to-Q arcs: `B & !B_N` and `!B & B_N`).
- signoff's arcs check takes a delay to be that of the slowest side state its 'when' allows. The first group then holds the fastest state's own delay. The second holds the slowest of the rest, which is the slowest overall. Both stay true to the check. An unconditioned fastest table would fail it.
- A test of step 7 reads the Liberty into OpenSTA and times a path through a two-group arc: the hold check must take the smaller delay and the setup check the larger. If OpenSTA does otherwise, the fastest tables go into a second Liberty per corner, read with `read_liberty -min`, and the row stays pending with what was seen.
- Cost: one more sweep per arc with two or more legal side states. The plan's estimate of about 24 CPU-minutes a cell at three corners becomes at most about 48 (an estimate, not run), outside CI as characterisation already is. CI's OpenSTA hold check on the block (step 9) then reads the fast groups.

### Case 4: precharge delay spread

**Case.** Precharge delay may depend on data while skew_pre reads zero. Case's figures for uf_dp2li_xor2_1: Q falls 40 ps after 01 and 100 ps after 10 (mean 70 ps); Q_N falls 40 ps after 00 and 100 ps after 11 (mean 70 ps). skew_pre is 0, yet the fall delay varies by 60 ps, 86 % of the mean.

**Holds.** Yes. The plan's delay spread is defined on evaluation delays. skew_pre is the difference of the two rails' mean fall delays, so it cancels whenever the two means agree. Nothing bounds how the fall delay moves with the value. The arithmetic holds: Q's mean (40 + 100) / 2 = 70 ps, Q_N's mean 70 ps, skew_pre 0 ps; spread 100 − 40 = 60 ps; 60 / 70 = 85.7 %. The published OR has such paths by topology (docs/topology.md). For a=1, X recharges as P5 turns on into a low m5. For a=0, b=1, P6 turns on and m5's charge meets X at once. So its fall delay can depend on a. NED integrates over the cycle and NCD takes the peak height, so a precharge current that moves in time with the data escapes both. The fastest precharge also sets the hold race of case 3.

**Rule: precharge spread.**

- Precharge fall delay: per cycle, from the reference edge (case 2: the first input rail to fall, or CLK) to the 50 % crossing of the output rail that falls. These are the same delays that skew_pre_ps averages. precharge_spread_ps = max − min over input values; precharge_spread_pct = that as a share of their mean.
- Rows uf_dp2li_or2_1.precharge_spread and uf_dp2li_xor2_1.precharge_spread: figure bal_<cell>.precharge_spread_pct, max 10 %, binding at every corner. Stretch rows of the same bar for uf_dp2lp_or2_1 and uf_dr_dff_1, as their other rows are. The rows go into signoff/uf_r1.toml, beside the locked skew_pre rows. The locked file is not edited; included files add up, and none can loosen another. From release 2 the same rows go into signoff/uf_cells.toml for every improved cell.
- With the arrival-order rule each row takes the worst of the runs.
- tests/cases (step 2): the case's own waveform (skew_pre 0 ps, spread 86 %), which must fail; a case just past 10 %; unequal values in both orders.
