# Ring model

coldstart/ring.py sets the stage count of each member and predicts the frequency of its ring from the device
tables. The stage count comes from equation 1 of the cold-start paper (Section III-B). The frequency does not,
because equation 1 describes the onset of oscillation, while the members have gains of 2.3 to 5.2 at the points
where they are selected and run rail to rail. The design review (R2) found equation 1 at 0.39 to 0.58 of the
ngspice frequency.

## Stage count

A member's least stage count is the smallest odd n, 5 or more, with A cos(pi/n) >= 1 + m. A is the least of the
member's gains at the switching threshold over the process points where the trim table selects it, and m its
mismatch margin in gain terms. An even count is refused, because a ring of an even count latches, and so is a
count under 3. No count above 31 is offered.

The sizing gives the mismatch margin in ln k (3 sigma of ln Ip/In of INV2). We scale the pull-down to
k exp(-margin) and k exp(+margin) at each point, take A_low as the lower of the two gains there, and use
m = A / A_low - 1, so A cos(pi/n) >= 1 + m holds exactly where A_low cos(pi/n) >= 1. Where a member serves
several points, the least gain and the largest m are taken, which may come from two different points, so the
count errs towards the longer ring. The three members of this build need 5 stages:

| member | points | least gain | m |
| --- | --- | --- | --- |
| m0 | sf | 2.58 (sf) | 0.73 |
| m1 | tt, ss, ss_0.5, ff_0.5, sf_0.5 | 2.47 (sf_0.5) | 0.54 |
| m2 | ff, fs, fs_0.5 | 2.27 (fs) | 0.40 |

## Frequency

The frequency model integrates the ring in time on the stage outputs, C dv/dt = I, so each step moves every
output by the net table current over its loaded capacitance, and every edge runs on the input waveform that the
stage before really gives it. Nothing in it is fitted to a ring.

- The stage table holds, over a 4 mV grid of vin and vout, the net current into out with a and b at DC, and the
  charge coefficients of in and out. These come from the table capacitances (cdd and the drawn drain junctions
  of M3 and M4 on out, cgg of the six gates of the next cell, each gate's cgd or cgs to a, b and out times that
  node's DC slope) and from the wiring capacitors of the extracted cell (build/sizing/wiring.json). The tables
  hold the drain side only, so a source capacitance is read as the drain capacitance of the swapped device.
- a and b hold a tenth to a third of the charge of out and settle ten times faster or more, so they are taken at
  DC with a first-order lag. The charge they take leaves them J^-1 (C dx/dt - C_in dvin/dt - C_out dvout/dt) off
  their DC values, which moves the current into out through M3 and M4. Without the lag the rings came out 4 to 9%
  fast.
- The ring starts from the rails in turn, with two neighbours low, and is integrated by RK4 with 50 steps per
  rail-to-rail swing at the fastest node's slope. The period is read once the period and the swing of node 1
  each hold within 1e-4 from one turn to the next. A ring whose swing falls under 5% of the supply is reported as
  dying away, and the integration stops after 40,000 steps or 40 turns.
- `buffered` adds the buffer cell of the ring subcircuit on n1. Its output carries only its own drains, so it
  switches fast and loads n1 through its gate-to-drain capacitance, which lowers the frequency by 13 to 14%.
- A stage load (`load`, a sizing.Branch of pfet_01v8_lvt fingers of 0.42 x 8 um with the gate on the stage node
  and source, drain and body on the supply) adds the fingers' cgg at vgs = supply - vout, vds = 0 and vsb = 0 to
  the charge of out. The buffer output is not a stage node and carries no load. `load_capacitance` gives the
  load's mean capacitance over the swing, its gate charge from 0 to the supply over the supply, which is 6.91 fF
  per finger at tt.

The sizing run evaluates hundreds of rings, so `frequencies` builds the stage table of every case and integrates
all the rings together with `oscillate_many`. The rings share one stage count, supply and buffering and run in
lock-step over a batch axis, each with its own time step, step cuts, crossings and settling test, and a ring that
dies away or does not settle returns its error without stopping the others. `oscillate` is `oscillate_many` on
one table, and the batch gives the same frequencies, turns and steps to the last bit as the single-ring
integration of commit dab9958 on the members' rings (tests/test_ring_batch.py). On one core, 100 rings (the
members at their nine points, with the buffer and wiring) took 72 s through `frequencies` against 179 s one at a
time before. The stage table is now most of it, 0.56 s per ring against 64 ms per ring for the integration.
A ring that never crossed the middle, such as a cell far outside its window, ran to the 40,000-step limit and
held up its batch until then (six such rings took 64 s together). The model now stops a ring that has not crossed
twice in 8,000 steps, as stalled.

