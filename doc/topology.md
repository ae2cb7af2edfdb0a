# Topology of the DP2L cells (uf_dp2lp_or2_1, uf_dp2li_or2_1, uf_dp2li_xor2_1)

Source: the DP2L study, *Improved Design of Constant Power Consumption Circuit Based on Differential Pass-transistor Precharge Logic* (Yao Maoqun, Li Conghui; Journal of Electronics & Information Technology, 2021), sections 2 to 5, read in the original. The published cell comes first, then the improved cell of section 4, which keeps every NMOS and the inverter of the published one. Its figures 1, 2 and 4 are not in the copy, so every terminal below comes from the text or is a choice, and each is marked as one or the other. The text is cited in English translation.

The derivation below is switch-level reasoning on the netlist; the section "The topology test" at the end gives the simulation that checks it. Every set and every node state is derived by that reasoning: an NMOS with its gate at 1 and a PMOS with its gate at 0 is "gate-on"; whether it then carries charge depends on its terminals.

## Names

| study | project |
|---|---|
| a, ā, b, b̄ | A, A_N, B, B_N |
| q, q̄ | Q, Q_N |
| N1 to N6, P1 to P6 (P1 to P12 in the improved cell), inverter | N1 to N6, P1 to P12, INV_P, INV_N; suffix _N in the NOR half |
| (no net names) | X: inverter input; Y1: node below N5; Y2: node below N6; m1, m3, m5 (and m7, m9, m11 in the improved cell): middle nodes of the precharge stacks |

## What the text fixes

| # | section | what the text says, in translation |
|---|---|---|
| T1 | 2 | the six PMOS P1 to P6 do the precharge |
| T2 | 2 | N5 and N6 realise the logic; in evaluation one of the two turns on and forms a path from an input to the inverter |
| T3 | 2 | the remaining NMOS N1 to N4 mainly remove early propagation |
| T4 | 2 | the inverter drives the output load |
| T5 | 2 | in precharge all PMOS are on, and VDD through the inverter gives a low output |
| T6 | 2 | with a=b=1: N2, N4, N5 turn on; N1, N3, N6 stay off |
| T7 | 2 | only N2, N5 and the inverter form the one path; it carries the b̄ value at N2 to the inverter; q = 1 |
| T8 | 2 | other functions need only replace the two input signals of the leftmost column |
| T9 | 2 | the dual-rail OR is an OR half and a NOR half; the OR output drives q, the NOR output q̄ |
| T10 | 3 | a=b=1: N2, N5 conduct, P2, P6 conduct; since P1, P5 are off, the circuit discharges only N2 and N5 |
| T11 | 3 | a=b=0: N3, N6 conduct, P3, P5 conduct; the circuit discharges these four |
| T12 | 3 | (figure 3(a), a=b=0) the output does not switch, so the supply current is very small |
| T13 | 4 | improved cell: a=b=1: N2, N5, P3, P11; a=b=0: N3, N6, P5, P9 |
| T14 | 4 | all PMOS of one size, all NMOS of one size |
| T15 | 4 | improved cell: both examples discharge four transistors, so the number of transistors that switch in evaluation does not depend on the input; in precharge every PMOS is on, so that number is constant too |
| T16 | 4 | the improved dual-rail OR is the improved OR half with the improved NOR half, built as in figure 2 |
| T17 | 5 | tables 1 to 3: NED 33.05 % for the published single-rail OR, 25.58 % for the improved single-rail OR, 0.40 % for the improved dual-rail OR |

## OR half, device by device

Output Q = NOT X. X falls (Q rises) when a+b = 1, once both pairs have evaluated.

| device | d | g | s | role | ground |
|---|---|---|---|---|---|
| N5 | X | A | Y1 | logic: joins X to the a=1 branch | T2, T6, T7: on at a=b=1 and on the path to the inverter, so gated by a true rail and in series between X and N2 |
| N6 | X | A_N | Y2 | logic: joins X to the a=0 branch | T2, T6: off at a=b=1, so gated by a complement rail; one of N5/N6 conducts in evaluation, so they share one pair |
| N1 | Y1 | B_N | B | passes 0 to Y1 when b=0 | gate: T6 (off at a=b=1). Source: not named; chosen by the pass rule below |
| N2 | Y1 | B | B_N | passes 0 to Y1 when b=1 | gate: T6 (on at a=b=1). Drain Y1: T7 (N2, N5 form the path). Source B_N: T7 (the path carries b̄ from N2) |
| N3 | Y2 | B_N | B_N | holds Y2 at 1 when b=0 | gate: T6 (off at a=b=1). Source: not named; chosen by the pass rule |
| N4 | Y2 | B | B_N | passes 0 to Y2 when b=1 | gate: T6 (on at a=b=1); on but off the path (T7), so on the N6 side. Source: not named; chosen by the pass rule |
| P5 | m5 | A | VDD | precharges X, VDD side | T5 (all PMOS gated by input rails); T10 (off at a=b=1: true rail); T11 (on at a=b=0) |
| P6 | X | A_N | m5 | precharges X, node side | T10 (on at a=b=1: complement rail) |
| P1 | m1 | B | VDD | precharges Y1, VDD side | T10 (off at a=b=1: true rail) |
| P2 | Y1 | B_N | m1 | precharges Y1, node side | T10 (on at a=b=1: complement rail) |
| P3 | m3 | B | VDD | precharges Y2, VDD side | T11 (on at a=b=0: true rail) |
| P4 | Y2 | B_N | m3 | precharges Y2, node side | not named; the complement rail by the stack pattern |
| INV_P | Q | X | VDD | output driver | T4 |
| INV_N | Q | X | VSS | output driver | T4 |

Choices the text leaves open:

