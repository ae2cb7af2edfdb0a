# Study of the logic styles

The study compares how strongly the supply current and the delay of each logic style depend on the data, on the full-adder bit, in IHP SG13G2 at 1.2 V. Every figure comes from the balance bench (uf/bench.py) on the netlist that `signoff extract` writes, run by signoff at each of the three corners of the specification, and measured by uf/metrics.py. doc/metrics.md defines each figure.

So far the published DP2L OR (uf_dp2lp_or2_1) and the kit's single-rail CMOS sg13g2_xor2_1 and sg13g2_xnor2_1 are benched. The improved DP2L cells, SABL and WDDL join as they are built.

## Figures

<!-- figures: begin -->
Not generated yet: run `make signoff`, then `python -m uf.study --write`.
<!-- figures: end -->

The documents' figures come from other nodes and, for the PRESENT-80 paper, from a whole cipher rather than one gate. They are printed beside the project's figures and are never used as pass marks.

## Bench conditions

| condition | value |
|---|---|
| cycle | 2.3 ns, evaluation in the first half, precharge in the second |
| sequence | opening precharge half-cycle, then the hold part (each value 4 cycles together, then 1 cycle with each pair leading by 60 ps) and the history part (de Bruijn order), 41 cycles for two input pairs |
| drivers | ideal 50 ps ramps into a kit sg13g2_buf_1 per input rail, each on its own supply |
| loads | a kit sg13g2_inv_1 per output rail, each on its own supply |
| step limit | 5 ps, settled by halving on uf_dp2lp_or2_1 at typ_1p20V_25C |
| netlist | signoff extract's, with wiring capacitance |

The single-rail references are driven alike, except that their inputs hold their value from one cycle to the next, as in a CMOS datapath. A cycle whose value repeats therefore draws almost nothing, and a cycle in which both inputs rise while the output stays low can return charge to VDD (E below zero), because the PMOS channels give their charge back to the supply.

## Reading the figures

The published DP2L OR draws about ten times the energy of the kit's XOR per cycle and takes 6.7 times its area, and it is about 2.5 times slower. Its energy depends on the data far less than that of the CMOS cells, but it does not meet the bars that the specification sets for the improved cells (NED 1 %, NSD 0.3 %, NCD 5 %, spreads 10 %). Its worst energy cycle is one with the B pair leading, which a bench that switches every pair at once never shows. The charge drawn through its inputs adds to the spread, so ned_pct with input charge exceeds the cell's own figure at every corner.

The CMOS references' NED exceeds 100 %, because Emin is at or below zero in the held cycles. Their NSD and NCD are of the same order. These are the figures of a style that makes no attempt at constant power, as expected.

Floating precharged nodes of the published OR rise above VDD when gates beside them rise, as the inner node range shows. The improved cell (uf_dp2li_or2_1) is meant to remove the data dependence of the published cell. Its figures will be entered here when it is built.
