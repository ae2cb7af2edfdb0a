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

Each run folder holds the deck (bench.cir), the kit's .spiceinit with `set num_threads=1` appended, the saved waves (waves.txt) and ngspice's log. The bench first prints ngspice's step limit and tolerances, then every figure as `name = value`, and ends with ngspice's wall and CPU time and the number of time points it took. It exits 1 with a message when ngspice fails, a file is missing or a figure's input is refused. No wall-clock limit is placed on ngspice: its own step control bounds a run, and signoff bounds the benches it runs.

ngspice-45 starts two OpenMP threads unless told otherwise, and two such runs on two cores slow each other down many times over. Every run folder's .spiceinit therefore sets one thread, and tests/test_bench.py holds a run's CPU time within 1.2 times its wall time.

## Simulator settings

The bench runs ngspice with the settings named SETTINGS in uf/bench.py. They are held to a reference run at a 0.625 ps step limit with tight tolerances (REFERENCE_SETTINGS).

| setting | bench | reference run |
|---|---|---|
| step limit (tran) | 50 ps | 0.625 ps |
| reltol | 2e-6 | 1e-6 |
| chgtol | 1e-18 C | 1e-18 C |
| trtol | 7 | 7 |
| abstol | 1e-12 A | 1e-12 A |
| vntol | 1e-6 V | 1e-6 V |

ngspice's default chgtol (1e-14 C) is larger than the whole charge of a femtofarad node, so with the defaults its truncation-error control never acts and the number of steps follows the step limit. With chgtol at 1e-18 C and reltol at 2e-6 the control does act, placing short steps at the edges and long ones between them, and the step limit rarely binds: the published OR takes about 52000 time points for its 41 cycles at typ_1p20V_25C, against 172000 for the reference.

The reference keeps the tight tolerances too. At ngspice's default reltol (1e-3) a 0.625 ps run was not settled: halving its step moved the kit XOR's NED by 0.0099 points and the published OR's NCD at fast_1p32V_m40C by 0.0074 points, more than the tolerances it has to judge (project finding F2 in doc/design_review.rst).

Every deck states its settings three times: in its second line (`* tolerances: step limit 50 ps, reltol 2e-06, ...`), in its `.options` line and tran line, and in an `echo` that puts the same line into ngspice.log. `python -m uf.bench` prints it before the figures.

A setting is accepted when, on every run of the study, it keeps these within the reference run's:

| figure | tolerance |
|---|---|
| ned_pct | 0.002 points |
| nsd_pct | 0.002 points |
| ncd_pct | 0.005 points |
| E of every cycle | 0.001 fJ |

The tolerances are tight because an improved cell's NED can be a hundred times smaller than the published OR's. Two cycles off by 0.01 fJ in opposite senses would move a NED of 26 fJ cycles by 0.075 points.

## Step study

`make step-study` runs the whole bench of each cell and corner at the reference settings, at half the reference's step limit, and at the bench's settings and their neighbours (CANDIDATES in uf/step_study.py), in a pool sized by the CPUs the process may use, one ngspice thread each. It prints one table row per run, with each figure and how far it moved from the reference, the largest change of a cycle's E, the time points and the CPU time, and then the settings that meet every tolerance at the least CPU. It exits 1 when the bench's settings miss a tolerance, or when the run at half the reference's step limit moves the reference past a tolerance, because such a reference cannot judge the others.

The cells and corners are the Makefile's STEP_STUDY, each written CELL or CELL:CORNER,CORNER (typical when none is given). Each new dual-rail cell must be studied at typical and at its worst corner before its rows are read, for example:

    make step-study STEP_STUDY="uf_dp2li_or2_1:typ_1p20V_25C,fast_1p32V_m40C"

The run below is `make step-study` at commit 99ae360, eight runs at a time, on the published OR of 36 sites, the kit XOR and the improved OR of 60 sites (131.7 CPU-minutes and 18.2 minutes of wall time with its `make extract`). Each figure is followed by how far it moved from the reference, in points. ned_pct, nsd_pct and ncd_pct are the worst within one arrival condition (doc/metrics.md).

