# Balance figures

uf/metrics.py turns one bench run into the figures that say whether a cell's supply current and delay depend on its data. It reads the waveforms of the run, cuts them into cycles of 2.3 ns (evaluation in the first half, precharge in the second) and prints each figure as a `name = value` line, the form that signoff reads from a bench. A second line under a figure names the cycles that gave it.

A value is printed as a plain decimal number without its unit, with at least four decimals and at least four significant digits, and a count as an integer. A figure that is small but not zero therefore never reads as zero: NED of 6.91024 % prints as 6.9102, and a noise floor of 1e-6 % as 0.000001000. doc/study.md's table gives four significant digits.

The energy figures follow "Circuit Design of Cryptographic Algorithm Using Hybrid MTJ/CMOS and SABL Structure", section 3, equations 1 to 3. NED is also the figure of "Improved Design of Constant Power Consumption Circuit Based on Differential Pass-transistor Precharge Logic", section 5.

## Cycles

The balance bench opens with a precharge half-cycle, which is never counted. The cycles that follow come from uf/sequence.py:

| part | cycles a value | order |
|---|---|---|
| hold | 4 with every pair switching at once, then 1 with each pair leading the others by 60 ps | values in binary order, the first pair the most significant bit |
| history | 1 | a de Bruijn order, so every ordered change of value occurs once |

A cell with two input pairs runs 41 cycles, one with three pairs 121. The register's bench holds D at 0 0 1 1 0 for four cycles each, 20 cycles in all.

Every counted cycle belongs to one arrival condition:

| condition | cycles | of a 2-pair cell | of a 3-pair cell |
|---|---|---|---|
| together | the hold part's cycles with every pair switching at once, and the whole history part | 33 | 97 |
| A leading, B leading, ... | the hold part's cycles in which that pair leads | 4 each | 8 each |

Each bounded figure is computed within each condition and the worst condition counts, so a bounded figure is the worst over values and histories within one arrival order. A cell can draw a different energy in each arrival order and still be balanced within each one, and that difference shows in arrival_pct and in the union figures, which are computed over every counted cycle. The register's bench, with a single pair, has only the together condition.

A condition must hold at least two cycles that draw energy (more than 1e-4 of the largest E of the run) before its NED, NSD and NCD can be computed, and at least two delays before its delay spread can be. A condition that falls short, a mean delay that is not positive, or an output rail that never rises (or falls) within a condition leaves the bounded figure not measured, with the condition named, so signoff fails its row. A dual-rail run of a cell with two or more pairs that lacks a pair's leading cycles is treated the same way. The invariants, the inner node range, the noise floor and the history figure are taken over every counted cycle, whatever its condition.

Cycles are labelled by number, part, value, predecessor (history only), repeat and arrival, for example `cycle 26 (history, AB 00 after 00, together)`. The line under a bounded figure opens with its worst condition and then names the cycles, so you can find them in the waveforms, for example `ned_pct: B leading: Emax in cycle 6 (hold, AB 00, B leading), Emin in cycle 12 (hold, AB 01, B leading)`.

## Figures

E of a cycle is the supply voltage times the charge drawn from the cell's own VDD source over the cycle. ngspice's i(VDD) is the current into the source, so E = -VDD times the integral of i(VDD). C is the largest current drawn from VDD in the cycle. E_in is the same integral over the input drivers' supplies, times their voltage.

A waveform is read as piecewise linear between its samples. Each cycle is cut at its two edges by interpolation, so its integral covers exactly the cycle, and C is the largest of the samples inside the cycle and the two interpolated edge values. A cycle needs no sample of its own. A quiet cycle, across which the solver took one long step, gives the integral of the straight line between the samples on either side: a flat 10 uA through a cycle draws 1.2 V times 10 uA times 2.3 ns, 27.6 fJ, with C of 10 uA. A pulse that straddles an edge is shared between its two cycles, and the cycle that holds only its rising foot takes the interpolated edge value as its C.

