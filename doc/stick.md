# Stick files

A stick file (cells/<cell>.stick) is the layout plan of one cell. It places the devices of the cell in a PMOS row and an NMOS row, and it says which gates, tracks, lanes, straps, buses and pins join them. The layout generator draws the plan on the cell template and takes W, L and fingers from the Hdl21 module in cells/<cell>.py, which is the only place that holds device sizes. Device names in the stick are the instance names of that module.

Each statement takes one line. A `#` starts a comment that runs to the end of the line.

## Grid

Columns are counted in sites of 0.48 um, and column c is centred at x = c sites. A cell that is `width` sites wide has its columns 0 and `width` on its edges. You place everything on columns 1 to `width` - 1.

Metal1 tracks run on nine slots, numbered 0 to 8 from the bottom. Their heights are computed from the kit's rule table.

| slot | use |
|---|---|
| 0 to 8 | tracks |
| 1 | NMOS diffusion contacts |
| 3 to 5 | poly contacts, with every device 0.50 um wide |
| 7 | PMOS diffusion contacts |

The poly contact slots are those where a contact keeps Cnt.e from the Activ of both rows. They depend on the widest device in each row, and a wider device can take a slot out of reach.

GatPoly lanes have two places, one below the NMOS row (`bottom`) and one above the PMOS row (`top`). A lane is drawn only over the columns that its statement gives.

## Statements

| statement | meaning |
|---|---|
| `cell NAME` | The cell name. It must match the cell file. |
| `width SITES` | The cell width in sites, at least 2. |
| `p NET DEVICE NET ...` | The PMOS row, left to right, starting at column 1. A net in parentheses takes no column (see "Devices in series"), and `.` stands for a device left out (see "Incomplete sticks"). |
| `n NET DEVICE NET ...` | The NMOS row, in the same form. |
| `gate COLUMN NET` | The PMOS and NMOS gates of the column are one GatPoly line of the net. |
| `track SLOT NET FIRST LAST` | A Metal1 track on the slot carries the net from column FIRST to column LAST. |
| `lane bottom NET FIRST LAST` | The lane below the NMOS row carries the net from column FIRST to column LAST. |
| `lane top NET FIRST LAST` | The lane above the PMOS row carries the net from column FIRST to column LAST. |
| `riser NET COLUMN SLOT` | GatPoly runs from the lane of the net to a poly contact on the slot at the column. |
| `m2 NET COLUMN LOW HIGH` | A Metal2 strap runs at the column from slot LOW to slot HIGH, with a Via1 at each end. |
| `bar NET COLUMN LOW HIGH` | A Metal1 bar runs at the column from slot LOW to slot HIGH. |
| `bridge NET COLUMN` | GatPoly runs at the column from the bottom lane of the net to its top lane. |
| `bus SLOT NET FIRST LAST` | Metal2 over the slot carries the net from column FIRST to column LAST. |
| `via NET COLUMN SLOT` | A Via1 joins a bus of the net to Metal1 of the net at the column on the slot. |
| `jog NET COLUMN LOW HIGH` | Metal2 runs at the column from slot LOW to slot HIGH, without a via. |
| `pin NET COLUMN SLOT` | The pin shape and label of the net are placed at the column on the slot. |

Spans run left to right (FIRST no greater than LAST), and an `m2` strap, a bar and a jog run bottom to top (LOW less than HIGH).

The following lines are taken from the stick of uf_dp2lp_or2_1:

    cell uf_dp2lp_or2_1
    width 36
    p Q INV_P VDD | Y2 P4 (m3) P3 VDD P5 (m5) P6 X | Y1 P2 (m1) P1 VDD |
    n Q INV_N VSS | Y2 N3 B_N N4 Y2 N6 X N5 Y1 N2 B_N N1_N Y1_N |
    gate 6 B_N
    track 3 B 7 29
    lane bottom A_N 10 32
    riser A 4 4
    m2 Y1 16 0 2
    pin Q 1 4

## Rows

A row alternates diffusion nets and devices. It starts with a net, and it must end on a net. Neighbouring devices share the diffusion net between them. A `|` leaves one column empty and ends the diffusion run. It must follow a contacted net, and the next name is a net again. Several `p` (or `n`) lines continue one row from the column where the last one stopped.

Every device is placed once, PMOS devices in the `p` row and NMOS devices in the `n` row. The generator draws one-finger devices only.

## Devices in series

