# Delay cells and plain inverters of the ring bank

The delay cell is the stacked-inverter cell of the cold-start paper (Section III-B, Fig. 3). INV1 (M1, M2)
drives node a, the source of the INV2 pull-up M3, and INV3 (M5, M6) drives node b, the source of the INV2
pull-down M4. M1 and M6 have three times the fingers of M3 and M4, and M5 and M2 copy M3 and M4, as in the
paper. The plain inverter is INV2 alone, with its sources on the rails.

| port | direction | description |
| --- | --- | --- |
| in | input | gate of all six devices |
| out | output | INV2 output |
| vdd | supply | 100 mV from the TEG |
| vss | ground | |

## Sizing

Each member of the ring bank has its own delay cell and plain inverter, named by the member's place in the
order of the p/n ratio that it serves (m0 for the weakest pfet). `python -m coldstart size` chooses them from
the device tables and writes doc/balance.md (the study of the gain against the width ratio k at every process
point, with balance.png) and doc/sizing.md (the members, the trim table and the figures of each predicted
member). The members are chosen for balance and speed together (doc/trim.md). The sizing run of `make test` at
commit ae11523 chose four:

| member | pull-up | pull-down | k | predicted at |
| --- | --- | --- | --- | --- |
| m0 | 2 x 0.42/0.35 um | 1 x 5/0.35 um | 5.95 | sf |
| m1 | 1 x 0.42/0.35 um | 3 x 5/0.35 um | 35.7 | sf_0.5, ss |
| m2 | 2 x 0.42/1 um | 1 x 5/0.35 um | 5.95 | ss_0.5, tt, ff_0.5 |
| m3 | 1 x 0.42/2 um | 14 x 5/0.35 um | 167 | ff, fs_0.5, fs |

A longer pull-up moves the balance point to a smaller k, so the pull-down stays within a few hundred times
the pull-up (the largest k allowed is 300). A pull-up is 8 um long at most, because the generator taps the
n-well only above the columns and LU.3 keeps every p-diff within 15 um of an n-tap. Several pull-up fingers
cut the mismatch of a short pull-up, which is large in this kit (0.62 in ln id for one 0.42/0.35 um pfet
finger).

The cell model solves the three inner nodes on the interpolated channel and junction currents of the tables,
and forms the gain at the threshold by nodal analysis from the tabulated gm, gds, gmbs and junction
conductances. A slope taken across the interpolated currents follows the 5 mV grid of the tables instead, and
was 6% low to 14% high at tt. The model is held within 0.3 mV in threshold and 2% in gain of ngspice DC sweeps
of the same schematics, at 100 mV and 50 mV, for the cell and its plain inverter:

- tests/test_cell_model.py runs the cells of tests/cases/cell_model_cases.csv, which cover all five corners,
  the three finger widths and pull-up lengths from 0.35 to 20 um;
- tests/test_sizing.py runs the member that the trim table predicts at each corner, and the same cell with
  one pull-down finger less and more.

The balance study scales the pull-down channel of one reference cell continuously (`pull_down_scale` of the
cell model) and follows the threshold from one k to the next by Newton on the nodes and the input together.
tests/test_balance.py holds the followed threshold and gain equal to a fresh solution, and the scaled channel
within 0.2 mV and 1% of the cell with the same number of real fingers, whose junctions also grow.

## Layout

The generator in coldstart/layout draws the pull-ups as columns in the n-well. Each pfet finger is turned so
that its channel length runs up the cell, with its drain below the gate and its source above, and all pull-up
gates lie in one poly plate. A long pull-up then adds height instead of length, and the gate net has no poly
outside the plate but the gaps between columns and the plate's ends. The pull-downs are chains of nfet fingers
on shared diffusion, in two rows on either side of one poly bar. A device with three or more fingers puts an
even number, about half, in the first row and the rest in the second row under places of the same device, so
every second-row terminal lies under a first-row terminal of the same net and one li strip serves both. A
device of one or two fingers stays in the first row, because a split would leave its drain with no neighbour
to share it. Split one finger to each row, M4 and M2 of the tt cell doubled the drain area of `out` and `a`,
and the cell model's gain at ss and 50 mV fell from 0.877 to 0.867 on the tables of this change.