| figure | unit | definition |
|---|---|---|
| ned_pct | % | the larger of ned_own_pct and ned_in_pct, within the worst condition |
| nsd_pct | % | the larger of nsd_own_pct and nsd_in_pct, within the worst condition |
| ncd_pct | % | (Cmax - Cmin) / Cmax, the worst over conditions |
| ned_union_pct, nsd_union_pct, ncd_union_pct | % | the same figures over every counted cycle |
| arrival_pct | % | for each value, (max - min) / max of its mean E in each condition, the largest over values |
| e_mean_fj | fJ | mean E |
| e_min_fj, e_max_fj | fJ | least and greatest E, with the cycle |
| ned_own_pct | % | (Emax - Emin) / Emax, the worst over conditions |
| ned_in_pct | % | (max(E + E_in) - min(E + E_in)) / max(E), the worst over conditions |
| nsd_own_pct | % | standard deviation of E over mean E, the worst over conditions |
| nsd_in_pct | % | standard deviation of E + E_in over mean E, the worst over conditions |
| e_in_mean_fj | fJ | mean E_in |
| delay_mean_ps | ps | mean evaluation delay over every counted cycle |
| delay_spread_pct | % | (max - min) / mean evaluation delay, the worst over conditions |
| delay_spread_ps | ps | max - min evaluation delay in the condition of delay_spread_pct |
| delay_spread_union_pct | % | (max - min) / mean evaluation delay over every counted cycle |
| skew_eval | ps | mean delay of Q rising less mean delay of Q_N rising, signed, in the condition of skew_eval_ps |
| skew_eval_ps | ps | magnitude of that skew, the worst over conditions |
| skew_eval_union_ps | ps | magnitude of that skew over every counted cycle |
| precharge_delay_mean_ps | ps | mean precharge delay over every counted cycle |
| precharge_spread_pct | % | (max - min) / mean precharge delay, the worst over conditions |
| precharge_spread_ps | ps | max - min precharge delay in the condition of precharge_spread_pct |
| precharge_spread_union_pct | % | (max - min) / mean precharge delay over every counted cycle |
| skew_pre | ps | mean precharge delay of Q less that of Q_N, signed, in the condition of skew_pre_ps |
| skew_pre_ps | ps | magnitude of that skew, the worst over conditions |
| skew_pre_union_ps | ps | magnitude of that skew over every counted cycle |
| precharge_violations | cycles | cycles in which an output rail does not fall below 0.1 VDD in precharge, or rises to 0.1 VDD again before the next evaluation |
| one_rail_violations | cycles | evaluations in which the rail that the cell's function names does not pass 0.9 VDD, or the other rail of its pair reaches 0.1 VDD |
| vmax_inner_v | V | highest voltage of any inner node |
| vmin_inner_v | V | lowest voltage of any inner node |
| noise_floor_pct | % | for each value, NED over hold repeats 2 to 4; the largest over values |
| history_pct | % | for each value, (Emax - Emin) / Emax over its cycles in the history part; the largest over values |

The specification's rows read ned_pct, nsd_pct, ncd_pct, delay_spread_pct, precharge_spread_pct, skew_eval_ps, skew_pre_ps and the two violation counts. Each input-charge figure and its own twin are taken within one condition at a time, over that condition's own E, and ned_pct is the larger of the two within the condition that is worst. arrival_pct uses the mean E of a value in each condition, so that the spread of one value's cycles over their predecessors stays in history_pct and is not counted twice. A value is left out of arrival_pct in a condition where it draws nothing, and the figure is not measured when no value occurs in two conditions (the register's bench, for example).

The standard deviations are taken over the population of cycles. The input-charge figures are divided by the cell's own E, so a bounded figure can only rise when the drivers' charge is counted. Where ned_pct lies within three times noise_floor_pct, a note line says so.

The evaluation delay runs from the 50 % rise of the last input rail to rise (or of CLK, for a clocked cell) to the 50 % rise of the output rail that rises. The precharge delay runs from the 50 % fall of the first input rail to fall (or of CLK) to the 50 % fall of the output rail that was high. With several output pairs, a skew is that of the pair with the largest magnitude.

The rail that must rise in a cycle comes from the functions in the cell file, evaluated on the cycle's value, never from the waveform.

## Single-rail references

The kit's CMOS cells (sg13g2_xor2_1, sg13g2_xnor2_1) are measured with the same energy figures, union figures, arrival_pct, noise floor, history figure and inner node range. Their inputs hold their value, so they have no precharge figures, skews or rail invariants. In their place:

