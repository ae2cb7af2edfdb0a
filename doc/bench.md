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

## Results of uf_dp2li_or2_1

The improved OR was benched on the netlist that `make extract` wrote from the layout of commit fac0732 (SHA-256 add5fd11421add69fa0ceac1198131bd800b947154361a9c2dd5c260fbbd0d57), with `.venv/bin/python -m uf.bench uf_dp2li_or2_1 --corner <corner>` at that commit, the three corners side by side. The step limit was STEP_S (1.25 ps) and ngspice's tolerances were its defaults (reltol 1e-3, abstol 1e-12 A, vntol 1e-6 V, chgtol 1e-14 C). Each bounded figure is the worst within one arrival condition, and the union figures and arrival_pct stand beside them.

| figure | limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| ned_pct | 1 | 4.8505 | 4.8625 | 4.3587 |
| nsd_pct | 0.3 | 2.1080 | 2.0871 | 2.0834 |
| ncd_pct | 5 | 9.8246 | 9.7623 | 9.4403 |
| delay_spread_pct | 10 | 4.9933 | 5.0371 | 4.8877 |
| precharge_spread_pct | 10 | 2.1024 | 2.0418 | 2.0750 |
| skew_eval_ps | 15 | 1.1179 | 1.8604 | 0.9926 |
| skew_pre_ps | 15 | 1.0863 | 1.8641 | 0.6874 |
| precharge_violations | 0 | 0 | 0 | 0 |
| one_rail_violations | 0 | 0 | 0 | 0 |
| ned_own_pct | | 3.3201 | 3.3927 | 3.0623 |
| ned_union_pct | | 7.8966 | 7.8749 | 7.3572 |
| nsd_union_pct | | 2.3116 | 2.2423 | 2.2430 |
| ncd_union_pct | | 24.7263 | 23.6236 | 30.2990 |
| delay_spread_union_pct | | 26.6037 | 15.6880 | 36.9151 |
| precharge_spread_union_pct | | 51.6313 | 32.3932 | 76.5468 |
| arrival_pct | | 4.5407 | 4.3248 | 4.6886 |

NED, NSD and NCD miss their limits at every corner. At every corner NED is worst with B leading, between cycle 6 (AB 00) and cycle 24 (AB 11), and NCD between cycle 18 (AB 10) and cycle 12 (AB 01). The schematic screen of doc/topology.md balances the same topology to 0.0018 %, so the miss comes from the drawing.

At typ_1p20V_25C, with both pairs together, the cell draws 29.93, 29.13, 30.00 and 29.06 fJ for AB 00, 01, 10 and 11, so the values with b = 0 cost about 0.87 fJ more. The extracted netlist holds 0.171 fF between Y1 and Y2 and 0.163 fF between Y1_N and Y2_N, because Y1's track on slot 0 runs under the NMOS contacts of X and Y2 on its way from column 6 to column 18 (and Y1_N's likewise). With b = 0, Y1 falls while Y2 keeps its charge, and with b = 1 both fall, so every such coupling is paid only at b = 0, in both halves. X to Y2 (0.135 fF) and X to Y1 (0.091 fF) are paid at AB 10 and AB 00. The input drivers add the rest of NED: B_N's driver draws 29.59 fJ where B's draws 29.25 fJ.

NCD follows the input rails' coupling to VDD. A runs on the GatPoly lane above the PMOS row, under the VDD rail, and couples 1.74 fF to VDD, where A_N on the lane below the NMOS row couples 0.48 fF. When the A pair falls 60 ps after the B pair, the cycles with a = 1 (AB 10, 11) peak at 245 to 247 uA in precharge and those with a = 0 at 223 uA.

Note that the NMOS of the output inverter, with its break, stands between the cell's edge and N5/N6, so whichever of Y1 and Y2 sits beside the inverter has to reach its PMOS stacks past X and the other node. A layout that meets the limits needs a floor plan in which no inner net runs beside another inner net's contacts, and in which A and A_N couple alike to VDD (for example lanes that change over between the halves, which takes empty columns in both rows at the centre).