| cell | corner | settings | ned_pct | nsd_pct | ncd_pct | largest abs dE (fJ) | time points | CPU (s) | within |
|---|---|---|---|---|---|---|---|---|---|
| uf_dp2lp_or2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 10.2135 | 3.7031 | 24.7257 | | 171700 | 249.3 | |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 10.2135 (0.0001) | 3.7031 (0.0000) | 24.7232 (0.0025) | 0.00006 (cycle 6) | 315220 | 425.9 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-18 | 10.2135 (0.0000) | 3.7031 (0.0000) | 24.7252 (0.0005) | 0.00008 (cycle 24) | 64323 | 121.5 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 100 ps, reltol 1e-06, chgtol 1e-18 | 10.2136 (0.0001) | 3.7031 (0.0000) | 24.7256 (0.0001) | 0.00011 (cycle 23) | 63903 | 121.4 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 10.2137 (0.0002) | 3.7032 (0.0001) | 24.7273 (0.0015) | 0.00015 (cycle 24) | 51832 | 98.4 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 50 ps, reltol 3e-06, chgtol 1e-18 | 10.2139 (0.0003) | 3.7032 (0.0001) | 24.7297 (0.0039) | 0.00022 (cycle 38) | 45648 | 86.6 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-17 | 10.2139 (0.0004) | 3.7032 (0.0001) | 24.7267 (0.0010) | 0.00016 (cycle 32) | 51388 | 98.0 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 9.9489 | 3.5910 | 23.4081 | | 180755 | 262.6 | |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 9.9489 (0.0000) | 3.5910 (0.0000) | 23.4086 (0.0005) | 0.00012 (cycle 5) | 317970 | 430.1 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 50 ps, reltol 1e-06, chgtol 1e-18 | 9.9489 (0.0000) | 3.5909 (0.0000) | 23.4081 (0.0000) | 0.00010 (cycle 17) | 65826 | 125.3 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 100 ps, reltol 1e-06, chgtol 1e-18 | 9.9491 (0.0002) | 3.5910 (0.0001) | 23.4088 (0.0006) | 0.00025 (cycle 29) | 65343 | 129.5 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-18 | 9.9491 (0.0002) | 3.5910 (0.0001) | 23.4093 (0.0012) | 0.00030 (cycle 13) | 52920 | 101.7 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 50 ps, reltol 3e-06, chgtol 1e-18 | 9.9490 (0.0002) | 3.5910 (0.0001) | 23.4032 (0.0049) | 0.00038 (cycle 34) | 46564 | 91.5 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 50 ps, reltol 1e-06, chgtol 1e-17 | 9.9488 (0.0001) | 3.5910 (0.0000) | 23.4090 (0.0008) | 0.00035 (cycle 32) | 52484 | 99.6 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 197.4438 | 378.7996 | 99.9999 | | 156744 | 77.5 | |
| sg13g2_xor2_1 | typ_1p20V_25C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 197.4448 (0.0010) | 378.7999 (0.0004) | 99.9999 (0.0000) | 0.00017 (cycle 25) | 307452 | 150.2 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-18 | 197.4437 (0.0001) | 378.7993 (0.0003) | 99.9999 (0.0000) | 0.00004 (cycle 25) | 11827 | 9.4 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 100 ps, reltol 1e-06, chgtol 1e-18 | 197.4434 (0.0004) | 378.7989 (0.0007) | 99.9999 (0.0000) | 0.00010 (cycle 32) | 11003 | 9.1 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 197.4434 (0.0004) | 378.7991 (0.0005) | 99.9999 (0.0000) | 0.00018 (cycle 41) | 9844 | 7.9 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 50 ps, reltol 3e-06, chgtol 1e-18 | 197.4429 (0.0009) | 378.7987 (0.0008) | 99.9999 (0.0000) | 0.00030 (cycle 41) | 8871 | 6.9 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-17 | 197.4437 (0.0001) | 378.7993 (0.0003) | 99.9999 (0.0000) | 0.00014 (cycle 25) | 9534 | 8.1 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.5844 | 0.2150 | 1.7529 | | 170352 | 307.4 | |
| uf_dp2li_or2_1 | typ_1p20V_25C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.5845 (0.0000) | 0.2150 (0.0000) | 1.7528 (0.0001) | 0.00007 (cycle 23) | 314778 | 535.1 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.5843 (0.0001) | 0.2150 (0.0000) | 1.7530 (0.0001) | 0.00016 (cycle 5) | 63833 | 154.1 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 100 ps, reltol 1e-06, chgtol 1e-18 | 0.5844 (0.0000) | 0.2150 (0.0000) | 1.7530 (0.0000) | 0.00018 (cycle 30) | 63520 | 152.5 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.5846 (0.0002) | 0.2151 (0.0000) | 1.7533 (0.0004) | 0.00028 (cycle 5) | 51490 | 123.2 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.5846 (0.0002) | 0.2151 (0.0000) | 1.7535 (0.0006) | 0.00039 (cycle 11) | 45421 | 115.4 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-17 | 0.5845 (0.0001) | 0.2150 (0.0000) | 1.7530 (0.0001) | 0.00023 (cycle 3) | 52145 | 126.7 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.6392 | 0.2263 | 0.7324 | | 163439 | 304.7 | |
| uf_dp2li_or2_1 | slow_1p08V_125C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.6392 (0.0000) | 0.2263 (0.0000) | 0.7324 (0.0000) | 0.00003 (cycle 7) | 313356 | 567.8 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.6392 (0.0000) | 0.2263 (0.0000) | 0.7328 (0.0004) | 0.00012 (cycle 20) | 60399 | 148.7 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 100 ps, reltol 1e-06, chgtol 1e-18 | 0.6393 (0.0001) | 0.2264 (0.0000) | 0.7329 (0.0005) | 0.00012 (cycle 17) | 60300 | 139.0 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.6391 (0.0002) | 0.2263 (0.0001) | 0.7343 (0.0019) | 0.00018 (cycle 17) | 49044 | 119.0 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.6393 (0.0001) | 0.2264 (0.0000) | 0.7319 (0.0005) | 0.00022 (cycle 17) | 43294 | 107.8 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 50 ps, reltol 1e-06, chgtol 1e-17 | 0.6393 (0.0000) | 0.2263 (0.0000) | 0.7336 (0.0012) | 0.00014 (cycle 38) | 49976 | 121.0 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.4932 | 0.2090 | 3.2490 | | 178889 | 323.8 | |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.4932 (0.0000) | 0.2090 (0.0000) | 3.2463 (0.0027) | 0.00017 (cycle 6) | 317254 | 526.4 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.4932 (0.0000) | 0.2090 (0.0000) | 3.2495 (0.0006) | 0.00017 (cycle 11) | 65742 | 162.7 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 100 ps, reltol 1e-06, chgtol 1e-18 | 0.4934 (0.0002) | 0.2090 (0.0000) | 3.2497 (0.0007) | 0.00021 (cycle 6) | 65293 | 152.3 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.4932 (0.0000) | 0.2089 (0.0001) | 3.2490 (0.0000) | 0.00040 (cycle 23) | 52853 | 131.8 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.4936 (0.0004) | 0.2091 (0.0001) | 3.2575 (0.0086) | 0.00074 (cycle 11) | 46402 | 114.1 | ncd_pct moved 0.0086 points |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 50 ps, reltol 1e-06, chgtol 1e-17 | 0.4940 (0.0008) | 0.2090 (0.0000) | 3.2443 (0.0046) | 0.00025 (cycle 5) | 53432 | 128.8 | yes |