1. **Which pair gates which devices.** The worked examples use a=b=1 and a=b=0, where both pairs read alike, so they fix only whether a device sits on a true or a complement rail. The pair follows from the roles. N1 to N4 stop early propagation (T3), so they must be gated by the pair whose rails feed their sources: were they gated by A, the B rails, at 0 in precharge, would pull Y1 or Y2 low as soon as A evaluated. T7 puts the B pair at the sources (b̄ at N2). So N1 to N4 take the B pair, and N5/N6 the A pair.
2. **The pass rule.** Chosen: a device gated by a rail passes that rail for a 1 and the other rail for a 0. With the gates fixed, the branch values must make X = NOT(a+b): for a=1, Y1 must be 0 for both values of b; for a=0, Y2 must be NOT b. Hence N1 (on at b=0, must pass 0) takes B, N2 (on at b=1, must pass 0) takes B_N (T7 agrees), N3 (on at b=0, must pass 1) takes B_N, N4 (on at b=1, must pass 0) takes B_N. Y1 = 0 and Y2 = B_N once B has evaluated. T8's "two input signals of the leftmost column" fits a column carrying b and b̄; the text does not say which device taps which, so it does not decide the rule.
3. **Consequence of the rule: diode-connected devices.** A device that passes its own gate rail has gate and source on one net: N3 here, N1_N, N2_N and N4_N in the NOR half. It can never pull its node down. It conducts only if the node sags below the rail less one NMOS threshold, and then only up to that level. Its node holds 1 as precharged charge.
4. **Which pair gates each stack.** Chosen: each node's stack takes the pair of the NMOS that can discharge that node (X: A pair; Y1, Y2: B pair). Each stack is then cut by the same pair that opens the node's path to a 0 rail. The text fixes the rail polarity of P1, P2, P3, P5, P6 (T10, T11) but not the pair; P4 is not named at all.
5. **Which PMOS sits on the VDD side.** The text does not say. Chosen: the true-rail device at VDD in all three stacks (P1, P3, P5), the complement-rail device at the node (P2, P4, P6). The gate-on sets of sections 2 and 3 hold for either order, since they depend only on gates. The order decides which middle node shares charge with its node (table in "Charge per input value"). T10's clause "since P1, P5 are off, the circuit discharges only N2 and N5" reads more naturally with P1 and P5 at the node side. In the chosen order P2 and P6 join m1 and m5 to the falling Y1 and X, so m1 and m5 fall to about one PMOS threshold. Swapping the two devices of each stack gives the other reading.

## NOR half

Output Q_N = NOT X_N, X_N = a+b once both pairs have evaluated. The same fourteen devices with suffix _N on X_N, Y1_N, Y2_N, m1_N, m3_N, m5_N, Q_N, and the same gates. The pass rule, applied to X_N = a+b (Y1_N must be 1, Y2_N must be b), gives the other rail of B at every pass source:

| device | d | g | s | passes |
|---|---|---|---|---|
| N1_N | Y1_N | B_N | B_N | 1 at b=0 (diode-connected) |
| N2_N | Y1_N | B | B | 1 at b=1 (diode-connected) |
| N3_N | Y2_N | B_N | B | 0 at b=0 |
| N4_N | Y2_N | B | B | 1 at b=1 (diode-connected) |

uf/styles/dp2l.py holds these terminals for both halves (_LOGIC, _INVERTER, _PUBLISHED_STACKS) and applies the pass rule to the half's function (pass_devices), so the OR half and the NOR half differ only in the four sources it gives. Read against the two tables here, every device agrees, and tests/test_netlist.py compares the netlist with them.

