# Delay cell and plain inverter, tt balance class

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

The tt class uses one 0.42/4 um pfet finger as the pull-up and two 0.42/0.35 um nfet fingers as the
pull-down (k = 2). The long pull-up brings the balance point down from k of about 1,000 at 0.35 um to a few
fingers. The choice and its sweep are in doc/sizing.md, which `python -m coldstart size` writes from the tt
tables.

The cell model solves the three inner nodes on the interpolated channel and junction currents of the tables,
and forms the gain at the threshold by nodal analysis from the tabulated gm, gds, gmbs and junction
conductances. A slope taken across the interpolated currents follows the 5 mV grid of the tables instead, and
was 6% low to 14% high at tt. The model is held within 0.3 mV in threshold and 2% in gain of ngspice DC sweeps
of the same schematics, at 100 mV and 50 mV, for the cell and its plain inverter:

- tests/test_cell_model.py runs the cells of tests/cases/cell_model_cases.csv, which cover all five corners,
  the three finger widths and pull-up lengths from 0.35 to 20 um;
- tests/test_sizing.py runs the built tt class and the same cell with one pull-down finger less and more, at
  tt, ss and ff.

In the pytest run of these two files on the tables of this change, the largest differences were 0.12 mV and
1.2%, both for the tt cell with one pull-down finger at ff and 50 mV. At sf and fs the tt cell sits within
0.4 mV of a rail at 100 mV, so the model is compared there on cells balanced for those corners.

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
kit's area and edge capacitance (106.13 aF/um2 and 55.27 aF/um, from the Magic technology file). In the
pytest run of this change that was 2.68 fF extracted against 2.35 fF for the delay cell, and 1.22 fF
against 0.98 fF for the inverter. The estimate leaves out the gate pad and the couplings to other nets.

Cells of other sizes come from the same generator. `studies/generator_sizes.py` writes five delay cells and
their inverters (1 um fingers, three pull-down fingers, two 8 um pull-ups over five 1 um pull-down fingers,
single 0.35 um fingers, and ten pull-down fingers under one, where `out` needs a met1 jog in the channel) with
a signoff configuration. All ten passed drc, lvs and pex in `signoff run --only drawn` on this change.
tests/test_layout.py draws the same sizes and checks the labels, the wells, the lvtn cover and that every
finger is drawn once.

## Results

Figures from `signoff run signoff/startup_clock.toml` on this change (gain bench on the extracted cells at
50 mV, after a 100 mV selection sweep), against the same run on the layout of commit 8597916:

| corner | cell gain at 100 mV | cell gain at 50 mV | inverter gain at 50 mV | cell over inverter | on 8597916 |
| --- | --- | --- | --- | --- | --- |
| tt | 5.10 | 1.434 | 1.094 | 1.31093 | 1.31095 |
| ss | 3.27 | 0.881 | 0.699 | 1.26151 | 1.26148 |
| ff | 2.93 | 0.708 | 0.595 | 1.18977 | 1.18978 |
| sf | 0.022 | not measured | not measured | no member selected | no member selected |
| fs | 0.016 | not measured | not measured | no member selected | no member selected |

At sf and fs the tt cell does not switch at 100 mV, so a search at 100 mV would select no member and the
bench fails there. The sf and fs members are the work of the balance classes.

The extraction row holds the block's extracted frequency within 20% of its schematic.
`studies/ring_extraction.sh` runs a five-stage ring of one cell at tt and 100 mV (1 ms supply ramp, frequency
over rises 4 to 12 of the first stage output) on the schematic and on the netlist of `signoff extract`:

| layout | delay cell area | wiring on one stage output | schematic | extracted | ratio |
| --- | --- | --- | --- | --- | --- |
| commit 8597916 (one strip, 25 um long) | 98.5 um2 | 13.4 fF | 195.8 Hz | 135.3 Hz | 0.691 |
| this change | 54.1 um2 | 3.58 fF | 195.6 Hz | 166.0 Hz | 0.848 |
| this change, 1 um fingers (delay_cell_w1 of the sizes study) | 74.7 um2 | 4.48 fF | 202.6 Hz | 185.0 Hz | 0.913 |

The wiring on one stage output is that of `out` and `in` together, since a ring joins the `out` of one cell
to the `in` of the next. Per net of the delay cell (doc/wiring.md from the build of this change, and the
capacitors of the 8597916 signoff extraction), each capacitor counted on both of its nets:

| net | 8597916 | this change | largest parts now |
| --- | --- | --- | --- |
| in | 6.22 fF | 3.33 fF | vdd 1.40, vss 1.28, a 0.36 |
| out | 7.22 fF | 0.26 fF | a 0.08, vss 0.07, in 0.05 |
| a | 5.62 fF | 1.13 fF | in 0.36, vdd 0.32, vss 0.31 |
| b | 6.73 fF | 1.82 fF | vss 1.39, in 0.24, vdd 0.09 |

The study's deck on the extracted tt cell with every capacitor on `in` or `out`
deleted ran at 193.8 Hz, so the remaining loss is the gate net and the output. By the area and edge
capacitance above, about 1.2 fF of the 3.33 fF on `in` is the plate (the gaps between the five 4 um columns
and its two ends) and about 0.6 fF the bar, and both are set by the finger count and length. With 0.42 um
fingers the ring therefore stays 15% slow, inside the 20% of the row but short of the 10% aimed at. The same
cell with 1 um fingers runs within 9%, because its gate capacitance grows with the width while the plate gaps,
the bar and its ends do not.

The gain row moved by 3e-5 at most. It rose at ss and fell by 2e-5 at tt and 1e-5 at ff. Every pull-up drain
is now a terminal of its own, and with only the pull-up junctions changed the cell model's ratio at tt moves
the same way, from 1.3079 to 1.3078. The pull-down drains keep the areas of 8597916.

The plain inverter is 17.4 um2, against 15.7 um2 on 8597916. The figures of the 8597916 rows come from the
same study and from that commit's signoff run.

## Simulator options

ngspice puts gmin (1e-12 S by default) across every junction of every finger, which is about a quarter of the
output conductance of a 0.42/0.35 um nfet finger at 50 mV. With the default, the tt cell's gain at 100 mV on
the schematic was 3.92 instead of 5.00, and the ratio at 50 mV 1.16 instead of 1.29 (before the junction
geometry was netlisted). The tables' junction currents include the gmin of their sweep, so the model matches
ngspice only at the same gmin. Our decks, the table sweep and the signoff configuration use `gmin=1e-15`.