| settings | CPU (s), every run | share of the reference's | within everywhere |
|---|---|---|---|
| 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 1525.3 | 1.00 | |
| 50 ps, reltol 1e-06, chgtol 1e-18 | 721.7 | 0.47 | yes |
| 100 ps, reltol 1e-06, chgtol 1e-18 | 703.7 | 0.46 | yes |
| 50 ps, reltol 2e-06, chgtol 1e-18 | 582.1 | 0.38 | yes |
| 50 ps, reltol 3e-06, chgtol 1e-18 | 522.3 | 0.34 | no |
| 50 ps, reltol 1e-06, chgtol 1e-17 | 582.1 | 0.38 | yes |

At that commit the bench ran at reltol 1e-6. Of the settings studied, two meet every tolerance on every row at the least CPU, 0.38 times the reference's (582.1 s each over the seven rows): reltol 2e-6 with chgtol 1e-18, and reltol 1e-6 with chgtol 1e-17. The bench takes reltol 2e-6 with chgtol 1e-18, whose largest move is 0.0019 points of NCD (the improved OR at slow_1p08V_125C) against 0.0046 for the other (the improved OR at fast_1p32V_m40C). reltol 3e-6, the bench's setting before the improved OR was studied, moves that cell's NCD at fast_1p32V_m40C by 0.0086 points. Only the five settings in the table were tried, so a cheaper setting that meets the tolerances may exist; CANDIDATES now holds the neighbours of the chosen one for the next study.

An earlier run of the same command at commit 9c156ea, without the improved OR, had chosen reltol 3e-6. The kit XOR's NED is near 197 % because one of its cycles returns charge to VDD, so 0.002 points there is a relative change of 1e-5.

### The improved XOR

The XOR was studied at all three corners before its rows were read, on its 58-site layout of commit 42478ad, whose extracted netlist has SHA-256 8c9c343b624da2ea67c96938fd8c1d1a9959870da5e20c6395495eed70dae09e:

    make step-study STEP_STUDY="uf_dp2li_xor2_1:typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C"

The 21 runs took 36.4 CPU-minutes, eight at a time, in about 7 minutes of wall time.