T9 names the two halves and their outputs; the text says nothing else about the NOR half. Swapping Q and Q_N gives the NOR cell (T9's next sentence); swapping input and output rails gives the AND used in the milestone-1 block.

## Node states in evaluation

After both pairs evaluate (legal, complementary inputs). "low" is a full discharge; m nodes fall only to about one PMOS threshold.

| a b | OR half low | NOR half low | Q | Q_N |
|---|---|---|---|---|
| 0 0 | Y1 | Y2_N, X_N | 0 | 1 |
| 0 1 | X, Y1, Y2, m1, m3 | none | 1 | 0 |
| 1 0 | X, Y1, m5 | Y2_N | 1 | 0 |
| 1 1 | X, Y1, Y2, m1, m3, m5 | none | 1 | 0 |

Q = a+b and Q_N = NOT(a+b) in all four rows.

## Check against section 2's example (a=b=1)

A=1, A_N=0, B=1, B_N=0. Gate-on: N5 (A), N2 and N4 (B). Gate-off: N6 (A_N), N1 and N3 (B_N). This is T6 exactly. The path to the inverter is X, N5, Y1, N2, B_N: it carries b̄ = 0 to the inverter, and Q = 1 (T7). N4 is on but joins Y2 to B_N with N6 off, so it is not on the path, as T7 says ("only N2, N5").

## Check against section 3's sets

Gate-on and gate-off sets of the OR half in the chosen topology, against the text's:

| value | text | gate-on, chosen topology | gate-off, chosen topology | agrees |
|---|---|---|---|---|
| a=b=1 | N2, N5 conduct; P2, P6 on; P1, P5 off | N2, N4, N5; P2, P4, P6; INV_P | N1, N3, N6; P1, P3, P5; INV_N | yes: every device the text names on is gate-on, every one it names off is gate-off |
| a=b=0 | N3, N6 conduct; P3, P5 on | N1, N3, N6; P1, P3, P5; INV_N | N2, N4, N5; P2, P4, P6; INV_P | yes, in the same sense |

The text names subsets. It leaves out N4 and P4 at a=b=1 (though T6 names N4 on), and N1 and P1 at a=b=0. An equality of sets cannot hold for any topology that also satisfies section 2.

By charge carried in evaluation, which is what a simulation sees, the chosen topology disagrees with section 3:

- a=b=1: N2, N4, N5 carry the charge of X, Y1 and Y2; P2, P4, P6 carry the charge of m1, m3, m5. T10 says only N2 and N5. N4 and the PMOS are left out.
- a=b=0: X, Y2, B_N, m3 and m5 all stay high (X and Y2 float and are coupled above VDD, see the topology test). N6 (gate A_N = 1, both terminals at VDD) and N3 (gate and source both B_N = 1, drain Y2 at VDD) have no gate-to-source voltage and carry nothing. P3 and P5 are on but m3 and m5 already sit at VDD. Only N1 carries charge, discharging Y1 into B. That N6 carries nothing holds for any topology that meets section 2: at a=b=0 the OR output is 0, so X and the node N6 joins it to must both be high.
- T11's "discharges these four" at a=b=0 conflicts with T12 in the same section, which says the supply current at a=b=0 is very small. The chosen topology agrees with T12: one node, Y1, discharges.

So section 3's sets are read as gate-on sets. Its counts of discharged transistors (two at a=b=1, four at a=b=0) cannot be reproduced from the text's own statements. Its conclusion can be: the charge moved depends on the input value.

## Why the cell waits for every input pair

X has no path to a 0 rail except through N5 or N6, which need A or A_N high. Y1 and Y2 reach 0 only through N1 to N4, which need B or B_N high. While the B pair is at 00, P1 to P4 are all on and hold Y1 and Y2 at VDD, so X stays high even with A evaluated. While the A pair is at 00, N5 and N6 are off and P5, P6 hold X at VDD. Q therefore rises only when a+b = 1 and both pairs have evaluated:

    Q   = (A + B) . (A + A_N) . (B + B_N)
    Q_N = A_N . B_N

A_N . B_N already needs both pairs, so Q_N carries no extra term. This is what N1 to N4 add against early propagation (T3). A plain pass-transistor OR would discharge X through N5 as soon as A = 1.

An earlier B pair does move inner nodes. Y1 always falls; Y2, m1 and m3 fall if b=1, Y2_N if b=0. An earlier A pair moves no node in evaluation: N5 and N6 join X to nodes still held high. The arrival-order row of the project's review table (doc/design_review.rst, case C2) takes this up.

## Every rail is 0 in precharge

In precharge every input rail is 0, so every PMOS of both halves is on (T5). X, Y1, Y2 and X_N, Y1_N, Y2_N charge to VDD; N1 to N6 of both halves are off. Both inverters drive 0: Q = Q_N = 0. Both functions are positive in every rail, so all rails at 0 give 0 on both outputs.

Precharge waits for the A pair. If the B pair falls first while A is still 1, P1 and P2 recharge Y1, and X follows Y1 up through N5 only to about VDD less one NMOS threshold. Q therefore stays partly high, with the output inverter conducting, until the A pair falls and P5 and P6 pull X to VDD. A=0 goes the same way through N6 and Y2. The function gives Q = 0 as soon as one pair is at 00, but the cell reaches it only once the A pair has fallen too. The precharge invariant still holds, because every rail is low once every pair is at 00. The precharge delay depends on which pair falls first and on the data. The logic check (step 7) and the balance bench's cycles with one pair leading (doc/design_review.rst, case C2) can reach this state.

## Exactly one half discharges X

In evaluation, X falls if and only if a+b = 1 (Y1 = 0 behind N5 when a=1; Y2 = NOT b behind N6 when a=0). X_N falls if and only if a+b = 0 (Y1_N = 1; Y2_N = b). Exactly one of X and X_N falls, so exactly one of Q and Q_N rises: the one-rail invariant of the balance bench.

## Charge per input value (dual-rail cell)

From the node table: every evaluation discharges three full-swing nodes, one of X/X_N, Y1, and one of Y2/Y2_N. These are different nets for different values. The partial middle nodes also change with the value:

| a b | middle nodes pulled low, chosen order | middle nodes pulled low, other order (true rail at the node) |
|---|---|---|
| 0 0 | none | m1, m3_N, m5_N |
| 0 1 | m1, m3 | m5 |
| 1 0 | m5 | m1, m3_N |
| 1 1 | m1, m3, m5 | none |

Neither order balances the published cell. That is section 3's point, and the reason for section 4's cell. On the schematic its NED is 15.15 % within one arrival condition (see "Schematic screen" below).

The input rails see equal counts: 4 gates on each of A and A_N; 8 gates and 4 source diffusions on each of B and B_N. Whether the drawn cell loads them alike is measured by the input-charge rule (doc/design_review.rst, case C1): not run yet.

The planted fault that cuts N1's source acts as follows. At a=1, b=0, Y1 keeps its precharge, X stays high and Q stays 0 where the function says 1. signoff's logic check drives that input state.

## The improved cell (uf_dp2li_or2_1)

Section 4 keeps N1 to N6 and the inverter and adds the balancing PMOS P7 to P12, so that every evaluation discharges the same number of transistors (T13, T15). All PMOS share one size and all NMOS another (T14), and the dual-rail cell is the improved OR half with the improved NOR half (T16). The cell below adds to each precharged node X, Y1 and Y2 a second two-PMOS stack in the other gate order. Each of the two middle nodes of a node then follows the node down for one value of the node's pair, so exactly one of them falls whenever the node falls.

### OR half, device by device

Output Q = NOT X, as in the published cell. Only the PMOS differ from it.

| device | d | g | s | role | ground |
|---|---|---|---|---|---|
| N1 to N6 | | | | as published | T13 names N2, N5 at a=b=1 and N3, N6 at a=b=0, as section 3 does |
| P1 | m1 | B | VDD | precharges Y1, VDD side | as published |
| P2 | Y1 | B_N | m1 | precharges Y1, node side | as published |
| P3 | m3 | B_N | VDD | precharges Y2, VDD side | T13: gate-on at a=b=1, so a complement rail. Position: choice 3 |
| P4 | Y2 | B | m3 | precharges Y2, node side | not named; the other rail of the pair |
| P5 | m5 | A | VDD | precharges X, VDD side | T13: gate-on at a=b=0, as published |
| P6 | X | A_N | m5 | precharges X, node side | as published |
| P7 | m7 | B_N | VDD | balances Y1, VDD side | not named; choice 2 |
| P8 | Y1 | B | m7 | balances Y1, node side | not named; choice 2 |
| P9 | m9 | B | VDD | balances Y2, VDD side | T13: gate-on at a=b=0, so a true rail. Node and position: choice 2 |
| P10 | Y2 | B_N | m9 | balances Y2, node side | not named; choice 2 |
| P11 | m11 | A_N | VDD | balances X, VDD side | T13: gate-on at a=b=1, so a complement rail. Node and position: choice 2 |
| P12 | X | A | m11 | balances X, node side | not named; choice 2 |
| INV_P, INV_N | | | | as published | T14 puts them in the one size of their type |

Choices the text leaves open:

1. **Two stacks a node, in opposite gate order.** Twelve PMOS of one size in series pairs, as P1 to P6 are, give two stacks to each of the three nodes. A second stack in the same order as the first would only double the published imbalance (table "Charge per input value" above). In the other order it supplies the middle node that the first stack lacks at the other value of the pair. Each new stack takes the pair of the node's first stack (choice 4 of the published cell), so it is cut by the same pair that opens the node's path to a 0 rail.
2. **Numbering of P7 to P12.** P7 and P8 go to Y1, P9 and P10 to Y2, P11 and P12 to X, the VDD-side device first, in the pattern of P1 to P6. T13 then fixes the gates of P9 (true rail) and P11 (complement rail), and the other device of each stack takes the other rail.
3. **P3 and P4 in the other order.** The published P3 is gate-on at a=b=0 (T11), so it sits on a true rail, and T13 names P3 gate-on at a=b=1, which needs a complement rail. No numbering that keeps the published P3 meets T13. The least change that does is to give P3 the complement rail and P4 the true rail, which keeps every other published device and its terminals. The published Y2 stack reappears as P9 and P10, so for Y2 the balancing stack is P3 and P4 by function and P9 and P10 by name. Figure 4 may renumber more widely. The text does not say.
4. **Names, not circuit.** Choice 1 fixes the circuit up to names: every node has one stack with the true rail at VDD and one with the true rail at the node. The numbering above keeps the published order of P1, P2, P5 and P6 (choice 5 of the published cell) and puts every PMOS that T13 names at the VDD side. The mirror numbering, with the two devices of every stack exchanged, meets T13 equally and puts them all at the node side, where P3 and P11 would carry a middle node's charge at a=b=1. Applied to the published cell as well, it is the other order of its choice 5, which T10's clause on P1 and P5 favours. It was not taken, because it renames the published cell's PMOS, whose netlist, stick and tests use the present names.
5. **Sizes.** The published 0.50 µm by 0.13 µm, one finger, for every PMOS and every NMOS, the inverter included. Nothing in the balance argument needs another size, and the screen below shows a 167 ps mean evaluation delay in a 1.15 ns evaluation half.

The NOR half holds the same twenty devices with suffix _N, the same gates and the published N1_N to N4_N. uf/styles/dp2l.py builds it from _IMPROVED_STACKS and the pass rule for NOR, and cells/uf_dp2li_or2_1.py holds the sizes. A size entry under a device name ("N1", "P7_N") overrides the size of its type for that device alone.

### Node states in evaluation

After both pairs evaluate. "low" is a full discharge, and m nodes fall only to about one PMOS threshold.

| a b | OR half low | NOR half low | Q | Q_N |
|---|---|---|---|---|
| 0 0 | Y1, m7 | X_N, Y2_N, m3_N, m11_N | 0 | 1 |
| 0 1 | X, Y1, Y2, m1, m9, m11 | none | 1 | 0 |
| 1 0 | X, Y1, m5, m7 | Y2_N, m3_N | 1 | 0 |
| 1 1 | X, Y1, Y2, m1, m5, m9 | none | 1 | 0 |

The full-swing nodes are those of the published cell, because the NMOS are. The functions therefore hold unchanged:

    Q   = (A + B) . (A + A_N) . (B + B_N)
    Q_N = A_N . B_N

### Charge per input value (dual-rail cell)

| a b | full-swing nodes low | middle nodes low |
|---|---|---|
| 0 0 | Y1, Y2_N, X_N | m7, m3_N, m11_N |
| 0 1 | Y1, Y2, X | m1, m9, m11 |
| 1 0 | Y1, Y2_N, X | m7, m3_N, m5 |
| 1 1 | Y1, Y2, X | m1, m9, m5 |

Every value discharges three full-swing nodes and three middle nodes, one of each for each role. Y1 falls at every value, with m1 (b=1) or m7 (b=0). Y2 falls with m9 (b=1), and Y2_N with m3_N in its place (b=0). X falls with m5 (a=1) or m11 (a=0, b=1), and X_N with m11_N in its place (a=0, b=0). The balance therefore rests on these nets having equal capacitance: X and X_N, Y2 and Y2_N, m1 and m7, m9 and m3_N, and m5, m11 and m11_N. cells/uf_dp2li_or2_1.py lists them in INNER_PAIRS, beside Y1 and Y1_N, so that the capacitance check covers the middle nodes too. A middle node swings about 0.8 V. In the screen below, removing P7's drain from m7 lowered the cycles with b=0 by 0.46 fJ, so a middle node with its two drains is worth about 0.9 fJ a cycle, and a 5 % mismatch between two middle nodes is about 0.2 % of E.

The single-rail OR half alone is not balanced: it pulls 1, 3, 2 and 3 full-swing nodes low for the four values. Section 5's tables say the same, with NED 25.58 % for the improved single-rail OR against 0.40 % for the dual-rail cell (T17).

The input rails see equal counts in the dual-rail cell: 6 gates on each of A and A_N, 12 gates and 4 source diffusions on each of B and B_N.

### Check against section 4's sets

Gate-on and gate-off sets of the OR half, against T13:

| value | text | gate-on | gate-off | agrees |
|---|---|---|---|---|
| a=b=1 | N2, N5, P3, P11 | N2, N4, N5; P2, P3, P6, P7, P10, P11; INV_P | N1, N3, N6; P1, P4, P5, P8, P9, P12; INV_N | yes |
| a=b=0 | N3, N6, P5, P9 | N1, N3, N6; P1, P4, P5, P8, P9, P12; INV_N | N2, N4, N5; P2, P3, P6, P7, P10, P11; INV_P | yes |

The text names subsets again. Its PMOS are the gate-on devices at the VDD side, less one each time (P7 at a=b=1, P1 at a=b=0), and its NMOS are those of section 3, which leave out N4 and N1.

By charge carried, the reading disagrees with T13 as section 3's does:

- a=b=1: N2, N4 and N5 carry the charge of X, Y1 and Y2, and P2, P6 and P10 that of m1, m5 and m9. P3 and P11 lie between VDD and a middle node held at VDD and carry nothing.
- a=b=0: only Y1 and m7 fall, through N1 and P8. N3, N6, P5 and P9 are gate-on but carry nothing, for the reasons given for section 3. No topology that meets section 2 can do better, because only Y1 of the OR half may fall at a=b=0, so at most one OR-half PMOS can carry charge there.

Over both halves the count is constant, which is what T15 claims. At a=b=0 the NOR half carries through N3_N, N6_N, P4_N and P12_N, and at a=b=1 through none, so six devices carry charge at either value. The NOR half's share is derived here and not simulated, because the topology test measures the OR half only.

### Why the cell still waits for every input pair

Every balancing stack is gated by the pair of the NMOS that discharge its node. While the B pair is at 00, all eight PMOS of Y1 and Y2 are on and hold both nodes at VDD. While the A pair is at 00, all four PMOS of X are on and N5 and N6 are off. The argument of the published cell therefore holds as it stands. A stack conducts only while its own pair is at 00, and then every NMOS that could pull its node down is off, so no partial input state makes a path from VDD to a 0 rail.

### Every rail is 0 in precharge

In precharge every input rail is 0, so all 24 stack PMOS of the cell are on and charge X, Y1, Y2 and every middle node of both halves to VDD. Both inverters drive 0. Precharge waits for the A pair, as in the published cell. If the B pair falls first while A is 1, X follows Y1 up through N5 only to about VDD less one NMOS threshold, so Q stays partly high, with the output inverter conducting, until the A pair falls.

### Dropping one balancing PMOS

Each node keeps one complete stack when any one of P7 to P12 is removed, and one stack is all the published cell has. The cell therefore keeps its function, its precharge and its one-rail output, and only its balance suffers:

| removed | what changes | energy |
|---|---|---|
| a node-side device (P8, P10, P12) | its middle node no longer follows the node | one middle node less at one value of the pair, and one drain less on the node |
| a VDD-side device (P7, P9, P11) | its middle node still follows the node through the node-side device, but floats at the other value of the pair | one drain less on the middle node. At the other value, the node-side device's gate couples the floating middle node above VDD, and VDD refills what it loses in the next precharge |

The coupling in the second row was found in the screen below. Before it, a VDD-side device was expected to cost only its drain and to give a smaller NED than a node-side one. It gives a larger one.

LVS fails on the missing device. The one-rail row does not: the screen gives no precharge and no one-rail violation with P7 or with P8 removed, against NED of 8.62 % and 5.09 % within one arrival condition. signoff's locked fault drop_balancing_pmos_one_rail expects the one-rail row to fail, which this topology does not do. The NED row would fail in both cases.

The drawn cell behaves the same way. tests/faults/drop_balancing_pmos.patch leaves P7 out of the stick, and `signoff run signoff/uf_r1.toml --only faults` at commit 79e8a7f ran the balance bench on that layout: no precharge and no one-rail violation at any corner, with NED at 4.0419 % (typ_1p20V_25C), 3.9377 % (slow_1p08V_125C) and 4.2433 % (fast_1p32V_m40C), against 0.49 % to 0.64 % for the complete drawn cell (doc/bench.md, "Results of uf_dp2li_or2_1"). LVS and the NED row catch the fault, and the one-rail row does not.

### Schematic screen

The balance bench was run on the schematic netlists at typ_1p20V_25C, as a guide to the topology and never as a figure of a row. A schematic has no wiring capacitance, and its device junctions take the model's defaults. Run from the checkout, at commit 69f6b9e:

    .venv/bin/python -m uf.screen uf_dp2li_or2_1
    .venv/bin/python -m uf.screen uf_dp2lp_or2_1
    .venv/bin/python -m uf.screen uf_dp2li_or2_1 --drop P7
    .venv/bin/python -m uf.screen uf_dp2li_or2_1 --drop P8

uf/screen.py joins the continuation lines of spice/<cell>.spice into build/screen/<cell>/<corner>/schematic.spice (less the named device with --drop), writes the corner's header with uf.bench.corner_header and runs uf.bench.run with a step limit of 0.625 ps. ngspice's tolerances stay at their defaults (reltol 1e-3, abstol 1e-12 A, vntol 1e-6 V, chgtol 1e-14 C), so the step limit alone sets accuracy. It prints the bench's figures, whose bounded ones (NED, NSD, NCD and the spreads) are the worst within one arrival condition (together, A leading, B leading), with the union figures beside them (doc/metrics.md).

| netlist | NED (%) | NSD (%) | NCD (%) | E (fJ) | union NED (%) | precharge violations | one-rail violations |
|---|---|---|---|---|---|---|---|
| uf_dp2li_or2_1 | 0.0018 | 0.0008 | 0.0056 | 24.420 to 25.740 | 5.1271 | 0 | 0 |
| uf_dp2lp_or2_1 | 15.1488 | 6.1727 | 13.4036 | 18.793 to 23.394 | 19.6675 | 0 | 0 |
| uf_dp2li_or2_1 less P7 | 8.6199 | 4.2973 | 6.9679 | 23.918 to 26.178 | 13.1915 | 0 | 0 |
| uf_dp2li_or2_1 less P8 | 5.0895 | 2.5684 | 3.0801 | 22.519 to 25.012 | 9.9694 | 0 | 0 |

NED, NSD and NCD are the worst within an arrival condition. The improved cell draws 24.943 fJ together, 24.420 fJ with A leading and 25.740 fJ with B leading, the same at every value to within 0.0005 fJ. In every run, E of cycle 2 from the waves agrees with ngspice's own integral to 0.0001 fJ. Each run took about 220 s of ngspice time on one thread (190 s for the published cell).

Without P7, the values with b=1 draw about 0.87 fJ more than those with b=0, because m7 floats at b=1 and is coupled to 1.48 V by B. Without P8, they draw about 1.2 fJ more, because m7 no longer falls with Y1 at b=0.

## The improved XOR (uf_dp2li_xor2_1)

Section 2 says that other functions need only replace the input signals of the leftmost column (T8). The XOR is built on that ground from the improved OR above: the same N5 and N6, the same twelve stack PMOS a half, the same inverter and the same gates, with the sources of N1 to N4 chosen by the pass rule (choice 2 of the published cell) for the new function. The XOR half drives Q = a XOR b, so X = NOT(a XOR b). The XNOR half drives Q_N, so X_N = a XOR b.

### The pass rule for any function

X reads Y1 through N5 when a=1 and Y2 through N6 when a=0. Once the B pair has evaluated, Y1 must therefore hold NOT f(1, b) and Y2 must hold NOT f(0, b), where f is the half's output. N1 and N3 (gate B_N) conduct at b=0 and N2 and N4 (gate B) at b=1. Each passes its own gate rail where its node must read 1 and the other rail where it must read 0. uf/styles/dp2l.py writes this rule once (pass_devices) and builds every DP2L cell from one description of a half, its function and its stacks. The half on Q_N takes the complement function, so every one of its four sources is the other rail of the half on Q.

| half | Y1 must hold | Y2 must hold | N1 | N2 | N3 | N4 |
|---|---|---|---|---|---|---|
| OR | 0 | NOT b | B | B_N | B_N | B_N |
| NOR | 1 | b | B_N | B | B | B |
| XOR | b | NOT b | B | B | B_N | B_N |
| XNOR | NOT b | b | B_N | B_N | B | B |

Against the OR, only N2 and N2_N change source. tests/test_topology_xor.py checks the four rows of this table against pass_devices.

### XOR half, device by device

| device | d | g | s | role | ground |
|---|---|---|---|---|---|
| N1 | Y1 | B_N | B | passes 0 to Y1 when b=0 | pass rule, as in the OR |
| N2 | Y1 | B | B | holds Y1 at 1 when b=1 (diode-connected) | pass rule: Y1 must read b |
| N3 | Y2 | B_N | B_N | holds Y2 at 1 when b=0 (diode-connected) | pass rule, as in the OR |
| N4 | Y2 | B | B_N | passes 0 to Y2 when b=1 | pass rule, as in the OR |
| N5 | X | A | Y1 | logic: joins X to the a=1 branch | as in the OR (T2) |
| N6 | X | A_N | Y2 | logic: joins X to the a=0 branch | as in the OR (T2) |
| P1 | m1 | B | VDD | precharges Y1, VDD side | as in the improved OR |
| P2 | Y1 | B_N | m1 | precharges Y1, node side | as in the improved OR |
| P3 | m3 | B_N | VDD | precharges Y2, VDD side | as in the improved OR |
| P4 | Y2 | B | m3 | precharges Y2, node side | as in the improved OR |
| P5 | m5 | A | VDD | precharges X, VDD side | as in the improved OR |
| P6 | X | A_N | m5 | precharges X, node side | as in the improved OR |
| P7 | m7 | B_N | VDD | balances Y1, VDD side | as in the improved OR |
| P8 | Y1 | B | m7 | balances Y1, node side | as in the improved OR |
| P9 | m9 | B | VDD | balances Y2, VDD side | as in the improved OR |
| P10 | Y2 | B_N | m9 | balances Y2, node side | as in the improved OR |
| P11 | m11 | A_N | VDD | balances X, VDD side | as in the improved OR |
| P12 | X | A | m11 | balances X, node side | as in the improved OR |
| INV_P | Q | X | VDD | output driver | T4 |
| INV_N | Q | X | VSS | output driver | T4 |

### XNOR half, device by device

The same twenty devices with suffix _N on X, Y1, Y2, Q and the middle nodes, the same gates, and the other rail at every pass source.

| device | d | g | s | role |
|---|---|---|---|---|
| N1_N | Y1_N | B_N | B_N | holds Y1_N at 1 when b=0 (diode-connected) |
| N2_N | Y1_N | B | B_N | passes 0 to Y1_N when b=1 |
| N3_N | Y2_N | B_N | B | passes 0 to Y2_N when b=0 |
| N4_N | Y2_N | B | B | holds Y2_N at 1 when b=1 (diode-connected) |
| N5_N | X_N | A | Y1_N | logic: joins X_N to the a=1 branch |
| N6_N | X_N | A_N | Y2_N | logic: joins X_N to the a=0 branch |
| P1_N, P2_N | m1_N, Y1_N | B, B_N | VDD, m1_N | precharge Y1_N |
| P3_N, P4_N | m3_N, Y2_N | B_N, B | VDD, m3_N | precharge Y2_N |
| P5_N, P6_N | m5_N, X_N | A, A_N | VDD, m5_N | precharge X_N |
| P7_N, P8_N | m7_N, Y1_N | B_N, B | VDD, m7_N | balance Y1_N |
| P9_N, P10_N | m9_N, Y2_N | B, B_N | VDD, m9_N | balance Y2_N |
| P11_N, P12_N | m11_N, X_N | A_N, A | VDD, m11_N | balance X_N |
| INV_P_N, INV_N_N | Q_N | X_N | VDD, VSS | output driver |

### The halves are mirror images

Exchanging B and B_N at the pass sources alone turns the XOR half into the XNOR half device by device, as it turns the OR half into the NOR half. The XOR goes further. Because XNOR(a, b) = XOR(a, NOT b), exchanging B and B_N everywhere, at the gates of N1 to N4 and of the B stacks as well, also turns one half into the other, with the devices renamed as in the table below. The A pair, VDD and VSS are their own images. This is the map that cells/uf_dp2li_xor2_1.py declares as MIRROR and that the stick draws. The OR has no such map, because OR(a, NOT b) is not NOR(a, b).

| XOR half | N1 | N2 | N3 | N4 | N5 | N6 | P1, P2 | P3, P4 | P5, P6 | P7, P8 | P9, P10 | P11, P12 | inverter |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| XNOR half | N2_N | N1_N | N4_N | N3_N | N5_N | N6_N | P7_N, P8_N | P9_N, P10_N | P5_N, P6_N | P1_N, P2_N | P3_N, P4_N | P11_N, P12_N | inverter |

The nets follow: m1 and m7_N, m7 and m1_N, m3 and m9_N, m9 and m3_N, m5 and m5_N, m11 and m11_N are images of each other. tests/test_stick_mirror.py finds every device's image in the module, and checks that the stick places every item of the XOR half at the mirrored column in the XNOR half.

### Node states in evaluation

After both pairs evaluate. "low" is a full discharge, and m nodes fall only to about one PMOS threshold.

| a b | XOR half low | XNOR half low | Q | Q_N |
|---|---|---|---|---|
| 0 0 | Y1, m7 | X_N, Y2_N, m3_N, m11_N | 0 | 1 |
| 0 1 | X, Y2, m9, m11 | Y1_N, m1_N | 1 | 0 |
| 1 0 | X, Y1, m5, m7 | Y2_N, m3_N | 1 | 0 |
| 1 1 | Y2, m9 | X_N, Y1_N, m1_N, m5_N | 0 | 1 |

Every value discharges three full-swing nodes and three middle nodes: one of X and X_N, one of Y1 and Y1_N, one of Y2 and Y2_N, and one middle node of each. The mirror pairs the values (a, b) and (a, NOT b), so it balances b=0 against b=1 by itself. Between a=0 and a=1 the balance rests on the stand-ins of the A pair: X and X_N, and m5, m11, m5_N and m11_N. cells/uf_dp2li_xor2_1.py lists these pairs in INNER_PAIRS, beside the mirror twins. Y1 need not match Y2, because each value takes one of Y1 and Y1_N and one of Y2 and Y2_N.

X falls only through N5 and N1 or through N6 and N4, and X_N only through N5_N and N2_N or through N6_N and N3_N. Each path holds a rail of each pair, so the XOR waits for both pairs without the extra terms of the OR's function:

    Q   = A . B_N + A_N . B
    Q_N = A . B + A_N . B_N

While the B pair is at 00, the eight PMOS of Y1 and Y2 hold both nodes high. While the A pair is at 00, N5 and N6 are off and the four PMOS of X hold it high. Precharge waits for the A pair, as in the OR. If the B pair falls first, whichever of X and X_N fell follows its Y node up through N5, N6, N5_N or N6_N only to about VDD less one NMOS threshold, so the output rail that was high stays partly high, with its inverter conducting, until the A pair falls.

### What fits the XOR and what does not

Every stack and gate of the OR fits. Four middle nodes never fall in the XOR: m1 and m3 (Y1 falls only at b=0, when P2 is off, and Y2 only at b=1, when P4 is off) and their images m7_N and m9_N. Their stacks still precharge their node and load it as in the OR, and the mirror keeps them equal in both halves, so they do not upset the balance. A 32-device XOR that keeps one stack on each of Y1, Y2, Y1_N and Y2_N (the one whose middle node follows) and both stacks on X and X_N would balance by the same count. It was not built, because the cell is derived from the OR's devices and stacks.

The DP2L study gives no XOR. Sections 3 and 4 work their examples on the OR only, so no set of the text is checked for this cell.

### Schematic screen of the XOR

The screen was run on the XOR's schematic at typ_1p20V_25C, with a 0.625 ps step limit and ngspice's default tolerances, from the checkout at commit 9184576:

    .venv/bin/python -m uf.screen uf_dp2li_xor2_1

| netlist | NED (%) | NSD (%) | NCD (%) | E (fJ) | union NED (%) | precharge violations | one-rail violations |
|---|---|---|---|---|---|---|---|
| uf_dp2li_xor2_1 | 0.00003 | 0.000004 | 0.0000 | 24.421 to 25.740 | 5.1254 | 0 | 0 |

NED and NCD lie far below 0.01 % within every arrival condition. The XOR draws the same 24.42, 24.94 and 25.74 fJ as the improved OR for A leading, together and B leading. Its delay spread and skews read below 1e-10 ps, because each value's path is the mirror or the A-swapped copy of another. E of cycle 2 is 24.9440 fJ both from the waves and from ngspice's own integral. ngspice took 128 s of CPU.

### Topology test of the XOR

tests/test_topology_xor.py simulates spice/uf_dp2li_xor2_1.spice at tt, 25 °C and 1.2 V, with the testbench of the OR's topology test (ideal rails with 50 ps edges, B leading A by 20 ps, kit inverters on Q and Q_N, 1 ps step limit at ngspice's default tolerances). It enters each of the four values from precharge and reads every inner net at the end of the window. A net below VDD/2 is low. The low set must equal the table above, and Q and Q_N must be within 5 % of the XOR and XNOR. Run it from the checkout:

    .venv/bin/python -m pytest -s tests/test_topology_xor.py

