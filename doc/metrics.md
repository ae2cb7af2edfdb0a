# Balance figures

uf/metrics.py turns one bench run into the figures that say whether a cell's supply current and delay depend on its data. It reads the waveforms of the run, cuts them into cycles of 2.3 ns (evaluation in the first half, precharge in the second) and prints each figure as a `name = value` line, the form that signoff reads from a bench. A second line under a figure names the cycles that gave it.

The energy figures follow "Circuit Design of Cryptographic Algorithm Using Hybrid MTJ/CMOS and SABL Structure", section 3, equations 1 to 3. NED is also the figure of "Improved Design of Constant Power Consumption Circuit Based on Differential Pass-transistor Precharge Logic", section 5.

## Cycles

The balance bench opens with a precharge half-cycle, which is never counted. The cycles that follow come from uf/sequence.py:

| part | cycles a value | order |
|---|---|---|
| hold | 4 with every pair switching at once, then 1 with each pair leading the others by 60 ps | values in binary order, the first pair the most significant bit |
| history | 1 | a de Bruijn order, so every ordered change of value occurs once |

A cell with two input pairs runs 41 cycles, one with three pairs 121. The register's bench holds D at 0 0 1 1 0 for four cycles each, 20 cycles in all. Every bounded figure covers every counted cycle of both parts, so it is the worst over values, histories and arrival orders.

Cycles are labelled by number, part, value, predecessor (history only), repeat and arrival, for example `cycle 26 (history, AB 00 after 00, together)`.

## Figures

E of a cycle is the supply voltage times the charge drawn from the cell's own VDD source over the cycle. ngspice's i(VDD) is the current into the source, so E = -VDD times the integral of i(VDD). C is the largest current drawn from VDD in the cycle. E_in is the same integral over the input drivers' supplies, times their voltage.

| figure | unit | definition |
|---|---|---|
| ned_pct | % | the larger of ned_own_pct and ned_in_pct |
| nsd_pct | % | the larger of nsd_own_pct and nsd_in_pct |
| ncd_pct | % | (Cmax - Cmin) / Cmax |
| e_mean_fj | fJ | mean E |
| e_min_fj, e_max_fj | fJ | least and greatest E, with the cycle |
| ned_own_pct | % | (Emax - Emin) / Emax |
| ned_in_pct | % | (max(E + E_in) - min(E + E_in)) / max(E) |
| nsd_own_pct | % | standard deviation of E over mean E |
| nsd_in_pct | % | standard deviation of E + E_in over mean E |
| e_in_mean_fj | fJ | mean E_in |
| delay_mean_ps | ps | mean evaluation delay |
| delay_spread_ps | ps | max - min evaluation delay |
| delay_spread_pct | % | delay_spread_ps over delay_mean_ps |
| skew_eval | ps | mean delay of Q rising less mean delay of Q_N rising, signed |
| skew_eval_ps | ps | magnitude of skew_eval |
| precharge_delay_mean_ps | ps | mean precharge delay |
| precharge_spread_ps | ps | max - min precharge delay |
| precharge_spread_pct | % | precharge_spread_ps over precharge_delay_mean_ps |
| skew_pre | ps | mean precharge delay of Q less that of Q_N, signed |
| skew_pre_ps | ps | magnitude of skew_pre |
| precharge_violations | cycles | cycles in which an output rail does not fall below 0.1 VDD in precharge, or rises to 0.1 VDD again before the next evaluation |
| one_rail_violations | cycles | evaluations in which the rail that the cell's function names does not pass 0.9 VDD, or the other rail of its pair reaches 0.1 VDD |
| vmax_inner_v | V | highest voltage of any inner node |
| vmin_inner_v | V | lowest voltage of any inner node |
| noise_floor_pct | % | for each value, NED over hold repeats 2 to 4; the largest over values |
| history_pct | % | for each value, (Emax - Emin) / Emax over its cycles in the history part; the largest over values |

The standard deviations are taken over the population of cycles. The input-charge figures are divided by the cell's own E, so a bounded figure can only rise when the drivers' charge is counted. Where ned_pct lies within three times noise_floor_pct, a note line says so.

The evaluation delay runs from the 50 % rise of the last input rail to rise (or of CLK, for a clocked cell) to the 50 % rise of the output rail that rises. The precharge delay runs from the 50 % fall of the first input rail to fall (or of CLK) to the 50 % fall of the output rail that was high. With several output pairs, a skew is that of the pair with the largest magnitude.

The rail that must rise in a cycle comes from the functions in the cell file, evaluated on the cycle's value, never from the waveform.

## Single-rail references

The kit's CMOS cells (sg13g2_xor2_1, sg13g2_xnor2_1) are measured with the same energy figures, noise floor, history figure and inner node range. Their inputs hold their value, so they have no precharge figures, skews or rail invariants. In their place:

| figure | unit | definition |
|---|---|---|
| logic_errors | cycles | cycles whose output is not above 0.9 VDD (function 1) or below 0.1 VDD (function 0) at the end of evaluation |
| delay_mean_ps, delay_spread_ps, delay_spread_pct | ps, ps, % | over the cycles whose output changes, from the 50 % crossing of the last input to change to the output's 50 % crossing |

A held CMOS cell can return charge to its VDD over a whole cycle, when PMOS gates rise and no node charges from the supply, so its E may come out below zero. NED then exceeds 100 %. Values whose repeats (or history cycles) all draw nothing, at most 1e-4 of the largest E, are left out of the noise floor and the history figure, because a relative spread of such cycles measures only the simulator's noise.

## Refused input

A figure that cannot be measured is not printed as a number. Its line reads `name: not measured:` with the reason, for example a missing 50 % crossing, so that signoff fails its row. A run is refused with an error naming the file and line or the cycle when:

- the file is missing, empty or not text, a row holds a non-number or a different number of columns, or time runs backwards;
- a cycle holds fewer than two samples, or the run ends before its last cycle;
- the largest E is not positive, or, for a dual-rail cell, any cycle's E or E_in lies more than 1e-4 of the largest E below zero (a sign or window error). A precharged cell recharges a rail every cycle, so a cycle that returns charge means the current's sign or the cycle windows are wrong.

## Command line

You can measure a saved supply current directly:

    python -m uf.metrics FILE --vdd 1.2 [--cycle 2.3e-9] [--first T]

FILE is ngspice `wrdata` output of time and i(VDD), or a CSV with the header `time_s,i_vdd_a`, both with ngspice's sign. The counted cycles start one cycle after the first sample, or at `--first` (1.15e-9 for a balance bench run), and the file must end on a cycle boundary. The command prints ned_pct, nsd_pct, ncd_pct and e_mean_fj, and exits 1 with a message on a refused file.

## Checks of the code

tests/test_metrics.py runs the cases in tests/cases/metrics/, whose waveforms are rectangles, triangles and trapezoids with answers in closed form, written by tests/cases/metrics/make_cases.py. tests/test_metrics_ngspice.py compares E of one cycle with ngspice's own `meas tran ... INTEG` of a known current pulse (84 fJ).