| cell | corner | settings | ned_pct | nsd_pct | ncd_pct | largest abs dE (fJ) | time points | CPU (s) | within |
|---|---|---|---|---|---|---|---|---|---|
| uf_dp2li_xor2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.2652 | 0.1144 | 2.8659 | | 170493 | 153.7 | |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.2652 (0.0000) | 0.1144 (0.0000) | 2.8654 (0.0004) | 0.00009 (cycle 23) | 314727 | 260.5 | yes |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.2653 (0.0000) | 0.1144 (0.0000) | 2.8656 (0.0003) | 0.00034 (cycle 11) | 51326 | 64.7 | yes |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 100 ps, reltol 2e-06, chgtol 1e-18 | 0.2650 (0.0002) | 0.1145 (0.0001) | 2.8647 (0.0012) | 0.00034 (cycle 23) | 51019 | 69.3 | yes |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.2652 (0.0000) | 0.1144 (0.0000) | 2.8658 (0.0001) | 0.00020 (cycle 17) | 63519 | 68.2 | yes |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.2654 (0.0002) | 0.1143 (0.0001) | 2.8657 (0.0001) | 0.00044 (cycle 5) | 45231 | 51.3 | yes |
| uf_dp2li_xor2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-17 | 0.2651 (0.0001) | 0.1144 (0.0000) | 2.8660 (0.0002) | 0.00038 (cycle 23) | 41656 | 54.3 | yes |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.3001 | 0.1162 | 1.3254 | | 163551 | 156.5 | |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.3001 (0.0000) | 0.1162 (0.0000) | 1.3254 (0.0000) | 0.00003 (cycle 31) | 313368 | 275.1 | yes |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.3001 (0.0000) | 0.1162 (0.0000) | 1.3288 (0.0035) | 0.00016 (cycle 16) | 48707 | 59.2 | yes |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 100 ps, reltol 2e-06, chgtol 1e-18 | 0.3000 (0.0001) | 0.1162 (0.0001) | 1.3291 (0.0038) | 0.00018 (cycle 14) | 48553 | 55.3 | yes |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.3001 (0.0001) | 0.1162 (0.0000) | 1.3243 (0.0011) | 0.00012 (cycle 34) | 59996 | 64.5 | yes |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.3001 (0.0000) | 0.1162 (0.0000) | 1.3143 (0.0110) | 0.00019 (cycle 35) | 42986 | 51.1 | ncd_pct moved 0.0110 points |
| uf_dp2li_xor2_1 | slow_1p08V_125C | 50 ps, reltol 2e-06, chgtol 1e-17 | 0.3001 (0.0000) | 0.1162 (0.0000) | 1.3305 (0.0052) | 0.00022 (cycle 13) | 39969 | 56.7 | ncd_pct moved 0.0052 points |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.2896 | 0.1196 | 3.8549 | | 178556 | 162.7 | |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 0.3125 ps, reltol 1e-06, chgtol 1e-18 (reference halved) | 0.2896 (0.0000) | 0.1196 (0.0000) | 3.8578 (0.0030) | 0.00017 (cycle 11) | 317067 | 252.7 | yes |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.2896 (0.0000) | 0.1196 (0.0000) | 3.8571 (0.0023) | 0.00044 (cycle 29) | 52403 | 66.2 | yes |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 100 ps, reltol 2e-06, chgtol 1e-18 | 0.2898 (0.0002) | 0.1196 (0.0001) | 3.8670 (0.0122) | 0.00041 (cycle 12) | 52002 | 61.6 | ncd_pct moved 0.0122 points |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 50 ps, reltol 1e-06, chgtol 1e-18 | 0.2894 (0.0001) | 0.1196 (0.0000) | 3.8561 (0.0013) | 0.00018 (cycle 20) | 65243 | 72.5 | yes |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 50 ps, reltol 3e-06, chgtol 1e-18 | 0.2896 (0.0000) | 0.1196 (0.0000) | 3.8480 (0.0069) | 0.00056 (cycle 23) | 46080 | 65.4 | ncd_pct moved 0.0069 points |
| uf_dp2li_xor2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-17 | 0.2895 (0.0001) | 0.1194 (0.0001) | 3.8576 (0.0027) | 0.00046 (cycle 5) | 42609 | 61.7 | yes |

| settings | CPU (s), every run | share of the reference's | within everywhere |
|---|---|---|---|
| 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 473.0 | 1.00 | |
| 50 ps, reltol 2e-06, chgtol 1e-18 | 190.1 | 0.40 | yes |
| 100 ps, reltol 2e-06, chgtol 1e-18 | 186.2 | 0.39 | no |
| 50 ps, reltol 1e-06, chgtol 1e-18 | 205.2 | 0.43 | yes |
| 50 ps, reltol 3e-06, chgtol 1e-18 | 167.8 | 0.35 | no |
| 50 ps, reltol 2e-06, chgtol 1e-17 | 172.7 | 0.37 | no |

The bench's settings meet every tolerance on the XOR at every corner and are the cheapest that do. Their largest move is 0.0035 points of NCD at slow_1p08V_125C. As on the improved OR, NCD is the figure that settles last: reltol 3e-6 moves it by 0.0110 points at slow_1p08V_125C, and a 100 ps step limit by 0.0122 points at fast_1p32V_m40C.

### Against the old step limit

The bench used a 1.25 ps step limit at ngspice's default tolerances before these settings (project finding F1). That setting was held to the same reference with

    .venv/bin/python -m uf.step_study uf_dp2lp_or2_1:typ_1p20V_25C,fast_1p32V_m40C sg13g2_xor2_1:typ_1p20V_25C \
        uf_dp2li_or2_1:typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C --candidate 1.25e-12,1e-3,1e-14 --out build/step_study_125

at commit c760766 (93.2 CPU-minutes, 16.9 minutes of wall time). The rows of the reference halved are left out below; every one was within the tolerances.

