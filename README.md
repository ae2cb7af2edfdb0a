# ultraflat-supply

Dual-rail precharge cells for IHP SG13G2 at 1.2 V, drawn, signed off, characterised and routed in a block, and a study of logic styles whose supply current and delay should not depend on data. The study compares, on the full-adder bit (sum, carry and a XOR b), the improved and the published differential pass-transistor precharge logic (DP2L) of "Improved Design of Constant Power Consumption Circuit Based on Differential Pass-transistor Precharge Logic", SABL with domino output inverters from "Circuit Design of Cryptographic Algorithm Using Hybrid MTJ/CMOS and SABL Structure", WDDL, and the kit's CMOS sg13g2_xor2_1 and sg13g2_xnor2_1. The plan is "ultraflat-supply: architecture".

## Set-up

On a fresh machine you run two commands from the project's root:

    make         # the venv, then every view built so far
    make test    # the unit tests (pytest); a run that collects no test fails

Other targets: `make cells` (schematics, GDS and LEF under build/), `make extract` (signoff extract's netlists of the cells and the kit references, for benches run outside signoff), `make views` (copies the built spice and LEF to the committed spice/ and lef/), `make signoff`, `make study` (the study's figure table from the last signoff run), `make step-study` (the bench's simulator settings against a 0.625 ps reference, outside CI, about 170 CPU-minutes, 25 minutes on eight cores), `make clean`. `make test` builds and extracts the cells first, because the bench tests simulate the extracted netlists; it takes about two minutes on two cores. `make lib` and `make block-ned` are not built yet and say so. CI runs `bash .ci/run`, which installs what is missing, runs `make test`, builds the cells, runs signoff (with the balance and layout benches of the three dual-rail cells, the balance benches of the kit references, at three corners, and the planted faults), prints the study table and signoff/pending, and ends with signoff's verdict line.

## Tools

You need these on PATH:

| tool | used for |
|---|---|
| python3.11 (or a python3 of version 3.11 or 3.12) | the venv; the pinned hdl21, ihp-hdl21 and klayout need it |
| GNU make, rsync, patch | the flow and signoff's planted faults |
| ngspice, magic, netgen, klayout | simulation, extraction, LVS, DRC |
| signoff | the project's sign-off command |

make takes python3.11 where it is on PATH, else python3 if its version fits, and stops with a message naming the versions it needs when neither does; `make venv-python` prints the choice, and `make VENV_PYTHON=/path/to/python3.11` overrides it. Hdl21 with ihp-hdl21, KLayout's Python module, numpy and pytest are pinned in pyproject.toml and installed into the project's own venv, `.venv`.

The kit is found at `$PDK_ROOT` (default /opt/pdk), with `PDK=ihp-sg13g2`.

## Sign-off

`make signoff` runs `signoff run signoff/uf_r1.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending, with its reason. signoff/uf_r1.limits.toml is the specification, a locked copy of the shared lock that you never edit.

## Views

| folder | holds | committed |
|---|---|---|
| spice/ | schematic netlist of each cell, from cells/<cell>.py (uf/netlist.py) | yes; signoff's rebuilt check compares it with build/views/spice/ |
| build/gds/ | layout of each cell, from cells/<cell>.stick and cells/<cell>.py (uf/layout/) | no, always built |
| lef/ | abstract of each cell, from its GDS (uf/lef.py) | yes; compared with build/views/lef/ |
| lib/, verilog/ | Liberty and Verilog | not built yet |

## Cell sources

Each cell is two files. cells/<cell>.py holds the Hdl21 module (the only place with device sizes), its ports, the function of each output rail, the legal input states, the precharge condition and the complementary inner node pairs. cells/<cell>.stick is its layout plan: device columns on the 0.48 um site grid, shared diffusion (contacted, or uncontacted between two series gates one site apart), joined gate columns, Metal1 tracks on nine slots, GatPoly lanes above and below the rows, Metal2 straps and pins (doc/stick.md describes each statement). tech/template.py fixes the row from the kit's sg13g2_stdcell and rule table.

## Documents

| document | holds |
|---|---|
| doc/stick.md | the stick file format |
| doc/topology.md | the published and the improved DP2L OR and the improved XOR, device by device, derived from the DP2L study's text, with the topology tests and the schematic screen |
| doc/metrics.md | the balance figures (NED, NSD, NCD, delays, skews, spreads, rail invariants), their units and definitions, and `python -m uf.metrics` |
| doc/bench.md | the balance bench: testbench, how to run it, the simulator settings and their study |
| doc/checks.md | the layout bench: cap_ratio from small-signal capacitance, size classes, the static sum, coupling_mirror_ff and input_pair_diff_ff |
| doc/study.md | the study's figures per cell and corner, beside the documents' own |
| doc/design_review.rst | the review findings, each with its severity, fix, covering test or run, and state |

## Milestone 1

| cell | state |
|---|---|
| uf_dp2lp_or2_1 | built |
| uf_dp2li_or2_1 | built |
| uf_dp2li_xor2_1 | built |
| uf_dr_dff_1 | not built yet |

signoff/pending lists every open item: each unmet figure and failing check, and each cell, block and row of later releases not built yet. CI (`bash .ci/run`) prints it and ends with signoff's verdict line.
