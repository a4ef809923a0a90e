# coldstart

`coldstart` sizes the start-up clock of a thermoelectric cold-start chip on SkyWater sky130. The clock is a
ring oscillator of stacked-inverter delay cells ("Integrated Cold Start of a Boost Converter at 57 mV Using
Cross-Coupled Complementary Charge Pumps and Ultra-Low-Voltage Ring Oscillator", Section III-B) that runs
from 100 mV on sky130_fd_pr__nfet_01v8_lvt and sky130_fd_pr__pfet_01v8_lvt. Every figure of the clock is taken
at 100 mV and 27 C, and no other supply or temperature is specified. A small sag below 100 mV takes the
swing under half the supply at ff and fs, the corners that meet the oscillation row at 100 mV, and a deeper one
stops the ring at fs. The trim code is chosen at 27 C. With that code held, the frequency rises many-fold
from a cold die to a warm one, and at ff the swing falls under half the supply as the die warms. These cases come
from runs of the extracted block outside our benches, which run 100 mV and 27 C only. The tool builds device tables
from batch ngspice sweeps over the kit corners and the process points between them, chooses the members of the
ring bank for balance and speed together (one delay cell of its own p/n balance each, serving neighbouring corners),
sets the trim target f0 from the corners' ceilings, brings each member's ring into the trim window by its stage
count and a fixed load on every stage node, predicts its frequency, sizes each member's supply switch and select
path, writes the schematics and draws the layouts with gdstk. The block, startup_clock, holds every member ring
behind its own supply switch, and each member's buffer reaches clk through its select path.

## Commands

On a fresh machine, two commands do everything:

| command | what it does |
| --- | --- |
| `make` | creates a virtual environment under build/venv with the packages of requirements.txt, then builds the device tables and the mismatch table, the sizing with its reports (build/sizing with the ring stage counts in rings.json, build/doc/balance.md and sizing.md, and the plot build/doc/balance.png), the schematics of the cells and rings (build/cells) and the layouts (build/gds), extracts the layouts with `signoff extract`, reports the wiring capacitance of each net (build/doc/wiring.md), predicts the frequency of each predicted ring on that wiring (build/sizing/frequency.json), and reports the switches, the select and the extracted block's size (build/doc/block.md), printing the measured load time of one ngspice session of the extracted block |
| `make test` | runs our tests (pytest), then `signoff run signoff/startup_clock.toml` on the whole design, then prints the clock bench's session times and signoff/pending |

`make update-cells` copies the generated schematics, reports and plot over the committed ones in cells/ and
doc/ (balance.md, balance.png, sizing.md, wiring.md and block.md). The committed files must equal the built ones, which
signoff checks. It also adds the extracted member cells to cells/wiring_references.json, from which the sizing run
estimates the wiring of cells that are not drawn yet. doc/balance_plot.py draws the plot from
build/sizing/balance.json. `make trim-report`, after `make test`, writes doc/trim.md from the sizing run and the
clock bench's figures of the signoff run.

## What the machine must provide

- ngspice 45, Magic, Netgen and KLayout on the PATH, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).
- `signoff`, the sign-off command of this project. It runs DRC, LVS, extraction and our benches on the
  extracted netlists, and judges the specification in signoff/startup_clock.limits.toml. `make` also uses its
  `signoff extract`, whose netlists are the ones that signoff simulates. Only a last line of
  `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` means that everything that failed is an
  open item in signoff/pending.
- Python 3.11 or newer. The packages (numpy, gdstk, matplotlib, pytest) come from PyPI through `make`.

## Layout of the repository

| path | contents |
| --- | --- |
| coldstart/ | the sizing tool (`python -m coldstart tables`, `size`, `cells`, `layout`, `wiring`, `wiring-references`, `predict`, `block-report`, `trim-report`); coldstart/members.py chooses the members and places their rings (doc/trim.md), coldstart/ring.py holds the stage count and the frequency model (doc/ring.md), coldstart/select.py sizes the supply switches and select paths (doc/block.md) |
| benches/gain.py | the gain bench that signoff runs at every corner, on the member that the trim search of the block selects at 100 mV |
| benches/clock.py | the clock bench: trim search of the startup_clock block from a supply ramp, then start, frequency, swing and supply current at the selected code (doc/clock.md) |
| benches/same_member.py | run by `make signoff`: the gain and clock benches select one member at tt |
| cells/ | the generated schematics (committed) |
| signoff/ | the sign-off configuration, the locked specification and the open items |
| studies/ | short studies behind design decisions: the sized member supply switches in both states at the five corners (doc/switch.md), the extracted ring against its schematic, the session load time, and cells of other sizes from the layout generator |
| doc/ | the design review, the cell report, the ring model, load time and clock bench notes, the generated balance study with its plot, the generated sizing and wiring reports, and the trim report of the last signoff run |
| tests/ | our tests; tests/cases holds inputs written here, tests/faults the deliberate test bugs of the signoff fault entries, and files taken from elsewhere go in tests/fixtures (there are none yet) |

## Simulator options

ngspice places gmin (1e-12 S by default) across every junction, which is as large as the conductance of one
lvt finger at 100 mV. With it, the tt cell's gain at 100 mV falls from 5.0 to 3.9 in ngspice. All our decks,
the table sweep and the signoff configuration therefore set `gmin=1e-15` (coldstart/kit.py gives the header
lines).

Every finger is netlisted with its drawn source and drain area and perimeter. BSIM4 gives a junction with
neither a saturation current of 1e-14 A, about twenty times what the drawn one leaks (doc/cells.md).