| cell | corner | settings | ned_pct | nsd_pct | ncd_pct | largest abs dE (fJ) | time points | CPU (s) | within |
|---|---|---|---|---|---|---|---|---|---|
| uf_dp2lp_or2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 10.2135 | 3.7031 | 24.7257 | | 171700 | 241.2 | |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 10.2137 (0.0002) | 3.7032 (0.0001) | 24.7273 (0.0015) | 0.00015 (cycle 24) | 51832 | 97.5 | yes |
| uf_dp2lp_or2_1 | typ_1p20V_25C | 1.25 ps | 10.2138 (0.0002) | 3.7032 (0.0001) | 24.7513 (0.0256) | 0.00033 (cycle 17) | 76956 | 94.1 | ncd_pct moved 0.0256 points |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 9.9489 | 3.5910 | 23.4081 | | 180755 | 254.9 | |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-18 | 9.9491 (0.0002) | 3.5910 (0.0001) | 23.4093 (0.0012) | 0.00030 (cycle 13) | 52920 | 102.1 | yes |
| uf_dp2lp_or2_1 | fast_1p32V_m40C | 1.25 ps | 9.9490 (0.0001) | 3.5910 (0.0001) | 23.3885 (0.0196) | 0.00136 (cycle 1) | 76956 | 92.3 | ncd_pct moved 0.0196 points; E of cycle 1 moved 0.00136 fJ |
| sg13g2_xor2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 197.4438 | 378.7996 | 99.9999 | | 156744 | 75.7 | |
| sg13g2_xor2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 197.4434 (0.0004) | 378.7991 (0.0005) | 99.9999 (0.0000) | 0.00018 (cycle 41) | 9844 | 7.3 | yes |
| sg13g2_xor2_1 | typ_1p20V_25C | 1.25 ps | 197.4600 (0.0162) | 378.8123 (0.0128) | 99.9999 (0.0000) | 0.00130 (cycle 25) | 76464 | 32.3 | ned_pct moved 0.0162 points; nsd_pct moved 0.0128 points; E of cycle 25 moved 0.00130 fJ |
| uf_dp2li_or2_1 | typ_1p20V_25C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.5844 | 0.2150 | 1.7529 | | 170352 | 299.3 | |
| uf_dp2li_or2_1 | typ_1p20V_25C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.5846 (0.0002) | 0.2151 (0.0000) | 1.7533 (0.0004) | 0.00028 (cycle 5) | 51490 | 126.3 | yes |
| uf_dp2li_or2_1 | typ_1p20V_25C | 1.25 ps | 0.5845 (0.0001) | 0.2151 (0.0000) | 1.7459 (0.0070) | 0.00034 (cycle 34) | 76956 | 104.0 | ncd_pct moved 0.0070 points |
| uf_dp2li_or2_1 | slow_1p08V_125C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.6392 | 0.2263 | 0.7324 | | 163439 | 296.7 | |
| uf_dp2li_or2_1 | slow_1p08V_125C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.6391 (0.0002) | 0.2263 (0.0001) | 0.7343 (0.0019) | 0.00018 (cycle 17) | 49044 | 116.3 | yes |
| uf_dp2li_or2_1 | slow_1p08V_125C | 1.25 ps | 0.6393 (0.0000) | 0.2263 (0.0000) | 0.7409 (0.0085) | 0.00008 (cycle 17) | 76956 | 105.7 | ncd_pct moved 0.0085 points |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 0.4932 | 0.2090 | 3.2490 | | 178889 | 311.5 | |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 50 ps, reltol 2e-06, chgtol 1e-18 | 0.4932 (0.0000) | 0.2089 (0.0001) | 3.2490 (0.0000) | 0.00040 (cycle 23) | 52853 | 120.3 | yes |
| uf_dp2li_or2_1 | fast_1p32V_m40C | 1.25 ps | 0.4935 (0.0003) | 0.2090 (0.0000) | 3.2292 (0.0197) | 0.00139 (cycle 7) | 76956 | 117.2 | ncd_pct moved 0.0197 points; E of cycle 7 moved 0.00139 fJ |

| settings | CPU (s), every run | share of the reference's | within everywhere |
|---|---|---|---|
| 0.625 ps, reltol 1e-06, chgtol 1e-18 (reference) | 1479.3 | 1.00 | |
| 50 ps, reltol 2e-06, chgtol 1e-18 | 569.7 | 0.39 | yes |
| 1.25 ps | 545.7 | 0.37 | no |

The 1.25 ps bench missed the tolerances on every row: it moved NCD by 0.007 to 0.026 points, the kit XOR's NED by 0.016 points, and single cycles' E by up to 0.0014 fJ. The bench's settings meet them for 4 % more CPU over the six rows (569.7 against 545.7 s). No setting studied meets the tolerances at half the old bench's cost, which the repairs issue asked for (m1:bench_half_cost in signoff/pending).

## Check in CI

A whole study costs more than half an hour of CPU, so CI runs a short one. tests/test_bench.py runs the published OR at typ_1p20V_25C for the first hold value's cycles only (four with both pairs together, then one with each pair leading: six cycles), once at the bench's settings and once at the reference settings. It fails when any cycle's E moves by more than 0.001 fJ, or the union NED, NSD or NCD over those cycles by more than 0.002, 0.002 or 0.005 points. A leading condition holds one cycle here, too few for a spread, so the bounded figures within each condition cannot be compared on six cycles. The two runs and a whole run of the kit XOR at the bench's settings start together.

