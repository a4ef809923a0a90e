# Output select

Each member's buffer reaches clk through two select devices in series, and only the selected member's supply
switch is on. The tool picks the device of each path by the member's class (coldstart/select.py): a pfet path of
0.42/1 um fingers gated by sel_n, or a 5/0.35 um nfet path gated by sel where no pfet path slews the 100 fF clock
load in time. Its finger count is the one that most raises the worst DC swing of clk over the nine process points,
among the counts that move clk by half the supply within 0.3 of the period at the member's points. The built block
has nfet paths of 8, 6 and 6 fingers for m0, m1 and m2 and one 0.42/1 um pfet finger for m3 (doc/block.md).

The oscillation row is not met at sf, ss and tt with this select, nor with any other pass-device select that we
tried. It stays open in signoff/pending with its measured figures.

## Attempts

| select | clk swing, share of vdd | source |
| --- | --- | --- |
| two 0.42/0.35 um pfets per path (the reviewed plan) | DC 0.017 at fs, 0.163 at ff, 0.243 at tt; transient 0.009 at fs, 0.233 at tt, 0.128 at sf | tool's DC model; design review, fifth round (S1, S2) |
| longer path pfets, four buffer copies, transmission gates, a mixed select | none reaches 0.6 at every point, for example 0.143 at sf with 2 um pfets and 0.010 at fs with transmission gates | design review, fifth round (S3) |
| paths by class: m0 one and m1 two 5/0.35 um nfet fingers, m2 one and m3 two 0.42/1 um pfet fingers | transient 0.45 at sf, 0.45 at ss, 0.27 at tt, 0.74 at ff, 0.82 at the fs/tt halfway point, on schematics | design review, sixth round (T1 to T4) |
| paths by class sized by the tool (above) | 0.240 at sf, 0.388 at ss, 0.324 at tt, 0.582 at ff, 0.647 at fs, on the extracted block; DC model 0.414, 0.696, 0.635, 0.595 and 0.701 | `signoff run` at commit 6df3bde (clock bench, 8 cores); doc/block.md |

The extracted block's 40 mismatch samples at tt swing 0.197 to 0.363, like the tt corner.

## Why pass devices fall short

The table gives the drain current of one 0.42 um finger at 100 mV of gate drive (on) and none (off), with 50 mV
across it, from the tool's device tables (ngspice 45, 27 C).

| device | sf on | ss on | tt on | fs on | fs off |
| --- | --- | --- | --- | --- | --- |
| pfet, L = 0.35 um | 14.4 pA | 118 pA | 2.56 nA | 76.6 nA | 20.9 nA |
| pfet, L = 1 um | 0.23 pA | 1.05 pA | 27.2 pA | 1.93 nA | 0.22 nA |
| nfet, L = 0.35 um | 16.0 pA | 0.66 pA | 2.57 pA | 0.41 pA | 0.02 pA |

- A 0.35 um pfet path is the only device that conducts well at ss, and at fs it leaks off more than the fs
  member's whole buffer pull-up delivers. Every unselected pfet path then pulls clk towards its member's rest.
- A 1 um pfet leaks nine times less at fs, but it carries too little at sf and ss to move 100 fF within a
  period of about 2 ms.
- The nfet leaks little anywhere and serves sf and ss. At sf, where it is fast, the unselected nfet paths of the
  other nfet-path members set clk's high level (0.41 of vdd in the DC model).
- A pass device loses its gate drive where it passes its weak level (an nfet near the high level, a pfet near the
  low one). With 100 fF on clk the edges then stretch over most of the half period, which is why the transient
  swings fall short of the DC ones by 0.2 to 0.3 of vdd at sf, ss and tt.
- The tool's DC model agrees with ngspice operating points at fs (tests/test_select_ngspice.py), but it has no
  load on clk, so it does not see the last effect. Its edge bound does, at one level only.

## Next step

Each member's buffer alone swings 0.77 (sf), 0.89 (ss) and 0.87 (tt) of vdd on 100 fF (design review, sixth
round, T7), so a select that keeps every unselected path off the load node should meet the row. One form is a
light select node that drives a shared clk driver, but that driver's threshold must lie inside the select node's
levels at every corner, which has not been shown.
