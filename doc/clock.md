# Clock bench

benches/clock.py is the command bench behind the oscillation, prediction, extraction, trim and supply current
rows. It runs one ring at each point from a supply ramp and measures its start, frequency, swing and current in
Python (coldstart/waveform.py).

Until the bank exists, the bench runs, at each point, the member ring that the tool's trim table
(build/sizing/trim.json) gives for the corner, alone. It does not yet run the bank, its supply switches or its
output select, and it does not search the trim codes. The selected code is therefore the predicted one, and a
member that fails at its corner fails the row rather than passing the search on to the next code.

## Deck

Each run is one ngspice session on one thread with these parts:

- the signoff header (or, outside signoff, the kit header of coldstart/kit.py), then the netlists;
- a supply that ramps from 0 to SIGNOFF_VDD in 1 ms, and no other source of voltage;
- the ring instance `xring vdd 0 out ring_mK`, with 100 fF from out to ground for the charge pump's clock input;
- a kick on the first stage node (xring.n1), a Gaussian trrandom current that takes a new value once per
  predicted period, with a standard deviation of sqrt(kT C) times the predicted frequency for C = 10 fF (each
  value alone would move 10 fF by one kT/C standard deviation in a period);
- a transient with a largest step of 1/25 of the predicted period, which saves only out, n1 to nn and the supply
  current, and writes them with wrdata.

No node is forced, so there is no .ic, .nodeset or uic. ngspice has no device noise, and a ring that is
symmetric enough can rest at its metastable point without the kick. The kick is seeded by `.option seed` from
SIGNOFF_SEED, ahead of the header, because ngspice takes the first seed option of a deck. trrandom repeats for a
seed, where trnoise does not. The member rings of this release start from the ramp alone: at tt, ring_m1 started
at 2.38 ms both with the kick and without it (one run each, on its extracted delay cells).

The run lasts the ramp, 20 ms for the start and 1.5 times 21 predicted periods, because a ring that meets the
prediction row can be 1.5 times slower than predicted. A run that still ends with fewer than 20 periods after
the start is repeated once, up to 1.5 times 21 of the measured periods after the start, and the bench says so.

## Figures

| figure | definition |
| --- | --- |
| member | index K of the ring_mK that ran |
| start_ms | first time after the ramp at which out has swung from below 37.5% to above 62.5% of the supply, or back |
| hz, trimmed_hz | ten over the time of the last ten periods of out, between rising crossings of mid-supply |
| swing_ratio | highest less lowest level of out between the fourth-last and the last rising crossing, over the supply |
| predicted_ratio | frequency of frequency.json at the point over hz |
| supply_na | mean current from the supply over the last ten periods |
| extracted_ratio | hz over the hz of the same deck on the schematic ring and delay cell, at the corners only |

A rising crossing counts only once out has been below 37.5% of the supply since the one before, so noise about
mid-supply counts once. The run must hold at least 20 periods after the start. A missing or garbled waveform
file, a waveform that ends before the run, a ring that never swings across the start band, or a failed ngspice
run makes the bench exit with 1.

## Corners and samples

signoff sets SIGNOFF_SEED to the sample number in a mismatch sample and leaves it empty at a corner, and its
header then holds `.option seed=1` and MC_MM_SWITCH=0. In a sample the header holds `.option seed=N` with the
same N and MC_MM_SWITCH=1, and the run folder ends in tt_sample_N. The bench takes an empty SIGNOFF_SEED as a
corner, kicks it with seed 1 and reruns it on the schematic. A sample has no schematic rerun, since the
extraction row has no samples. SIGNOFF_NETLIST is one file that holds every cell of the bench's cell list.

## Running it

Under signoff the bench reads the trim table, rings.json and frequency.json from the paths on its command line,
and the schematics for the rerun from cells/ (or --schematic). Outside signoff it takes the same options and
these:

    build/venv/bin/python benches/clock.py --corner ss --netlist ring_m1.spice --netlist delay_cell_m1.spice

| option | default |
| --- | --- |
| --corner | tt |
| --vdd | 0.1 |
| --netlist | the member's ring and delay cell from the schematic folder |
| --folder | build/clock/CORNER |
| --seed | 1 |

Each session prints a line that starts with `clock:` and gives its wall time, the ngspice load time (netlist
loading and subcircuit expansion, which holds the parsing time that ngspice also prints), the transient time and its time points. A transient over the 25 s
budget is flagged with the excess, and one more line gives the time of the whole bench.

## Figures on the member rings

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