| figure over cycles 1 to 6 | reference | bench | moved |
|---|---|---|---|
| ned_union_pct | 2.7349 | 2.7350 | 0.0001 |
| nsd_union_pct | 1.0273 | 1.0274 | 0.0000 |
| ncd_union_pct | 3.4225 | 3.4223 | 0.0001 |

These come from `.venv/bin/python -m pytest -q -s tests/test_bench.py -k settings_against` at commit 07063f1, in which no cycle's E moved by more than 0.00011 fJ. The run of the first cycles is the `count` argument of `uf.bench.run`, which signoff never passes, so signoff always sees the whole bench.

## Earlier step limit (project finding F1)

Before these settings, the bench used ngspice's default tolerances and a step limit of 1.25 ps, settled by halving it on the extracted uf_dp2lp_or2_1 at typ_1p20V_25C until NED and NCD moved by less than 0.02 points. The table below comes from `.venv/bin/python -m uf.bench uf_dp2lp_or2_1 --halve` at commit 6f4cac7, with the six steps side by side (the option has since been removed).

| step limit (ps) | ned_pct | ncd_pct |
|---|---|---|
| 10 | 8.4274 | 40.8622 |
| 5 | 8.3577 | 40.0189 |
| 2.5 | 8.3440 | 39.8849 |
| 1.25 | 8.3432 | 39.8587 |
| 0.625 | 8.3431 | 39.8453 |
| 0.3125 | 8.3444 | 39.8442 |

NED settled by 2.5 ps, but the peak current of NCD kept moving, and 1.25 ps was the first step that moved both figures by less than 0.02 points against half of it. Because the default chgtol kept the truncation-error control idle, every run took as many steps as its step limit allowed.

## Cost

ngspice's time for one bench run at the bench's settings, from the command logs of `signoff run signoff/uf_r1.toml` at commit 07063f1 (build/signoff/uf_r1/spec/bal_<cell>/<corner>/command.log), with signoff running the twelve benches and the layout benches side by side on eight cores:

| cell | cycles | time points, typical | typ_1p20V_25C CPU (s) | slow_1p08V_125C CPU (s) | fast_1p32V_m40C CPU (s) |
|---|---|---|---|---|---|
| uf_dp2lp_or2_1 | 41 | 51832 | 103.5 | 99.9 | 108.5 |
| uf_dp2li_or2_1 | 41 | 51490 | 133.2 | 126.0 | 135.1 |
| sg13g2_xor2_1 | 41 | 9844 | 8.5 | 7.8 | 8.0 |
| sg13g2_xnor2_1 | 41 | 9624 | 8.4 | 7.8 | 8.1 |

The improved XOR, from the command logs of `make signoff` at commit bd0c7cc, with the fifteen benches side by side on eight cores, took 79.0, 71.7 and 71.2 s of CPU at typical, slow and fast for 51326, 48707 and 52403 time points. It costs less than the improved OR although it has the same devices and nodes, because that run shared the cores with fewer other jobs.

Wall time ran 10 to 30 % above CPU time there, because the runs shared the cores with signoff's other work. At the 1.25 ps step limit of F1 the published OR took about 100 s of CPU a corner on the 54-site layout, and each kit reference about 38 s. So the dual-rail benches cost about what they did at 1.25 ps, not half: the settings that would halve them (reltol 1e-5, or 3e-6 before the improved OR was studied) miss the tolerances at fast_1p32V_m40C, and the tolerances are now 0.002 points where F1 allowed 0.02. The kit references cost a fifth of what they did, because a static CMOS gate lets the step control take long steps wherever its inputs hold.

## Results of uf_dp2li_or2_1

The improved OR was benched on the netlist that `make extract` wrote from the 60-site layout of commit 79e8a7f (SHA-256 99e5f6dcc3c46c74af84351b05ef1a0e280ffbc59df5d6b425c66b6adc1ef426), with `.venv/bin/python -m uf.bench uf_dp2li_or2_1 --corner <corner>` at that commit, the three corners side by side. The bench ran at its SETTINGS (step limit 50 ps, reltol 3e-6, chgtol 1e-18 C, trtol 7, abstol 1e-12 A, vntol 1e-6 V) and took 43294 to 46402 time points a corner. Each bounded figure is the worst within one arrival condition, and the union figures and arrival_pct stand beside them.

| figure | limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| ned_pct | 1 | 0.5846 | 0.6393 | 0.4936 |
| nsd_pct | 0.3 | 0.2151 | 0.2264 | 0.2091 |
| ncd_pct | 5 | 1.7535 | 0.7319 | 3.2575 |
| delay_spread_pct | 10 | 2.7852 | 2.6715 | 2.5421 |
| precharge_spread_pct | 10 | 0.4482 | 0.2030 | 0.8771 |
| skew_eval_ps | 15 | 3.3528 | 5.5245 | 2.1968 |
| skew_pre_ps | 15 | 0.3814 | 0.2184 | 0.5862 |
| precharge_violations | 0 | 0 | 0 | 0 |
| one_rail_violations | 0 | 0 | 0 | 0 |
| ned_own_pct | | 0.2658 | 0.2557 | 0.2248 |
| ned_union_pct | | 3.2004 | 3.0030 | 3.1709 |
| nsd_union_pct | | 0.7629 | 0.6167 | 0.8305 |
| ncd_union_pct | | 17.5108 | 16.2992 | 18.4762 |
| delay_spread_union_pct | | 19.3702 | 10.0517 | 30.1865 |
| precharge_spread_union_pct | | 37.5985 | 22.1089 | 57.4195 |
| arrival_pct | | 3.0719 | 2.7899 | 2.8477 |

