# Clock bench

benches/clock.py is the command bench behind the oscillation, prediction, extraction, trim and supply current
rows. It runs the trim search on the whole startup_clock block at each point and judges the block at the code
that the search selects. The search is coldstart/search.py, which the gain bench runs as well, and the
waveforms are measured in Python (coldstart/waveform.py).

## Trim search

The codes are tried in the order that the trim table (build/sizing/trim.json) gives for the corner, member
delay_cell_mK being code K. A code that the ring model predicts not to oscillate at the point (no frequency in
frequency.json's codes) moves to the end, and it is tried only where no predicted code oscillated. Each trial is a
transient of the whole block, and at tt on the extracted block a code that stays at rest still took 24 to 27 s. Every code runs in one interactive ngspice session (`ngspice -p`), so the block is
loaded once per point. The selected code is:

- the first code whose clk swings at least half the supply and whose frequency lies in the trim window of
  trim.json, where the search stops;
- otherwise the oscillating code nearest f0 on a log scale (the earlier one on a tie);
- otherwise none. The bench then prints only swing_ratio, from the first code's run, so the oscillation row
  fails and the other rows have no figure.

A code oscillates where clk has crossed the start band and run 20 periods (see Figures). A code that has not
is given the clk swing over the last three periods of its run. A code is set by alterparam on its select levels
and `reset`. Note that `reset` expands the subcircuits again and drops the save list, so every transient
re-issues its save. Each reset is timed like a load.

## Deck

- the signoff header (or, outside signoff, the kit header of coldstart/kit.py), then the netlists;
- a supply that ramps from 0 to SIGNOFF_VDD in 1 ms, and one source per select line that ramps with it to its
  level, `{level_sel_nK}` or `{level_selK}` (vdd or 0);
- the block instance `xblock vdd 0 clk sel_n0 .. sel_n3 sel0 .. sel3 startup_clock`, with 100 fF on clk;
- a kick on n1 of every member, a Gaussian trrandom current that takes a new value once per predicted period of
  that member, with a standard deviation of sqrt(kT C) times its predicted frequency for C = 10 fF. A member
  that the tool predicts no frequency for is kicked at f0;
- for each code, a transient with a largest step of 1/25 of the code's predicted period (f0 where it has none),
  which saves only clk and the supply current.

The kick node is `xblock.xring_mK.n1` on the schematic and `xblock.xring_mK_n1` on the flat extraction. The
bench reads which of the two the block's netlist holds, and fails where it holds neither. No node is forced, so
there is no .ic, .nodeset or uic. The kick is seeded by `.option seed` from SIGNOFF_SEED, ahead of the header,
because ngspice takes the first seed option of a deck.

The run lasts the ramp, 20 ms for the start and 1.5 times 21 predicted periods. A code that ends with fewer than
20 periods after its start runs once more in the same session, up to 1.5 times 21 of the measured periods, and
a code still short after that counts as not oscillating.

## Figures

| figure | definition |
| --- | --- |
| member | selected code K |
| start_ms | first time after the ramp at which clk has swung from below 37.5% to above 62.5% of the supply, or back |
| hz, trimmed_hz | ten over the time of the last ten periods of clk, between rising crossings of mid-supply |
| swing_ratio | highest less lowest level of clk between the fourth-last and the last rising crossing, over the supply |
| predicted_ratio | the code's frequency in frequency.json ("codes") over hz, absent where the tool predicts none |
| supply_na | mean current from vdd over the last ten periods, unselected switches included |
| extracted_ratio | hz over the hz of the selected code in a second session on the schematic block, corners only |

A missing or garbled trim table, frequency file, netlist or waveform, an ngspice error, or a session that
exceeds 30 minutes for one command makes the bench exit with 1.

## Corners and samples

signoff leaves SIGNOFF_SEED empty at a corner and sets it to the sample number in a mismatch sample. A sample
runs the search inside its own session and has no schematic rerun. Under signoff, SIGNOFF_NETLIST holds the
block with its hierarchy. The schematic rerun takes each netlist (startup_clock, member_supply_switch_mK,
ring_mK, delay_cell_mK) from the first --schematic folder that holds it.

## Running it

    build/venv/bin/python benches/clock.py --corner fs
    signoff sim signoff/startup_clock.toml clock --corner tt --schematic --samples 0 -j 1

| option | default |
| --- | --- |
| --sizing | build/sizing |
| --schematic | cells, then build/cells |
| --corner | tt |
| --vdd | 0.1 |
| --netlist | the schematic block |
| --folder | build/clock/CORNER |
| --seed | 1 |

Every session prints lines that start with `search:`: the load, each reset and each transient, with wall time,
ngspice's own time and the transient's time points. ngspice adds its transient times up until a reset, so each
transient's time is the difference of two rusage readings. A transient over the 25 s budget is flagged.

## Figures on the member rings

These figures came from the earlier bench, which ran the predicted member ring alone.

`signoff run signoff/startup_clock.toml` of `make signoff` at commit c910e12 (extracted rings, 100 fF on out)
gave these figures at the member ring that the trim table predicts at each corner:

| corner | ring | start (ms) | frequency (Hz) | swing | predicted over measured | extracted over schematic | supply (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | ring_m2 | 2.19 | 559.5 | 0.962 | 1.026 | 0.895 | 0.137 |
| ss | ring_m1 | 1.66 | 383.1 | 0.967 | 1.018 | 0.932 | 0.262 |
| ff | ring_m3 | 2.15 | 482.8 | 0.949 | 1.006 | 0.945 | 1.51 |
| sf | ring_m0 | 2.35 | 516.6 | 0.903 | 1.039 | 0.899 | 0.228 |
| fs | ring_m3 | 1.65 | 379.3 | 0.885 | 1.002 | 0.945 | 1.34 |

The 40 samples at tt swung 0.897 to 0.982 of the supply. The trimmed spread is 1.48 (tt over fs), against the
goal of 2, and doc/trim.md sets it beside the tool's figures. The transients of ring_m3, the largest ring (450
devices), took up to 21.9 s on one core, inside the 25 s budget. The others took 4 s or less. These rows stand
on the member rings, not on the block, which does not exist yet.
