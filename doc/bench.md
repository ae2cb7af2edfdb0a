# Balance bench

The balance bench drives a cell through every input value, every ordered change of value and every arrival order in one ngspice session a corner, on the netlist that `signoff extract` writes, and measures it with uf/metrics.py. signoff runs it as the bench `bal_<cell>` at each corner of the specification, and the rows of the specification read its figures. doc/metrics.md defines the figures.

## Testbench

| instance | connects | supply |
|---|---|---|
| Xdut | the cell, every port by name | Vdut, its own source (i(vdut) gives E) |
| Xdrv_<rail> | kit sg13g2_buf_1, from the ideal source Vin_<rail> to the input rail | Vdrv_<rail>, one for each input rail (their sum gives E_in) |
| Xld_<rail> | kit sg13g2_inv_1, its input on the output rail | Vld_<rail>, one for each output rail |

The cell is the extracted subckt of signoff's netlist. The drivers and loads are the kit's schematic subckts, copied at run time from the kit's sg13g2_stdcell.spice. Every supply is at the corner's VDD.

The ideal sources ramp in 50 ps, starting 50 ps after their half-cycle begins. A dual-rail input pair returns to 00 in every precharge half. In a leading cycle the other pairs' edges come 60 ps after the leading pair's, in evaluation and in precharge. A single-rail reference (sg13g2_xor2_1, sg13g2_xnor2_1) keeps its inputs from one cycle to the next, so an input moves only when its bit changes.

Only the supplies, the pins and the cell's inner nets are saved. The inner nets are every net of the extracted subckt that is not a port, under its extracted name (v(xdut.x), for example). ngspice also integrates i(vdut) over cycle 2 with `meas tran ... INTEG`, as a second computation of E that tests/test_bench.py compares with uf/metrics.py.

## Running it

signoff runs the bench in its own run folder, from the header and netlist it writes:

    signoff run signoff/uf_r1.toml            # every corner, every cell with a bal_ bench
    signoff sim signoff/uf_r1.toml bal_uf_dp2lp_or2_1 --corner typ_1p20V_25C

You can also run it on the netlists of `make extract`, at one corner, into build/bench/<cell>/<corner>/:

    make extract
    .venv/bin/python -m uf.bench uf_dp2lp_or2_1 --corner typ_1p20V_25C

Each run folder holds the deck (bench.cir), the kit's .spiceinit with `set num_threads=1` appended, the saved waves (waves.txt) and ngspice's log. The bench prints every figure as `name = value` and ends with ngspice's wall and CPU time. It exits 1 with a message when ngspice fails, a file is missing or a figure's input is refused.

ngspice-45 starts two OpenMP threads unless told otherwise, and two such runs on two cores slow each other down many times over. Every run folder's .spiceinit therefore sets one thread, and tests/test_bench.py holds a run's CPU time within 1.2 times its wall time.

## Step limit

The step limit (STEP_S in uf/bench.py) was settled by halving it on the extracted uf_dp2lp_or2_1 at typ_1p20V_25C until NED and NCD moved by less than 0.02 points:

    .venv/bin/python -m uf.bench uf_dp2lp_or2_1 --halve

| step limit (ps) | ned_pct | ncd_pct |
|---|---|---|
| 10 | 8.4274 | 40.8622 |
| 5 | 8.3577 | 40.0189 |
| 2.5 | 8.3440 | 39.8849 |
| 1.25 | 8.3432 | 39.8587 |
| 0.625 | 8.3431 | 39.8453 |
| 0.3125 | 8.3444 | 39.8442 |

These figures come from that command, run on the tree of the commit that added the step study (see `git log -- uf/bench.py`), with the six steps side by side. NED settles by 2.5 ps, but the peak current of NCD keeps moving: 1.25 ps is the first step that moves both figures by less than 0.02 points against half of it (0.0134 points), so STEP_S is 1.25 ps. E alone settles much sooner, which is why a coarser step looked sufficient before the bench existed.

tests/test_bench.py runs the bench at STEP_S and at half of it on every `make test`, and fails if either figure moves by 0.02 points or more.

## Cost

ngspice's time for one bench run at the 1.25 ps step, from the command logs of the signoff stage of `.ci/run` at commit dbf9444 on this machine (signoff ran the runs side by side on six cores):

| cell | cycles | typ_1p20V_25C (s) | slow_1p08V_125C (s) | fast_1p32V_m40C (s) |
|---|---|---|---|---|
| uf_dp2lp_or2_1 | 41 | 102.4 | 107.5 | 97.3 |
| sg13g2_xor2_1 | 41 | 35.8 | 40.5 | 37.3 |
| sg13g2_xnor2_1 | 41 | 38.5 | 37.3 | 36.6 |

CPU time was within 1 % of wall time in every run.