Every row of the specification is met at every corner. The stretch goal of 0.40 % NED is not. At typical and slow, NED is worst with B leading, between cycle 6 (AB 00) and cycle 24 (AB 11). At fast it is worst with both pairs together, between cycle 25 (AB 00) and cycle 19 (AB 11).

The layout keeps the inner nets apart. B and B_N run on Metal2 over slots 3 and 5 and change slots in the middle, so Metal1 carries only the inner nets and the gates' and sources' short connections to their vias. The extracted netlist holds no coupling between Y1 and Y2, Y1_N and Y2_N, or X and X_N. What remains between inner nets of different roles is X to Y1 and X_N to Y1_N (0.011 fF each, both paid at AB 00), and X to Y2 and X_N to Y2_N (0.010 fF each, both paid at AB 10). A and A_N change lanes in the middle, so that each runs about half its length on each lane. They couple 1.60 and 1.71 fF to VDD and 1.88 and 1.84 fF to VSS.

The table below gives the energies at typ_1p20V_25C (uf/metrics.py on the bench's waves, in fJ). E_in is the sum of the four drivers.

| AB | E, together | E_in, together | E, B leading | E + E_in, B leading |
|---|---|---|---|---|
| 00 | 34.0198 | 57.9449 | 34.4948 | 92.8244 |
| 01 | 33.9611 | 57.9128 | 34.4283 | 92.6942 |
| 10 | 34.0372 | 57.8415 | 34.4636 | 92.7512 |
| 11 | 33.9987 | 57.7966 | 34.4031 | 92.6228 |

With B leading, the values with b = 0 cost 0.13 fJ more than those with b = 1, and those with a = 0 cost 0.07 fJ more than those with a = 1. Most of the spread is in the drivers. Three causes remain:

- B_N's driver draws about 0.07 fJ more than B's at the same a (34.636 against 34.566 fJ at a = 0 with the pairs together). Counted as each driver pays them, twice for an inner net that falls as its rail rises and once for one that holds, B_N's couplings to the inner nets come to 0.06 fF more than B's. Y2_N couples 0.115 fF to B_N where Y2 couples 0.102 fF to B, and Y1 couples 0.288 fF to B_N against 0.269 fF to B. The Y1 figures follow from the lone PMOS gates of the OR half: those of B_N (P10, P2) meet their vias on slot 3, two slots above the NMOS contacts of Y2 and Y1, and those of B (P4, P8) meet theirs on slot 5. The NOR half has B and B_N the other way round, which gives Y1_N 0.287 fF to B against 0.269 fF to B_N, but Y1_N never falls and so weighs half as much.
- Both B drivers draw about 0.08 fJ more at a = 0, because a B rail that rises pays for its coupling to whichever A rail stays low. A couples 0.43 fF to B and B_N together, against 0.33 fF for A_N. A's crossing on slot 4 in the middle lies between the two buses, and A_N has no such piece. From the trial below, a column of slot-4 track between the buses couples about 0.012 fF to each, so the crossing accounts for roughly half of the difference.
- The X to Y1 and X to Y2 couplings above add about 0.03 fJ to AB 00 and to AB 10.

To reach 0.40 %, the buses should change slots inside each Y group, so that both lone gates of a group meet their vias on one slot. A_N should also couple to the buses as A does in the middle, without more coupling to the rails. A trial on the stick of commit 79e8a7f with A_N's two slot-4 tracks one column longer (`track 4 A_N 8 10` and `track 4 A_N 50 52`), extracted and benched at typical as above, raised A_N's driver by 0.19 fJ and NED to 1.07 %. The added metal must therefore take the place of lane rather than add to it.

## Results of uf_dp2li_xor2_1

The improved XOR was benched by `make signoff` at commit bd0c7cc, on its 58-site layout (extracted netlist SHA-256 8c9c343b624da2ea67c96938fd8c1d1a9959870da5e20c6395495eed70dae09e), at the bench's settings (step limit 50 ps, reltol 2e-6, chgtol 1e-18 C, trtol 7, abstol 1e-12 A, vntol 1e-6 V). The figures are those of build/signoff/uf_r1/spec/bal_uf_dp2li_xor2_1/<corner>/command.log, and `.venv/bin/python -m uf.bench uf_dp2li_xor2_1 --corner <corner>` on the same netlist printed the same figures.

| figure | limit | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C |
|---|---|---|---|---|
| ned_pct | 1 | 0.2653 | 0.3001 | 0.2896 |
| nsd_pct | 0.3 | 0.1144 | 0.1162 | 0.1196 |
| ncd_pct | 5 | 2.8656 | 1.3288 | 3.8571 |
| delay_spread_pct | 10 | 2.1591 | 2.1540 | 2.0550 |
| precharge_spread_pct | 10 | 0.3303 | 0.2653 | 0.6897 |
| skew_eval_ps | 15 | 0.1395 | 0.2302 | 0.0913 |
| skew_pre_ps | 15 | 0.0085 | 0.0130 | 0.0053 |
| precharge_violations | 0 | 0 | 0 | 0 |
| one_rail_violations | 0 | 0 | 0 | 0 |
| ned_own_pct | | 0.0772 | 0.0847 | 0.0544 |
| ned_union_pct | | 3.4522 | 3.0707 | 3.3342 |
| ncd_union_pct | | 14.8592 | 14.7143 | 20.0457 |
| arrival_pct | | 3.4251 | 3.0446 | 3.2969 |
| e_mean_fj | | 33.4079 | 27.3242 | 40.4832 |
| delay_mean_ps | | 233.11 | 392.94 | 151.12 |

Every row of the specification is met at every corner, and so is the stretch goal of 0.40 % NED. NED is worst with B leading, between AB 00 and AB 11 at typical and slow and between AB 10 and AB 01 at fast.

The table below gives the energies at typ_1p20V_25C, from uf/metrics.py's cycle windows on the waves of that run, in fJ. E_in is the sum of the four drivers.

| AB | E, together | E_in, together | E, A leading | E + E_in, A leading | E, B leading | E + E_in, B leading |
|---|---|---|---|---|---|---|
| 00 | 33.4206 | 58.6069 | 32.7673 | 91.9091 | 33.9294 | 92.9357 |
| 01 | 33.4247 | 58.5300 | 32.7695 | 91.8344 | 33.9302 | 92.8602 |
| 10 | 33.4240 | 58.5966 | 32.7588 | 91.9056 | 33.9040 | 92.9213 |
| 11 | 33.4280 | 58.5194 | 32.7609 | 91.8306 | 33.9047 | 92.8457 |

The cell's own energy varies by less than 0.01 fJ between values with the pairs together, and by 0.03 fJ with one pair leading. Almost all of the remaining spread is in the drivers:

- The values with b = 0 cost 0.077 fJ more than those with b = 1. B_N's driver draws 34.177 fJ where B's draws 34.099 fJ at a = 0. The halves mirror each other everywhere but in columns 28 to 30, where B_N crosses under B's jog on Metal1 and B stays on Metal2, so B_N carries 0.054 fF more than B (15.025 against 14.971 fF at 0 V), and 0.054 fF at 1.44 V2 is the 0.078 fJ seen. The same crossing gives the layout bench's coupling_mirror_ff of 0.042 fF (B_N to VDD against B to VDD).
- The A pair is not mirrored. A's driver draws 0.06 fJ more than A_N's, and the B drivers draw 0.07 fJ more at a = 0 than at a = 1, so the two nearly cancel. The lanes were set so that they do (design review F11 and F12).

### Drawing the A pair

A mirror-image XOR keeps each rail of the A pair on its own lane, because A and A_N are their own images. The first drawing (the stick of commit 2c4ee91) put A above the PMOS row and A_N below the NMOS row over the whole width. Benched as above, it met NED (0.67 % at typical) but read NCD 12.6, 10.1 and 15.0 % at typical, slow and fast, because A coupled 2.25 fF to VDD through the n-well under its lane and A_N 0.49 fF, and a falling A rail draws that charge from the cell's supply in precharge.

The drawn cell changes the A pair's lanes in each half at N5, P12 and P11. A crosses through its own gates (N5 below, P12 above, joined on slot 4), and A_N crosses on slot 3 between a riser in the empty column 16 and P11's gate. A runs below the NMOS row in the outer columns 8 to 18 and above the PMOS row in the middle, and A_N the other way round, so each rail runs about half its length on each lane. A_N's crossing passes X's contacts, so A has a slot-3 loop on the far side of X (columns 8 to 12) that matches its coupling to X (0.145 fF against 0.155 fF for A_N).

Two drawings of the lanes were compared at typical with the same bench:

| lanes | input_pair_diff_ff | ned_pct | nsd_pct | ncd_pct |
|---|---|---|---|---|
| A_N above from column 9, as drawn | 0.0969 (A over A_N) | 0.2653 | 0.1144 | 2.8656 |
| A_N above from column 8 | 0.0541 (B over B_N; A and A_N within 0.018) | 0.7515 | 0.2908 | 3.0867 |

With A's and A_N's total C brought within 0.018 fF, NED rose to 0.75 %, because a rising rail pays twice for its coupling to an inner net that falls as it rises, and A_N couples 0.096 fF to Y1 where A couples 0.026 fF (A couples 0.060 fF to Y2 where A_N couples 0.002 fF). The XOR is therefore drawn to the bench's NED, and input_pair_diff_ff stays at 0.097 fF, over the 0.07 fF set as its drawing goal (signoff/pending, m1:input_pair_diff_xor).