Two devices in series can share their diffusion without a contact. You write the net between them in parentheses, as in `VDD P5 (m5) P6 X`. Such an uncontacted net takes no column, so the two devices stand in neighbouring columns, one site apart, on one Activ. Written without parentheses, the net takes a column of its own and the two gates stand two sites apart.

An uncontacted net stands between two devices of one diffusion run. It must be a source or drain of both, and no other device of the module may reach it, because nothing but the shared diffusion joins it. It appears once in the stick. It is never contacted elsewhere in a row, and no `track`, `lane`, `riser`, `m2`, `bar`, `bridge`, `bus`, `via`, `jog`, `pin` or `gate` statement may name it.

The generator checks each pair against the kit's rule table. The limits below follow from the 0.48 um site and from the poly contact pad of the template, whose side is Cnt.a plus twice Cnt.d.

| rule | distance checked | what passes with the 0.48 um site |
|---|---|---|
| Gat.b | the GatPoly of the two gates, a poly contact pad counted where it is wider than the gate | gates up to 0.30 um long |
| Act.c | the Activ step at the midpoint, where the two widths differ, and the wider gate | equal widths only |
| Cnt.f | a contact in the column beside any gate and that gate, in every row | gates up to 0.58 um long |

With equal widths the shared Activ has straight edges, so each gate keeps its Gat.c end caps as a lone device does.

## Connections

A diffusion column next to a device gets a contact and a Metal1 pad when any of the following holds:

- a track of its net passes the column,
- its net is the rail of the row (VDD for `p`, VSS for `n`), which also draws a stub to the rail,
- the other row has the same net in the same column,
- an `m2` strap or a `pin` of its net stands on the column.

A Metal1 stub joins a contact to a track of its net, or the contacts of the two rows to each other, only where no track, via or bar of another net lies between them in that column. Where one does, you join the two ends with an `m2` strap or leave them to other metal of the net.

Each end of a strap stands on a Metal1 pad that is taller than a track and overhangs it on one side. The pad takes the side whose neighbouring slot is free at that column. Where that slot holds metal of the strap's own net, the pad reaches it, because a shorter overhang would leave a notch under M1.b. A strap therefore needs, at each end, a neighbouring slot that is free or holds its own net. Its two slots must be at least two apart, or its vias come closer than V1.b. A pin's shape is drawn the same way.

Each gate must reach a lane of its net that covers the column, or a track or via of its net on a poly contact slot. A gate reaches every lane of its net over its column, so a gate under two lanes joins them. A gate that stands alone in its column takes the track or via nearest its row. Without a `gate` statement, the two gates of a column are drawn apart. GatPoly on its way to a lane, a riser or a bridge included, may cross a row only at an empty column or at a gate of the same net. A lone gate whose lane lies across the other row, where that row holds anything else, stops at a track or via of its net instead, and the generator refuses the crossing only where the gate has neither.

A pin must lie on a track, a contact, or the stub between the two rows, of its own net.

Once all Metal1 is drawn, every piece of Metal1 under the least area, M1.d (0.09 um2), is lengthened along its slot. A track of one column over a poly contact, 0.26 by 0.16 um, is such a piece, and so is a contact pad left on its own. The piece grows by whole grid steps at its right end, else at its left end, else by half at each. It stays M1.b inside the cell's sides and M1.b from every other piece of Metal1, its own net's too, so it never joins what the stick keeps apart. Where none of the three fits, the generator refuses the stick. Three one-column gate tracks side by side on one slot are refused in this way (tests/cases/layout_series_three.stick): give the middle gate another slot or a longer track.

## Bars, bridges and buses

A bar is Metal1 straight up a column, as wide as a track. It joins slots where no contact stands, and it keeps other nets' stubs off the column, because a stub gives way to it. A bar of VSS or VDD runs on to its rail unless a track, via or bar of another net lies between. A VSS bar between the contacts of two other nets takes most of their sidewall coupling to each other, as the bars beside the contacts of X in uf_dp2li_or2_1 do.

A bridge joins the bottom and top lanes of one net through both rows. Both lanes must cover its column, and each row must hold an empty column or a gate of the net there. With a bridge for one input rail, and two risers joined by a track for its complement, the two rails can change lanes halfway along a cell, so that each runs about half its length on each lane.