Node voltages at the end of each window, from the run at commit 9184576 (6 passed):

| a b | X | Y1 | Y2 | m1 | m3 | m5 | m7 | m9 | m11 | X_N | Y1_N | Y2_N | m1_N | m3_N | m5_N | m7_N | m9_N | m11_N |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 0 | 1.387 | 0.000 | 1.476 | 1.200 | 1.476 | 1.200 | 0.420 | 1.200 | 1.387 | 0.000 | 1.422 | 0.000 | 1.200 | 0.421 | 1.200 | 1.422 | 1.200 | 0.422 |
| 0 1 | 0.000 | 1.422 | 0.000 | 1.422 | 1.200 | 1.200 | 1.200 | 0.421 | 0.422 | 1.387 | 0.000 | 1.476 | 0.420 | 1.200 | 1.200 | 1.200 | 1.476 | 1.387 |
| 1 0 | 0.000 | 0.000 | 1.422 | 1.200 | 1.422 | 0.422 | 0.421 | 1.200 | 1.200 | 1.387 | 1.476 | 0.000 | 1.200 | 0.420 | 1.387 | 1.476 | 1.200 | 1.200 |
| 1 1 | 1.387 | 1.476 | 0.000 | 1.476 | 1.200 | 1.387 | 1.200 | 0.420 | 1.200 | 0.000 | 0.000 | 1.422 | 0.421 | 1.200 | 0.422 | 1.200 | 1.422 | 1.200 |