The drains meet in the channel between the columns and the first row. Each net there has an li strap over its
pull-up drains, one over its pull-down drains and one li link between them. The columns are ordered M5, M1, M3
and the pull-downs M6, M2, M4, so that `b`, `a` and `out` cross the channel from left to right, and the
columns are moved right until M3 sits over the drain of M4. The source of M3 (`a`) reaches the drains of M1 in
met1 round the right end of the plate. The source of M4 (`b`) runs on a met1 track under the second row with
every other `b` terminal, and rises to the channel at one of them. The plate joins the bar through a strip
that lands on a first-row gate. The bar widens to a poly contact at its left end, which carries the `in` port
on met1, and `out` is labelled on a met1 pad over its pull-down strap. Each rail is met1 over a tap strip
inside the cell (n-tap to vdd, p-tap to vss).

The netlist writer gives one instance per finger, each with the finger's width and its drawn source and drain
(ad, as, pd and ps) from the same plan (coldstart/layout/plan.py). A column's terminals are its own, and a
chain terminal between two gates is split between them, whichever devices the gates belong to.
tests/test_netlist.py holds the summed area and perimeter of every net equal to those of `signoff extract`.
Magic extracts one device per finger, and netgen merges the parallel fingers, so LVS compares total widths.
This geometry matters at 100 mV. BSIM4 gives a junction with neither area nor perimeter a saturation current
of 1e-14 A, about twenty times what a drawn 0.42 um terminal leaks, and at ss the inner nodes of the cell
balance on currents of about 10 fA. The same test file checks that the summed junctions equal the drawn
diffusion outside the gates.

`make` extracts both cells with `signoff extract` and writes doc/wiring.md, the wiring capacitance of each
net, with its data in build/sizing/wiring.json for the frequency model of the rings. tests/test_wiring.py
holds the gate net's capacitance to the rails within 25% of the gate poly outside the channels times the
kit's area and edge capacitance (106.13 aF/um2 and 55.27 aF/um, from the Magic technology file). The estimate
leaves out the gate pad and the li straps and rails beside and over the poly. In the pytest run of this change
delay_cell_m1 was inside (5.55 fF extracted against 4.86 fF), and the other five cells are listed misses:
5.00 against 3.74 fF for delay_cell_m0, 6.56 against 5.23 fF for delay_cell_m2, and 1.40 against 0.91, 1.63
against 1.28 and 2.40 against 1.88 fF for the inverters of m0, m1 and m2.

Cells of other sizes come from the same generator. `studies/generator_sizes.py` writes seven delay cells and
their inverters (1 um fingers, three pull-down fingers, two 8 um pull-ups over five 1 um pull-down fingers,
single 0.35 um fingers, ten pull-down fingers under one, where `out` needs a met1 jog in the channel, and
pull-downs of the 5 um finger, five under one 0.42/4 um pull-up and nine under four 0.42/0.35 um pull-ups)
with a signoff configuration. All fourteen passed drc, lvs and pex in `signoff run --only drawn` on this
change, and the summed junctions of every net of the 5 um cells equal those of the extraction. The 5 um
finger needed no change to the generator: it takes 14 contacts across each terminal, and its devices fold into
the two rows like any other width. tests/test_layout.py draws the same sizes and checks the labels, the wells,
the lvtn cover and that every finger is drawn once.

## Rings

Each member has a ring of its own delay cell (ring_m0 to ring_m2). `python -m coldstart cells` writes its
schematic to build/cells and `python -m coldstart layout` draws it. Stage i drives n<i+1> from n<i>, and the
last stage drives n1, which closes the loop. One more delay cell of the same sizing buffers n1 onto `out`, so
a load on the output does not load a stage. The stage count must be odd and at least 3. Both commands take each
member's stage count and stage load from the sizing run's rings.json.

