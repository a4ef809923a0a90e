# ngspice session load time

A session of the whole extracted block spends more time loading its netlist than running its transient, because
ngspice expands the kit's device subcircuits in a time that grows with the square of the device count.
coldstart/load_time.py gives the tool two functions for its device budget:

| function | result |
| --- | --- |
| `load_seconds(devices)` | expected load time (s) of a flat netlist of that many kit devices, one core |
| `extracted_devices(netlist_path)` | kit device instances of a netlist, through its subcircuits |

`load_seconds` is 3.18e-5 s times N^2. The coefficient is the least-squares fit through zero of the three figures
of the architecture (8 s at 500, 33 s at 1,000 and 127 s at 2,000 flat lvt nfets at tt, ngspice 45, one core),
to which the law gives 8.0, 31.8 and 127.3 s.

`extracted_devices` counts every instance of a kit device (a name that begins with `sky130_fd_pr__`) as one, and
every instance of a subcircuit of the same file as that subcircuit's count. The top level counts where it
instantiates anything. Otherwise, as in an extracted netlist, each subcircuit that no other instantiates counts
once. An unknown subcircuit, a loop of subcircuits and a missing `.ends` are refused. The member rings of this
build hold 330 (ring_m0), 330 (ring_m1) and 270 (ring_m2) devices after extraction, 930 in all.

## Measurement

studies/session_load.py writes the three extracted member rings into one deck under the header of
`kit.deck_header("tt")`, instantiates each of them twice (1,860 devices) on a 100 mV supply, and ends the run
after `rusage all` without an analysis. A second deck holds the header and the supply alone, which gives the
share of the kit's model section. Each deck ran once with ngspice 45 on one thread, while other workers kept the
machine's load average at 7 to 12 on its 8 cores.

| deck | kit devices | loading (s) | expansion (s) | of it parsing (s) | load (s) | wall (s) | load_seconds (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| header alone | 0 | 10.3 | 0.0 | 0.0 | 10.3 | 10.4 | 0.0 |
| rings twice | 1,860 | 10.9 | 90.4 | 37.1 | 101.3 | 101.7 | 110.1 |

- ngspice times the parsing (its "Netlist parsing time") inside the span that it reports as "Subckt and Param
  expansion time", so a session's load is the loading time plus the expansion time. The wall time of the run
  agrees with that sum, 101.7 s against 101.3 s, and not with the sum of all three figures (138.4 s). Note that
  `session_times` in benches/clock.py adds all three and so counts the parsing twice.
- The measured load is 0.92 of the law, and 0.83 of it once the 10.3 s of the header alone is taken off. An
  earlier run of the same deck, before the wall time was recorded, gave 11.2 s of loading and 88.5 s of
  expansion (99.7 s).
- The law holds no fixed part, while the kit's model section alone took 10.3 s to load.
- One deck does not test the exponent. A setup try of ring_m2 alone (270 devices, included rather than written into
  the deck, not repeated) took 4.2 s of expansion, against 90.4 s here. That is about 22 times the expansion for
  6.9 times the devices, an exponent near 1.6 rather than 2 over that range.

tests/test_load_time.py checks `extracted_devices` on tests/cases/load_time_netlist.spice and the law at 1,000 and
2,000 devices. It runs no ngspice load.