| figure | unit | definition |
|---|---|---|
| logic_errors | cycles | cycles whose output is not above 0.9 VDD (function 1) or below 0.1 VDD (function 0) at the end of evaluation, over every counted cycle |
| delay_mean_ps, delay_spread_ps, delay_spread_pct, delay_spread_union_pct | ps, ps, %, % | over the cycles whose output changes, from the 50 % crossing of the last input to change to the output's 50 % crossing, defined as for a dual-rail cell |

An output exactly at 0.9 VDD (function 1) or exactly at 0.1 VDD (function 0) is a logic error. The dual-rail invariants treat a rail on a limit the same way: the named rail must pass 0.9 VDD, and the other rail and a precharged rail must stay below 0.1 VDD.

ned_pct, nsd_pct, ncd_pct and delay_spread_pct of a reference are taken within each arrival condition, as for a dual-rail cell. A single-rail input moves only when its bit changes, so a cycle that keeps its predecessor's value applies no arrival order and is counted as together. On the bench's order the value changes only in together cycles, so every cycle of a reference is together, its bounded figures equal its union figures and arrival_pct is not measured. A leading condition of a reference exists only in a run whose leading cycles change the value, and only the conditions that such a run holds are formed.

A held CMOS cell can return charge to its VDD over a whole cycle, when PMOS gates rise and no node charges from the supply, so its E may come out below zero. NED then exceeds 100 %. Values whose repeats (or history cycles) all draw nothing, at most 1e-4 of the largest E, are left out of the noise floor and the history figure, because a relative spread of such cycles measures only the simulator's noise.

## Refused input

A figure that cannot be measured is not printed as a number. Its line reads `name: not measured:` with the reason, for example a missing 50 % crossing, so that signoff fails its row. A run is refused with an error naming the file and line or the cycle when:

- the file is missing, empty or not text, holds fewer than two samples, a row holds a non-number or a different number of columns, or time runs backwards;
- the run ends more than 1e-3 of a cycle before the end of its last cycle, or starts after its first cycle begins;
- the largest E is not positive, or, for a dual-rail cell, any cycle's E or E_in lies more than 1e-4 of the largest E below zero (a sign or window error). A precharged cell recharges a rail every cycle, so a cycle that returns charge means the current's sign or the cycle windows are wrong;
- a cycle's arrival names a pair that the cell does not have.

## Command line

You can measure a saved supply current directly:

    python -m uf.metrics FILE --vdd 1.2 [--cycle 2.3e-9] [--first T]

FILE is ngspice `wrdata` output of time and i(VDD), or a CSV with the header `time_s,i_vdd_a`, both with ngspice's sign. The counted cycles start one cycle after the first sample, or at `--first` (1.15e-9 for a balance bench run), and the file must end on a cycle boundary. The file carries no arrival order, so the command prints ned_pct, nsd_pct and ncd_pct over every counted cycle, with e_mean_fj. It exits 1 with a message on a refused file, and also when a figure is not measured (a file with fewer than two counted cycles that draw energy, for example).

## Checks of the code

tests/test_metrics.py runs the cases in tests/cases/metrics/, whose waveforms are rectangles, triangles and trapezoids with answers in closed form, written by tests/cases/metrics/make_cases.py. The supply_quiet_ cases hold a flat cycle without a sample, a pulse across a cycle edge without a sample on the edge, a sloped cycle whose only samples are its edges, and a cycle lost in a gap of the samples. supply_tiny_ned holds a NED of 1e-6 %, which the command line must print with its digits. The sr_logic_ cases put a reference's output at mid-cycle exactly on 0.9 VDD and 0.1 VDD, 1e-4 VDD past each and 1e-4 VDD inside. The generator computes every figure within each arrival condition on its own and checks the worst condition that each case's text names. bal_arrival_example runs the bench's own 41-cycle order, balanced to 0.0015 % within each condition and drawing 24.42, 24.94 and 25.74 fJ with A leading, together and B leading, and expects ned_pct 0.0015 beside ned_union_pct and arrival_pct of 5.13. tests/test_metrics_ngspice.py compares E of one cycle with ngspice's own `meas tran ... INTEG` of a known current pulse (84 fJ).