A bus is Metal2 centred on a slot. It carries a net over Metal1 of other nets, which keeps the Metal1 tracks free for the inner nets. Each `via` stands on a bus of its net and on Metal1 of that net, which an earlier statement must draw: a track, a contact, a poly contact or a bar. A gate reaches a via of its net on a poly contact slot, as it reaches a track. The Metal1 pad under a via is V1.c wider than the via across the bus and V1.c1 longer along it. Where that pad would leave a notch under M1.b beside Metal1 of its own net, or leave its piece of Metal1 under M1.d, it grows toward a neighbouring slot, first by the least overhang that serves and then up to that slot, on the side where it crowds no other net. A bus ends V1.c1 past a via on its end column, and half a Metal2 width past an end column without one, where it meets a jog squarely. A jog is Metal2 straight up a column, with no via of its own, which joins two buses of one net.

The following lines are taken from the stick of uf_dp2li_or2_1:

    bus 3 B_N 1 27
    bus 5 B 2 28
    jog B 28 3 5
    bus 3 B 28 59
    via B 2 5
    bar VSS 10 0 1
    lane top A 8 30
    lane bottom A_N 10 31
    lane top A_N 31 59
    riser A 30 4
    riser A 32 4
    track 4 A 30 32
    bridge A_N 31

## Incomplete sticks

A device of the module that you leave out of the stick is not drawn and not reported. Completeness is left to LVS.

Inside a diffusion run you write `.` in the place of a device that you leave out, as in `Y1 P8 (m7) . VDD`. The `.` takes the device's column, draws nothing there and ends the run on both sides, so every other column keeps its place. An uncontacted net beside it then belongs to its one remaining device, whose Activ ends Act.c past its gate. The device left out may reach that net in the module, but a device that the stick draws may not. A `.` between two contacted nets leaves the column empty, as `|` does.

## Errors

Every error names the stick file and, where one statement is at fault, its line. A missing `cell` or `width` statement, or a file that cannot be read, is reported at line 0, and a file that is not UTF-8 at the line of its first bad byte.

The parser refuses an unknown statement, a wrong number of arguments, a column, slot or width that is not a whole number, a net or device that is not a valid name, a span that runs backwards, a device placed twice or not in the module, and anything outside columns 1 to `width` - 1. It also refuses an uncontacted net that does not stand between two devices or between a device and a `.`, one that is written twice or also contacted, and a statement that names one. That last message gives the statement's column, or its columns for a span, and the two columns that the uncontacted net lies between. A `.` must stand in a device's place, and a row may not end on one or put a `|` after one.

The generator refuses only what it cannot draw. These are a device with more than one finger or in the wrong row, a slot that does not exist, a `gate` statement whose net is not the gate of both devices, a gate that reaches neither a lane nor a track or via of its net, GatPoly across a diffusion column, a riser that meets no lane of its net or stands off the poly contact slots, a bridge without a lane of its net on both sides, a via that meets no bus or no Metal1 of its net, a pin that lies on no track, contact or stub of its net, a piece of Metal1 under M1.d that has no room to grow or is no box, and Metal1, Metal2 or GatPoly of two nets that touch. The touching case names both nets and the position in um. For devices in series, it refuses an uncontacted net that is not a source or drain of both neighbours or that reaches another device of the module, and a pair that breaks Gat.b or Act.c. Beside a `.` it refuses an uncontacted net that is not a source or drain of its one device or that another device of the stick reaches in the module. A contact closer than Cnt.f to a gate is refused in any row. Each of these messages gives the distance and the rule.

## The kit's DRC on the cases

`make test` draws fifteen of the cases in tests/cases as cells c_<case> under build/cases, with their LEF, and runs `signoff run tests/cases/uf_cases.toml --only drc` over them (tests/test_case_drc.py). Each must pass the kit's KLayout deck. The list is fixed in the test and in the configuration, and the test fails when they differ.

| cases | devices |
|---|---|
| bridge, bus, gate_slots_n, gate_slots_p, inverter, jog, lane_gives_way, no_p1, rail_bar, series, series_left_out, stub_gives_way, two_lanes, via_pad_fill | those of uf_dp2lp_or2_1 |
| series_three_slots | three NMOS of N5's size in series, gates A, B and C |

With the lengthening step left out of the generator, a scratch run of signoff's drc over these fifteen cases and layout_series_three.stick (on the tree of commit 354b775) failed M1.d on twelve of the sixteen, at one-column gate tracks and lone contact pads, and on nothing else. The cells of the library draw the same with and without the step, because every such piece there joins a longer track.