Floating nets that stay high are coupled above VDD by the rising rails, as in the OR, to 1.387 V (X), 1.422 V and 1.476 V (Y1 and Y2, with the middle node behind a gate-on PMOS).

## The topology test

tests/test_topology.py simulates the schematic netlists spice/uf_dp2lp_or2_1.spice and spice/uf_dp2li_or2_1.spice in ngspice, one run a cell, and reads the two worked examples (a=b=1 and a=b=0) of section 3 on the published cell and of section 4 on the improved one against the derivations above. Run it from the checkout:

    .venv/bin/python -m pytest -s tests/test_topology.py

It needs ngspice on PATH and the ihp-sg13g2 kit under PDK_ROOT (default /opt/pdk). A missing tool, file or wave fails the test. The run takes about 13 s.

### Testbench

The test writes a probe copy of the netlist into its run folder. It contains the cell's devices at top level, each with its drain moved to a node of its own and joined to the original net by a 0 V source (Vd_N5 for N5), so every drain current is a branch current. The committed netlist is not changed.

| item | setting |
|---|---|
| models | cornerMOSlv.lib, mos_tt, 25 °C |
| supply | 1.2 V |
| inputs | ideal PWL sources, 50 ps edges |
| loads | one kit sg13g2_inv_1 on each of Q and Q_N |
| step limit | 1 ps |
| tolerances | ngspice's defaults (reltol 1e-3, chgtol 1e-14 C, trtol 7, abstol 1e-12 A, vntol 1e-6 V), stated in the deck's second line and its .options line |
| sequence | 1 ns precharge, a=b=1, 1 ns precharge, a=b=0 |