The sizing run builds the stage tables of a thousand candidate rings, so the grid is 4 mV and the inner nodes
are first solved on every fourth level, whose solution is the Newton guess of the full grid, with a Newton
tolerance of 0.1 uV. Against the 2.5 mV grid these move the recorded member rings by 0.07% at most
(tests/test_ring_batch.py). A 5 mV grid moved them by 0.12% at most but failed the transfer-curve test of
tests/test_ring.py, where the current on the curve at vin = 30 mV came to 1.4% of that 10 mV off it, over the 1%
limit. The 4 mV grid passes it.

## Wiring of a cell not drawn yet

The sizing run predicts the ring frequency of every candidate before any of them is drawn or extracted. It takes
the wiring from coldstart/wiring.py estimate(), which draws the candidate's delay cell in memory with the layout
generator and takes the extracted wiring of the drawn delay cell nearest to it in ln width, ln height and ln
fingers, every capacitor scaled by the ratio of the two semi-perimeters (width plus height). The drawn cells are
every member that a sizing run has chosen and that has been extracted, kept in cells/wiring_references.json,
which `make update-cells` extends. A candidate that was drawn before gets its own wiring, so the choice settles
once its members have all been drawn.

A first estimate gave every net pair one coefficient per um of semi-perimeter, fitted through zero over the drawn
members. On the three members of the rings change it predicted each member's ring, left out of the fit, within
0.7% (studies/wiring_estimate.py, one run). The members chosen for speed span smaller and larger cells, and there
the in net came to 0.13 to 0.50 fF per um of semi-perimeter, because it follows the gate fingers it joins more than
the outline. The sizing run's ring of the sf member then came out 26% under the same ring on its extracted wiring,
which is why the nearest drawn cell is scaled instead. doc/wiring.md gives the leave-one-out ratio of every net
of the present members.

- Two drawn cells can share an outline and differ in fingers (a pull-down of one or of four 5 um fingers under
  two 0.42 um pull-ups), so the fingers are part of the distance and of each reference's name.
- One estimate draws the cell, which took a median of 53 ms and at most 256 ms over 282 candidates, on a machine
  shared with other workers. A candidate asked for again comes from a cache.

## Agreement with ngspice

studies/ring_frequency.py runs 5-stage rings of the predicted member at each of the nine process points in
ngspice 45 at 100 mV and 27 C, started from the rails in turn, and reads the frequency of n1 over 6 periods after
3. The schematic rings use cells/*.spice with no wiring, and the extracted rings build/extracted/*.spice with the
model given the wiring of wiring.json. The model over ngspice was:

| point | member | schematic | schematic, buffer | extracted | extracted, buffer | extracted (Hz) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | m1 | 1.002 | 1.001 | 1.002 | 1.001 | 372.1 |
| ss | m1 | 1.002 | 1.002 | 1.000 | 1.000 | 38.7 |
| ff | m2 | 0.993 | 0.992 | 0.994 | 0.992 | 385.8 |
| sf | m0 | 0.999 | 0.998 | 0.999 | 0.998 | 714.7 |
| fs | m2 | 0.992 | 0.992 | 0.992 | 0.992 | 309.7 |
| ss_0.5 | m1 | 1.001 | 1.001 | 1.000 | 1.000 | 128.1 |
| ff_0.5 | m1 | 0.999 | 0.999 | 0.999 | 0.999 | 966.3 |
| sf_0.5 | m1 | 1.000 | 1.000 | 1.001 | 1.000 | 159.5 |
| fs_0.5 | m2 | 0.996 | 0.996 | 0.995 | 0.995 | 174.8 |

The model is within 0.8% of every ring. The m2 rings are the furthest off, 0.8% slow. We have not traced that
difference; the long single pull-up finger of m2 makes its intrinsic gate charge the largest of the three members.

tests/test_ring.py holds the one-point check: the member with the largest spare of the trim table (m1 at ss_0.5,
2.78 in ln k from the nearer edge of a window 3.03 in ln k from centre to edge), as a bare ring and with its
buffer, against ngspice transients of its schematic cell. It passes within 0.75 to 1.33, which catches a factor
of 2 either way, and printed 150.6 Hz against 150.4 Hz, and 128.8 Hz against 128.7 Hz with the buffer.

tests/test_ring_load.py checks the stage load at tt against ngspice, each within 0.9 to 1.1, so half or twice the
load fails. The mean capacitance of 4 load fingers under a 10 us gate ramp from 0 to 100 mV came to 27.66 fF in the
model and in ngspice, and both rise from 27.33 fF at 10 mV to 28.03 fF at 90 mV. The 5-stage m1 ring with its
buffer and 4 load fingers on every stage node, as the ring writer gives it, ran at 272.7 Hz in the model and 272.1
Hz in ngspice, against 377.4 Hz and 376.9 Hz without the load.
