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

The generator in coldstart/layout draws the pfets in an n-well row over the nfet row. Each device has its own
diffusion strip, and its fingers share source and drain. All gates meet on one poly bar between the rows,
contacted at the left as the `in` port. Each row has a tap strip under its met1 rail (n-tap to vdd, p-tap to
vss), and the ports are labelled on met1. One lvtn shape covers both rows.

The netlist writer gives one instance per finger, each with the finger's width. Magic extracts one device per
finger with the same width and length, and netgen merges the parallel fingers, so LVS compares total widths.
A two-finger schematic against a three-finger layout fails with the widths named.

Each finger is also netlisted with its drawn source and drain (ad, as, pd and ps), taken from the generator:
a terminal at the end of a device is the finger's own, and one between two gates is split between them, as
Magic splits it. This matters at 100 mV. BSIM4 gives a junction with neither area nor perimeter a saturation
current of 1e-14 A, about twenty times what a drawn 0.42 um terminal leaks, and at ss the inner nodes of the
cell balance on currents of about 10 fA. At ss and 100 mV, `benches/gain.py --corner ss --vdd 0.1` gives the
tt cell a gain of 2.69 at 27.5 mV on the schematic without geometry, and 3.27 at 28.1 mV on the schematic
with the drawn junctions, where the model gives 3.25 at 28.1 mV and the extracted cell 3.27 in the signoff
run below. The tables hold the junction currents of
such fingers, so the model, the schematic and the extracted cell carry the same junctions.
tests/test_netlist.py checks that the summed junctions equal the drawn diffusion outside the gates.

## Results

Figures from `signoff run signoff/startup_clock.toml` (gain bench on the extracted cells at 50 mV, after a
100 mV selection sweep):

| corner | cell gain at 100 mV | cell gain at 50 mV | inverter gain at 50 mV | cell over inverter |
| --- | --- | --- | --- | --- |
| tt | 5.10 | 1.43 | 1.09 | 1.31 |
| ss | 3.27 | 0.88 | 0.70 | 1.26 |
| ff | 2.93 | 0.71 | 0.59 | 1.19 |
| sf | 0.022 | not measured | not measured | no member selected |
| fs | 0.016 | not measured | not measured | no member selected |

At sf and fs the tt cell does not switch at 100 mV, so a search at 100 mV would select no member and the
bench fails there. The sf and fs members are the work of the balance classes. The delay cell is 98.5 um2 and
the plain inverter 15.7 um2 in the same run.

## Simulator options

ngspice puts gmin (1e-12 S by default) across every junction of every finger, which is about a quarter of the
output conductance of a 0.42/0.35 um nfet finger at 50 mV. With the default, the tt cell's gain at 100 mV on
the schematic was 3.92 instead of 5.00, and the ratio at 50 mV 1.16 instead of 1.29 (before the junction
geometry was netlisted). The tables' junction currents include the gmin of their sweep, so the model matches
ngspice only at the same gmin. Our decks, the table sweep and the signoff configuration use `gmin=1e-15`.