Each state is entered from precharge, with every rail at 0 and every inner node charged. The B pair rises first, the A pair 20 ps later, and both are held for 1 ns. The evaluation window runs from the B pair's rise to the start of the falling edges (1.07 ns).

### Checks

| test | asserts, for each state |
|---|---|
| test_entered_from_precharge | every inner net of the netlist (X, Y1, Y2 and the middle nodes of both halves) starts the window above 95 % of VDD, and Q and Q_N below 5 %. At its end, Q = a+b and Q_N = NOT(a+b) within 5 % of VDD. |
| test_gate_on_reading | every device the text names conducting (T10, T11 or T13) is gate-on at the end of the window, and every device it names off (P1 and P5 at a=b=1, published cell) is gate-off |
| test_charge_carried_reading | the OR-half devices that carry charge are the predicted set. Published: N2, N4, N5, P2, P4, P6 at a=b=1 and N1 alone at a=b=0. Improved: N2, N4, N5, P2, P6, P10 at a=b=1 and N1, P8 at a=b=0 |

Gate-on is read from the simulated gate voltage, above VDD/2 for an NMOS and below it for a PMOS. The test prints the full gate-on set beside the text's, so you can also read section 2's example from it (N2, N4, N5 on and N1, N3, N6 off at a=b=1).