| port | direction | description |
| --- | --- | --- |
| vdd | supply | 100 mV from the TEG |
| vss | ground | |
| out | output | n1 through the buffer |

The layout is a row of the member's delay cell, the stages and then the buffer, copied flat into the top
cell. The cells abut at their outlines, so the rails, the n-well and the implants run the whole row, and every
cell keeps its own taps. Each stage output reaches the `in` pad of the next cell on met2. The met1 pad of
`out` is widened to 320 nm so that it encloses the via by 85 nm on two sides (via.5a). The feedback drops from
the buffer's input, runs back on met2 just under the ground rail, and rises to the first stage's input. The
stage nodes are labelled on their met2, and vdd, vss and out on met1 with pins. tests/test_ring_layout.py
checks the netlist for 3, 5 and 7 stages, refuses an even or short count, and checks the labels, the via
enclosures and that each node's met2 joins its driver to its loads.

The four rings passed drc, lvs and pex in `signoff run signoff/startup_clock.toml` of `make signoff` at commit
c910e12. None of them carries a load, because the stage count alone placed every member in the band:

| ring | stages | area (um2) | extracted devices |
| --- | --- | --- | --- |
| ring_m0 | 7 | 952.9 | 120 |
| ring_m1 | 5 | 661.0 | 120 |
| ring_m2 | 5 | 748.4 | 90 |
| ring_m3 | 5 | 2397.2 | 450 |

On the five-stage rings of the balance members (commit e992a79), a link added 0.6 to 0.8 fF to one stage
output, and the feedback put about 19 fF more on n1 than on the other nodes, 12.3 to 13.6 fF of it to vss,
because it runs the length of the row (78 um on that ring_m0). A feedback track 500 nm further below the rail
saved 3.3 fF on n1 and 140 nm wide met2 throughout saved 0.9 fF, so neither was kept.

### Stage loads

A member's ring plan (sizing.RingPlan) can add a load on every stage node: pfet_01v8_lvt fingers of 0.42/8 um
(sizing.LOAD_FINGER) with the gate on the node and source, drain and body on vdd. The loads are placed in a row
over the cells, and the n-well of the vdd rail is extended over the row. Each finger lies along the row with a
terminal at each end, and the fingers of one node are stacked 0.69 um apart under one poly plate. The load of a
node sits over the cell that the node drives. Both columns of terminals go down to the rail on li, and the
plate is contacted under its left end, where a met2 branch from the node's wire lands on it through a via. The
ports and the met2 labels of the stage nodes are those of the ring without loads, and a plan with no load
draws that ring polygon for polygon.

The rail's n-tap is the only tap under the loads, so LU.3 limits a load to 20 fingers, whose top lies about
14.4 um from the tap. Both terminal columns must also land on the li over the tap, which takes a tap at least
8.45 um long for an 8 um finger. The members of this build, 14.3 to 15.6 um wide, take it, and the 8 um wide
delay cell of the ring tests is refused. The generator refuses either limit with its figures.

The sizing run takes the longest of 8, 4, 2 and 1 um that the member's cell has room for, and asks the
generator how many fingers of it fit. The 8 and 4 um fingers have been through drc, lvs and pex, and the 2 and
1 um fingers have not. `studies/ring_loads.py` on the four present members (4 um fingers on m0 to m2, 8 um on
m3) and the 5 um member below, each with a three-finger load at 5 and 7 stages, passed drc, lvs and pex in
`signoff run signoff/ring_loads.toml --only drawn` at commit 64ad9c2 (15 of 15 cells).
When the loads were added, the same study wrote the rings of the three balance members and of a member of nine
5 um pull-down fingers under four 0.42/0.35 um pull-ups, each with a three-finger load of 8 um fingers at 5 and 7
stages. All eight passed drc, lvs and pex in `signoff run --only drawn`:

| member | 5 stages (um2) | 7 stages (um2) |
| --- | --- | --- |
| m0 | 960.5 | 1280.7 |
| m1 | 815.9 | 1087.9 |
| m2 | 1539.7 | 2052.9 |
| 9 x 5/0.35 um pull-down | 1766.8 | 2355.7 |

The load row adds 2.57 um to the outline height of a ring with three-finger loads (960.5 against 728.7 um2 for
ring_m0 at 5 stages). Note that Magic gives a load finger's source the whole vdd diffusion of the ring and still
keeps each finger's own drain, so the extracted vdd junction area is about twice the drawn one (27.9 against
14.8 um2 on ring_m0 with three-finger loads). These junctions sit at zero bias between vdd and the vdd well.
The other nets match the schematic. tests/test_ring_layout.py checks each node's fingers against the netlist in
count, size and drawn source and drain, their gates against the node's met2, the well and implants, both
limits, and the load-free rings against tests/cases/ring_polygons.json, which holds the rings as the generator
drew them before it drew loads.

## Results

Figures from `signoff run signoff/startup_clock.toml` of `make signoff` at commit c910e12: the gain bench on the
extracted cells at 50 mV, for the member that the trim table predicts at each corner.

| corner | member | cell over inverter, extracted |
| --- | --- | --- |
| tt | m2 | 1.315 |
| ss | m1 | 1.359 |
| ff | m3 | 1.272 |
| sf | m0 | 1.240 |
| fs | m3 | 1.135 |

All eight cells passed drc, lvs and pex in the same run. Their areas are 117.1, 108.3, 122.7 and 393.6 um2 for
the delay cells of m0 to m3, and 21.7, 31.6, 23.5 and 91.6 um2 for their inverters. doc/sizing.md gives the cell
model's figure of each.

The extraction row holds the block's extracted frequency within 20% of its schematic.
`studies/ring_extraction.sh` runs a five-stage ring of one cell at a corner and 100 mV (1 ms supply ramp,
frequency over rises 4 to 12 of the first stage output) on the schematic and on the netlist of
`signoff extract`. The figures below are for the earlier tt class cell (one 0.42/4 um pull-up finger, two
0.42/0.35 um pull-down fingers, named delay_cell_tt in commit d3c285f), which the compact layout was built on:

| layout | delay cell area | wiring on one stage output | schematic | extracted | ratio |
| --- | --- | --- | --- | --- | --- |
| commit 8597916 (one strip, 25 um long) | 98.5 um2 | 13.4 fF | 195.8 Hz | 135.3 Hz | 0.691 |
| commit d3c285f | 54.1 um2 | 3.58 fF | 195.6 Hz | 166.0 Hz | 0.848 |
| commit d3c285f, 1 um fingers (delay_cell_w1 of the sizes study) | 74.7 um2 | 4.48 fF | 202.6 Hz | 185.0 Hz | 0.913 |

The wiring on one stage output is that of `out` and `in` together, since a ring joins the `out` of one cell
to the `in` of the next. On that cell the gate net carried most of it (3.33 fF of 3.58 fF), and by the area
and edge capacitance above about 1.2 fF of it was the pull-up plate (the gaps between the five 4 um columns
and its two ends) and about 0.6 fF the bar. doc/wiring.md gives the wiring of every net of the members'
cells. The ring study has not been run on the members yet; the rings issue does that.

## Simulator options

ngspice puts gmin (1e-12 S by default) across every junction of every finger, which is about a quarter of the
output conductance of a 0.42/0.35 um nfet finger at 50 mV. With the default, the tt cell's gain at 100 mV on
the schematic was 3.92 instead of 5.00, and the ratio at 50 mV 1.16 instead of 1.29 (before the junction
geometry was netlisted). The tables' junction currents include the gmin of their sweep, so the model matches
ngspice only at the same gmin. Our decks, the table sweep and the signoff configuration use `gmin=1e-15`.

## Output impedance and node capacitance

