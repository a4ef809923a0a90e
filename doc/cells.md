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
tables. The cell model behind it agrees with an ngspice DC sweep of the same schematic to within 0.3 mV in
threshold and 2% in gain at 100 mV and 50 mV (tests/test_sizing.py).

## Layout

The generator in coldstart/layout draws the pfets in an n-well row over the nfet row. Each device has its own
diffusion strip, and its fingers share source and drain. All gates meet on one poly bar between the rows,
contacted at the left as the `in` port. Each row has a tap strip under its met1 rail (n-tap to vdd, p-tap to
vss), and the ports are labelled on met1. One lvtn shape covers both rows.

The netlist writer gives one instance per finger, each with the finger's width. Magic extracts one device per
finger with the same width and length, and netgen merges the parallel fingers, so LVS compares total widths.
A two-finger schematic against a three-finger layout fails with the widths named.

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
the schematic is 3.92 instead of 5.00, and the ratio at 50 mV is 1.16 instead of 1.29. The tables hold the
channel current alone, so the model only matches ngspice with a small gmin. Our decks and the signoff
configuration use `gmin=1e-15`.