The text's sets are printed beside the predicted and simulated sets but are never compared with them for equality, because no topology that satisfies section 2 can match them (see "Check against section 3's sets" and "Check against section 4's sets"). The inverter is printed and left out of every assertion.

### Charge threshold

A device's charge is the integral of the magnitude of its drain current over the window. A device with its channel off still passes charge, because its drain capacitance follows the drain net and gate edges couple into it. The test measures this floor in the same run on a spare NMOS and PMOS of the cell's size (0.5 µm by 0.13 µm), gate and source at their own rail, whose drains are swung from 1.2 V to 0 in 50 ps. The larger of the two drain charges is 0.557 fC.

A device carries when its charge exceeds twice that floor, 1.114 fC. The factor of two was chosen after the first run of the published cell's test had been seen, so its margins are those of a threshold set with the results in view. The improved cell's predictions were written before its first run, and the threshold was not changed for it. The second share allows for gate edges and for the channel charge that a stack partner dumps as it turns off, each of which is comparable with the drain's own charge. A fraction of the largest charge in the state (1 % or 10 %) is not used, because it counts devices on a discharged or coupled net as carrying. In the run below, the smallest carrier of the published cell (P6 at a=b=1, 1.640 fC) lies 47 % above the threshold and its largest non-carrier (P3 at a=b=0, 0.968 fC) 13 % below it. For the improved cell, the smallest carrier (P10 at a=b=1, 1.781 fC) lies 60 % above it and the largest non-carrier (P12 at a=b=1, 0.793 fC) 29 % below it.