The cell model gives the impedance into `out` with `in` held, from the same conductance matrix as its gain
(`CellModel.output_impedance`). `CellModel.equation3` returns the parts of equation 3 of "Integrated Cold
Start of a Boost Converter at 57 mV Using Cross-Coupled Complementary Charge Pumps and Ultra-Low-Voltage Ring
Oscillator", Section III-B:

R_o = [r_o3 + (1 + g_m3 r_o3) R_o1] || [r_o4 + (1 + g_m4 r_o4) R_o3]

R_o1 and R_o3 are the output impedances of INV1 at `a` and INV3 at `b`, and r_o and g_m those of M3 and M4 at
their own bias. Equation 3 leaves out two things that the nodal result holds:

- the body effect of M3 and M4, whose sources sit on `a` and `b` while their bodies are on the rails, so g_m
  becomes g_m + g_mbs;
- the junction conductances on `a`, `b` and `out`.

With both added, equation 3 equals the nodal result to rounding. As printed, it is 2% to 3.7% under it, and the
body effect is nearly all of that. The junctions lower R_o by 0.06% or less at every corner but ss, where the
inner nodes balance on femtoamperes and they take 0.55%.

The capacitance at `out` (`CellModel.node_capacitance`) is the cell's own part (cdd of M3 and M4 with their
overlaps, and their drain junctions for the drawn geometry), the gates of an identical next cell and an
optional wiring value. At the threshold the next cell sits at the same point, so each of its six devices adds
its cgg there and, through its cgd, the Miller charge of its drain, which moves by the cell's small-signal
gain to that node. The Miller part uses the low-frequency gain of an unloaded next cell. In a ring the next
cell drives a load of its own, which lowers its gain at the ring frequency, and this part has not been checked
there. The tables hold no
cgs, so the sources of the next cell's M3 and M4 add nothing. `cell.stage` puts the threshold, gain,
impedance, equation 3 and capacitance of one cell together, with the pole 1/(2 pi R_o C).

tests/test_cell_impedance.py compares these with ngspice at the model threshold and 100 mV. The testbench holds
`in` with a voltage source and drives `out` with an AC test current, once on a free cell and once on a cell
that drives a copy of itself. R_o is the real part of the impedance at 10 mHz, the capacitance is its
imaginary part divided by w R_o^2, and the pole is where |Z| has fallen by sqrt 2. The limits are 0.3 mV for
`a`, `b` and `out` at the operating point, 5% for R_o (nodal, equation 3 and INV2 alone) and 25% for the own
and loaded capacitance and the pole. The pytest run of this change gave:

| cell | corner | R_o nodal (Gohm) | equation 3 (Gohm) | ngspice (Gohm) | INV2 alone (Gohm) | C model (fF) | Miller part (fF) | C ngspice (fF) | pole model (Hz) | pole ngspice (Hz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt class | tt | 71.60 | 68.99 | 72.22 | 55.87 | 25.06 | 2.25 | 25.44 | 88.7 | 86.2 |
| tt class | ss | 451.2 | 442.0 | 453.8 | 335.4 | 25.02 | 1.65 | 25.35 | 14.1 | 13.8 |
| tt class | ff | 5.514 | 5.379 | 5.543 | 4.305 | 24.79 | 2.16 | 25.27 | 1164 | 1131 |
| sf_balanced | sf | 21.03 | 20.42 | 21.14 | 12.76 | 5.87 | 1.15 | 6.11 | 1288 | 1206 |
| fs_balanced | fs | 6.691 | 6.454 | 6.755 | 6.328 | 323.2 | 64.6 | 333.0 | 73.6 | 69.7 |

The nodal R_o was 0.5% to 1% under ngspice, and equation 3 2.6% to 4.5% under, which leaves it little room
within 5%. Without the Miller part the capacitance would be 8% to 10% under ngspice for the tt class and 22%
to 23% under at sf and fs. The inner nodes agreed within 0.12 mV.

The tt class also crosses at sf and fs, within 0.4 mV of a rail with a gain of about 0.02, and `cell.stage` gives its
figures there like any other. A caller that needs a switching cell must check the gain.