### Results

Run: `.venv/bin/python -m pytest -s tests/test_topology.py` at commit 69f6b9e, 12 passed. The published cell's figures are those of the run at commit dbf9444, to the last digit. Charges are in fC over the evaluation window. In the text column, "on" marks a device that the text names conducting and "off" one it names off.

#### Published cell (section 3)

a=b=1 (A=1, A_N=0, B=1, B_N=0):

| device | text | predicted | simulated | charge (fC) |
|---|---|---|---|---|
| N1 | | | | 0.664 |
| N2 | on | carries | carries | 9.067 |
| N3 | | | | 0.614 |
| N4 | | carries | carries | 2.915 |
| N5 | on | carries | carries | 5.020 |
| N6 | | | | 0.646 |
| P1 | off | | | 0.534 |
| P2 | on | carries | carries | 1.710 |
| P3 | | | | 0.540 |
| P4 | | carries | carries | 1.687 |
| P5 | off | | | 0.556 |
| P6 | on | carries | carries | 1.640 |
| INV_P | | | | 5.532 |
| INV_N | | | | 0.836 |

a=b=0 (A=0, A_N=1, B=0, B_N=1):

| device | text | predicted | simulated | charge (fC) |
|---|---|---|---|---|
| N1 | | carries | carries | 1.977 |
| N2 | | | | 0.660 |
| N3 | on | | | 0.258 |
| N4 | | | | 0.238 |
| N5 | | | | 0.095 |
| N6 | on | | | 0.245 |
| P1 | | | | 0.572 |
| P2 | | | | 0.710 |
| P3 | on | | | 0.968 |
| P4 | | | | 0.345 |
| P5 | on | | | 0.542 |
| P6 | | | | 0.190 |
| INV_P | | | | 0.043 |
| INV_N | | | | 0.050 |

Node voltages at the end of each window, from the same run:

| state | X | Y1 | Y2 | m1 | m3 | m5 | Q | Q_N |
|---|---|---|---|---|---|---|---|---|
| a=b=1 | 0.000 | 0.000 | 0.000 | 0.421 | 0.420 | 0.422 | 1.200 | 0.000 |
| a=b=0 | 1.417 | 0.000 | 1.493 | 1.200 | 1.200 | 1.200 | 0.000 | 1.200 |

No device disagrees with the prediction in either state, and every device section 3 names is gate-on or gate-off as it says. Read as charge carried, section 3's sets disagree with the simulation where the derivation says they must. At a=b=1, N4 and P4 also carry charge, besides the four devices the text names. At a=b=0, N3, N6, P3 and P5 stay below the threshold, and N1, which the text leaves out, carries the only node charge (Y1).

Two effects lie outside the switch-level derivation. At a=b=0, X and Y2 float once P6 and P4 turn off, and the rising A_N and B_N couple them above VDD (1.417 V and 1.493 V). P1 and P3, which are gate-on, return to VDD the charge that the same edges couple into m1 and m3 (0.572 fC and 0.968 fC). Both stay below the threshold.

#### Improved cell (section 4)

a=b=1 (A=1, A_N=0, B=1, B_N=0):

| device | text | predicted | simulated | charge (fC) |
|---|---|---|---|---|
| N1 | | | | 0.655 |
| N2 | on | carries | carries | 10.497 |
| N3 | | | | 0.635 |
| N4 | | carries | carries | 3.617 |
| N5 | on | carries | carries | 5.750 |
| N6 | | | | 0.685 |
| P1 | | | | 0.531 |
| P2 | | carries | carries | 1.809 |
| P3 | on | | | 0.503 |
| P4 | | | | 0.767 |
| P5 | | | | 0.516 |
| P6 | | carries | carries | 1.796 |
| P7 | | | | 0.513 |
| P8 | | | | 0.765 |
| P9 | | | | 0.533 |
| P10 | | carries | carries | 1.781 |
| P11 | on | | | 0.496 |
| P12 | | | | 0.793 |
| INV_P | | | | 5.540 |
| INV_N | | | | 0.855 |

a=b=0 (A=0, A_N=1, B=0, B_N=1):

| device | text | predicted | simulated | charge (fC) |
|---|---|---|---|---|
| N1 | | carries | carries | 3.616 |
| N2 | | | | 0.634 |
| N3 | on | | | 0.248 |
| N4 | | | | 0.144 |
| N5 | | | | 0.081 |
| N6 | on | | | 0.258 |
| P1 | | | | 0.503 |
| P2 | | | | 0.767 |
| P3 | | | | 0.153 |
| P4 | | | | 0.393 |
| P5 | on | | | 0.495 |
| P6 | | | | 0.247 |
| P7 | | | | 0.533 |
| P8 | | carries | carries | 1.781 |
| P9 | on | | | 0.607 |
| P10 | | | | 0.205 |
| P11 | | | | 0.126 |
| P12 | | | | 0.140 |
| INV_P | | | | 0.036 |
| INV_N | | | | 0.043 |

Node voltages of the OR half and the outputs at the end of each window, from the same run:

| state | X | Y1 | Y2 | m1 | m3 | m5 | m7 | m9 | m11 | Q | Q_N |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a=b=1 | 0.000 | 0.000 | 0.000 | 0.421 | 1.200 | 0.422 | 1.200 | 0.420 | 1.200 | 1.200 | 0.000 |
| a=b=0 | 1.387 | 0.000 | 1.476 | 1.200 | 1.476 | 1.200 | 0.420 | 1.200 | 1.387 | 0.000 | 1.200 |

No device disagrees with the prediction in either state, and every device section 4 names is gate-on. Read as charge carried, T13 disagrees with the simulation as the derivation says it must. At a=b=1, P3 and P11 carry less than the threshold, and P2, P6, P10 and N4 carry charge besides N2 and N5. At a=b=0, only N1 and P8 carry charge (Y1 and m7). The middle nodes fall to 0.42 V as in the published cell. X and Y2 float at a=b=0, together with m11 and m3 behind the gate-on P12 and P4, and are coupled to 1.387 V and 1.476 V, a little less than in the published cell because of the middle node each carries.
