Design review of the start-up clock
===================================

The plan was reviewed before any design work, from the specification and the plan alone. The findings and
the fixes taken into the plan are listed below, with the test or run that covers each one. Where that test or
run belongs to a part of the block that is not built yet, the part is named and the finding stays open with it
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - R1
     - A passive output select cannot pass half the supply while the unselected rings rest at vdd. With four
       such paths, clk swings only 0.35 to 0.43 of the supply.
     - high
     - Only the selected member is powered. A header and a clamp per member hold an unselected member's
       supply and output at vss, and each output reaches clk through two series pfets gated by sel_n.
     - The clock bench on the extracted startup_clock with the real buffers and the 100 fF load. The row is
       met at ff (0.582) and fs (0.647) and open at sf (0.240), tt (0.324) and ss (0.388), for the reasons in
       doc/select.md.
   * - R2
     - Equation 1 of the cold-start paper predicts about half the real ring frequency (ratios of 0.39 to 0.58
       against ngspice).
     - high
     - Equation 1 only sets the stage count. The frequency comes from an edge integration on the device
       tables, with no constant fitted to the rings it is checked against.
     - ``tests/test_ring.py`` checks the frequency model against an ngspice ring of the m1 member at ss_0.5,
       its most centred point. The prediction row is met on the member rings at the five corners (1.005 to
       1.035, doc/clock.md). The model is within 0.8% of ngspice on every member ring in doc/ring.md.
   * - R3
     - A fixed deck cannot know which member the trim selects, so the gain row could be judged on a cell
       that is not in use.
     - high
     - The gain bench is a command. It takes the member for the point and sweeps only that member's cell
       and its plain inverter at SIGNOFF_VDD.
     - The ``gain`` bench runs the clock bench's trim search (coldstart/search.py) on the extracted block, and
       ``benches/same_member.py`` checks after ``signoff run`` that both select one member at tt (member 2 in
       the run at commit 6df3bde).
   * - R4
     - Without device noise a short symmetric ring may sit at its metastable point for seconds of simulated
       time, so start-up is not tested and run length has no bound.
     - high
     - Each bench adds a repeatable trrandom current of kT/C size on one node of each member, seeded from
       SIGNOFF_SEED, and forces no node. Runs last the start time plus 20 periods.
     - The clock bench prints the start time at every corner and sample. The member rings start in 2.0 to
       14 ms at their corners (doc/clock.md). The bench has not yet shown the kick starting a ring that rests
       at its metastable point, because these rings start from the ramp alone.
   * - R5
     - With 0.35 um pull-ups the fs member needs about 10^5 times the pull-up width in its pull-down, which
       is too large to extract, simulate or power.
     - high
     - Members with wide pull-downs take long pull-ups (4 to 20 um) instead, which brings k down to the
       hundreds. The tool bounds the extracted device count and each member's current.
     - The tool's device count and member current report, and the supply-current row (trim, not built yet).
       The tt cell drawn now uses a 4 um pull-up (doc/sizing.md).
   * - R6
     - An even-stage bug can land while the oscillation row is open, because only pending items fail.
     - high
     - Two fault entries: an own test in ``make test`` that fails on any even ring in the built netlists,
       and a ``spec:oscillation`` entry once that row is met. Every member output is labelled.
     - The ``even_stage_count`` fault entry, whose patch gives every ring an even count and whose own test
       (``tests/test_ring_stages.py``) fails on the built ring netlists, is caught in the faults check. The
       ``even_stage_count_block`` entry rebuilds the block from the patched tool, and signoff reports that it
       can catch nothing while ``spec:oscillation`` fails without it, so it is pending.
   * - R7
     - The clock bench needs far more transients than first counted (about 230 at K = 5).
     - high
     - One ngspice session per point with alterparam and reset, a search that starts at the predicted code,
       no schematic rerun in mismatch samples, and 25 s per transient.
     - The search runs in one session per point with alterparam and reset, and codes that the ring model
       predicts not to oscillate run only where no predicted code did. ``make test`` lists every session's load
       and transient time. On the extracted block (955 devices) a load took 4.5 to 7.3 s under signoff, and
       one transient 24 to 84 s on a loaded machine, over the 25 s budget.
   * - R8
     - A table grid that stops at -50 mV misses the off devices of the cell, which sit near -85 to -92 mV of
       gate drive.
     - medium
     - The tables span -150 to 150 mV of gate and drain voltage, and a look-up outside the grid is an error.
     - ``tests/test_tables.py``: look-ups just past each grid edge fail, and one interpolated point is
       compared with an ngspice operating point.
   * - R9
     - A multi-finger device netlisted with m alone gets the mismatch of one finger.
     - medium
     - The netlist writer gives one instance per finger, never m alone.
     - ``tests/test_mismatch.py``: the spread of a ten-finger device against one wide device and one finger
       with m = 10. ``tests/test_netlist.py``: the writer gives exactly one instance per finger and no m.
   * - R10
     - The on/off ratio of one device at 100 mV is only 5 to 13, lower than first assumed.
     - medium
     - The plan uses 5 to 13, and the select is sized on the worst case.
     - Covered by the R1 bench, and the one-point checks of the select in ``tests/test_select_ngspice.py``.
   * - C1
     - A pfet header with an nfet clamp is an inverter from sel_n to the member's supply, so it follows the
       same p/n spread as the ring. No clamp-to-header ratio both powers the member at sf and holds it off at
       fs.
     - high
     - The clamp is not an nfet. A pfet clamp on a second, complementary strap keeps the ratio within one
       device type. Both select states are to be checked at all five corners with the ring load.
     - ``studies/member_supply_switch.py`` runs each sized pfet switch in both states at the five corners with
       its ring and buffer as load (doc/switch.md, within 0.009 of vdd of the tool). ``tests/test_select_ngspice.py``
       checks both states at sf and fs against the tool, and the block passes drc, lvs and pex.
   * - R11
     - At fs an off lvt pfet still passes about a fifth of its on current, so every unselected path pulls clk
       towards its resting level. With two series 1/0.35 um pfets per path and the unselected paths at 35 mV,
       clk swings 0.57 of the supply with four unselected paths, 0.49 with six and 0.43 with eight. A
       transmission gate does the same, and a pfet shunt on the middle node does worse.
     - high
     - The tool finds P, the most paths on one select node for which its DC check gives clk a swing of at
       least 0.6 of the supply at every corner, from the real resting levels, the selected member's real
       supply and the real buffer levels. Where K is larger than P, the members are grouped by balance class,
       and each group's select node drives a group buffer on its own group switch.
     - The tool's DC check at nine points (doc/block.md, P = 1, so no grouping serves and the select is built
       with one node), compared with ngspice operating points at fs in ``tests/test_select_ngspice.py``, and
       the clock bench at fs on the extracted block (0.647).
   * - R12
     - The two-header switch reaches 0.9 of vdd at fs only with very wide headers, and then still rests well
       above vss. With no ring load, 2 um headers give 0.78 to 0.82 of vdd for any clamp from 0.42 to 2 um,
       and 8 um headers over 1 um clamps reach 0.90 but rest at 0.14 (fs) to 0.19 (sf).
     - medium
     - The tool reports the header area, the resting level and the selected level of every switch at every
       corner, and P is set on the level that the switch really reaches.
     - doc/switch.md (the switch study with the ring and buffer as load) and doc/block.md. No member needs the
       two-header switch.
   * - R13
     - The argument that two pfets keep their ratio over the corners holds only for equal finger widths. With
       no load the unselected level spans 0.34 to 0.36 of vdd for a 1/1 um switch, but 0.42 to 0.59 for
       2/1 um, 0.15 to 0.31 for 1/2 um and 0.45 to 0.72 for four 0.42 um fingers against 1 um.
     - medium
     - The header, the clamps and the path pfets share one finger width, and their ratios are set by finger
       count. Every study of the switch and the select is netlisted by our netlist writer, one instance per
       finger.
     - Header and clamp are 0.42/0.35 um fingers; the select devices now follow the member's class
       (doc/select.md). The switch study and the one-point checks use the writer's instances.
   * - R14
     - An unselected switch leaks from vdd to vss all the time, and at fs this leakage dwarfs what a header
       carries for its selected member. A 1:1 switch leaks 21.7 nA per um of header at fs, against 11.2 pA per
       um at 10 mV of drop for the sf member selected at sf.
     - medium
     - The tool adds the leakage of every unselected switch at every corner to the block current and to its
       supply_na prediction.
     - The tool's block current (doc/block.md) against the supply-current row on the extracted block: 25.2
       and 25.5 nA at tt, 434 and 447 nA at ff, 1.58 and 1.63 uA at fs. ``tests/test_select_ngspice.py``
       compares one switch's leak with ngspice at sf and fs.

Third round: members for one frequency
--------------------------------------

The first members were chosen for balance alone, and their 5-stage rings spread 17 times in frequency over the
five corners. The plan then chose members for balance and speed together, and that change was reviewed once,
from the specification and the plan alone, with short ngspice 45 runs on the kit's models at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covering test or run
   * - F1
     - The fastest fs candidate fails the gain row, so a ceiling taken over window membership alone sets f0
       from a cell that the block cannot use. At fs, 5-stage rings of 2 um pull-ups over 2/0.35 um
       pull-downs with 1, 2 and 4 pull-up fingers run 385, 419 and 451 Hz, at 50 mV ratios of 1.14, 1.06 and
       0.99.
     - high
     - A candidate counts towards a ceiling only where it also meets the 50 mV cell-over-inverter admission
       (the cell at least 1.05 times its plain inverter) at that corner.
     - ``tests/test_members.py`` (the admission at its floor, counting pairs), the ceiling table of
       ``doc/trim.md``, and the gain row at the five corners in ``signoff run``.
   * - F2
     - One member cannot keep a factor-2 window over two neighbouring process points, because both device
       currents move the same way by 1.5 to 2 from one point to the next. The frequency rules at all nine
       points would take 7 to 9 members.
     - high
     - The frequency rules hold at the five corners, where the spread row binds. The halfway points keep a
       member by balance alone, and their predicted frequency is a figure of the trim table.
     - ``tests/test_members.py`` (a run needs the window at its halfway points), the trim table at the nine
       points in ``doc/trim.md``, and the trimmed_spread goal at the five corners.
   * - F3
     - A ceiling over every candidate size pushes the block past its device budget. The fs candidates take
       225 to 2,725 devices per 5-stage ring for 335 to 451 Hz, and the ss speed cell alone is 625.
     - high
     - Each member has an equal share of 2,000 devices after the switches (24 devices per member until the
       bank is drawn), and only candidates within it count. Pull-downs beyond five 2 um fingers per pull-up
       finger take 5 um fingers.
     - ``tests/test_members.py`` (share, and a candidate one device past it), the device table of
       ``doc/trim.md``, and the extracted device count of the rings in ``signoff run``.
   * - F4
     - A session's load time, not its transient, sets the cost of a large bank, and it grows with the square
       of the device count. A 2,450-device bank loaded in 224 s against a 44 s transient.
     - high
     - The tool holds the block near 2,000 devices and reports the load time that ``coldstart/load_time.py``
       expects. The clock bench runs about 25 points per period and prints every session's load and
       transient time.
     - ``studies/session_load.py`` (``doc/load_time.md``, 1,860 devices against the law) and the clock
       bench's session lines after ``signoff run`` in CI.
   * - F5
     - The span that one member may serve with a prediction error m is 2/m^2, not 2/m. With m = 1.3 and a
       span of 1.245, fs placed at m f0/sqrt(2) puts ff at 1.49 f0, above the window.
     - medium
     - A member serves a run of corners only where its predictions span at most 2/m^2, and the placement
       puts them in the band m f0/sqrt(2) to sqrt(2) f0/m. The tool states m = 1.1.
     - ``tests/test_members.py`` (the span just inside and just past its limit, in both directions) and the
       trimmed spread on the extracted member rings in ``signoff run``.

Fourth round: the stage load and the speed choice as built
----------------------------------------------------------

The stage load (pfet gates on every stage node, with source, drain and body on the member's supply), the 5 um
pull-down finger and the rules of the speed choice were reviewed once more before the members were drawn, from the
specification and the changed plan with a trial sizing (four members, f0 about 505 Hz). The reviewer ran ngspice 45
on schematic rings with no wiring, at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covering test or run
   * - G1
     - One member served ff and fs and sat at the strong pull-up edge of its window at fs. Its 100 mV threshold
       there was 80.8 mV, n1 swung 0.60 of the supply and the clock 0.80. With a pull-up 1.5 times stronger the
       clock swung 0.47, under the oscillation row, and eight fs mismatch samples took n1 to 0.57.
     - medium
     - A candidate counts at a corner only where the model's ring swings its stage node by at least 0.7 of the
       supply. The model gave 0.61 for that member at fs, against 0.60 in ngspice.
     - ``tests/test_members.py`` (the swing just under and at its floor) and the oscillation row at the five
       corners in ``signoff run``.
   * - G2
     - The tt member of the trial was a small cell, so the wiring alone set its extraction row. A 10 fF probe on
       each node moved its ring from 624 to 543 Hz, and about 16.5 fF of wiring per node would take the
       extracted ring under 0.8 of the schematic.
     - medium
     - Not taken into the choice. The extraction row on the extracted member rings judges it, and the wiring
       estimate of every candidate is in its predicted frequency.
     - The extraction row at the five corners in ``signoff run``. Open as a risk where that row is thin.
   * - G3
     - The trial's sf ring with its load ran 457.7 Hz in ngspice without wiring, against 475 Hz predicted with
       wiring, so the model looked 3.8% fast on a loaded ring.
     - medium
     - The reviewer's deck carried six 8 um load fingers where the sizing run had placed eight 4 um fingers, so
       the case compares two loads. The model reads the load from each corner's own table, and the reviewer
       found the load behaves as a linear 44.3 fF within 0.2%.
     - ``tests/test_ring_load.py`` (a loaded ring against ngspice at tt, 1.002, and the load capacitance against
       ngspice), and the prediction row with the trim report's tool-over-bench column at the five corners.
   * - G4
     - A ring at the floor of the band needs 58.6 ms for 20 periods and the three measured, more than a run
       set from f0 would give.
     - low
     - The clock bench sets each run from the predicted frequency of the ring, with room for a ring 1.5 times
       slower, and repeats a run that falls short once.
     - The clock bench at the five corners in ``signoff run``.
   * - G5
     - The plan does not say whether the n-well row under the loads is shared by members. A shared row would
       tie the selected member's supply to the unselected ones through the well taps.
     - low
     - Each member's loads are drawn inside its own ring, in the n-well of that ring's supply rail. The bank
       must keep the members' wells apart.
     - The bank layout and its LVS (block, not built yet).

Fifth round: the supply switch and the select as sized
------------------------------------------------------

The tool's first sizing of the switches and the select (pfet headers and clamps with the ring's rest as load, two
0.42/0.35 um pfets per path) was reviewed before anything was drawn, from the specification and the changed plan.
The reviewer ran about 160 ngspice 45 decks at 27 C: operating points of the whole bank at nine process points,
the unselected members' rest and gain, and 50 ms transients with 100 fF on clk at sf, tt and fs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covering test or run
   * - S1
     - The clk swing collapses as the tool's DC check said, and the leak of the unselected 0.35 um pfet paths
       is the cause. The DC swing was 0.017 at fs, 0.163 at ff and 0.243 at tt, and the transients gave 0.009
       (fs) and 0.233 (tt). One path alone swings 0.72 at fs. Forcing the unselected outputs to 0 or 35 mV
       does not help, so a lower rest cannot.
     - high
     - The select path follows the member's class (sixth round). The tool's DC check drives the path choice.
     - ``tests/test_select_ngspice.py`` (clk's DC levels at fs against an operating point) and the clock
       bench at the five corners on the extracted block.
   * - S2
     - At sf the two-pfet path cannot slew 100 fF. clk swung 0.128 in a transient while out_m0 swung 0.80,
       because one 0.42/0.35 pfet carries 14.4 pA at sf. The DC check cannot see it.
     - high
     - The tool bounds the time that the selected path takes to move clk by half the supply at the
       member's points (0.3 of the period, or 1.2 times the member's buffer-limited edge where no path does
       better).
     - ``tests/test_select.py`` and the edge figures in ``build/sizing/block.json``; the oscillation row at
       sf.
   * - S3
     - None of a stronger buffer, longer path pfets, a transmission gate or a mixed select reached 0.6 of the
       supply at every point, because a pfet path is 1,450 times weaker on at sf than it leaks off at fs.
     - high
     - The class-path select of the sixth round was built as the best found. A select that puts no
       unselected path on clk was not simulated.
     - The oscillation row, open in ``signoff/pending`` with its measured worst figure.
   * - S4
     - The m3 cell is skewed at fs. Its threshold is 0.8 of its rail and its low output 18 mV, which caps the
       swing even with one path (0.69 in a transient).
     - medium
     - Not fixed in this issue. The member choice keeps m3 at its balance.
     - The oscillation row at fs.
   * - S5
     - The unselected m3 ring near ff has a cell gain of 1.01 to 1.04 on its 44 mV rest in ngspice, where
       the tool's table model gave 0.69.
     - medium
     - Not fixed. The tool's rest check is against its own model, which reads low here.
     - Listed as a weakness. The clock bench at ff measures the block with m3 selected, so this case is not
       judged.
   * - S6
     - The tool's DC levels read high at sf (0.74 to 0.75 against 0.68 in ngspice).
     - low
     - The one-point check compares clk's levels at fs, not at sf.
     - ``tests/test_select_ngspice.py`` at fs.
   * - S7
     - The unselected switches leak 1.63 uA from vdd at fs (m0 alone 1.19 uA), 447 nA at ff and 25.5 nA at
       tt, against the tool's 1.6 uA at fs.
     - low
     - None. The supply-current row is a stretch row.
     - The tool's current figures in ``build/sizing/block.json`` and the supply-current row.
   * - S8
     - The committed switch netlists still held the placeholder sizes.
     - low
     - The committed schematics are rebuilt from the sizing run.
     - The rebuilt check of ``cells/*.spice`` in ``signoff run``.

Sixth round: the select by member class
---------------------------------------

The select path was changed to follow the member's class (two series 5/0.35 um nfets on sel where a pfet path
of 1 um or more cannot slew the clock load, else two series 0.42/1 um pfets on sel_n), and the change was
reviewed from the specification and the changed plan. The reviewer ran ngspice 45 at 27 C on schematics with the
proposed sizes (m0 one nfet finger, m1 two, m2 one pfet finger, m3 two), DC at nine points and 60 ms transients.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - finding
     - severity
     - fix
     - covering test or run
   * - T1
     - A 0.42/1 um pfet path cannot pull clk's 100 fF low in half a period at tt. The DC swing was 0.59 but
       the transient 0.27, because the pfet passing a low loses its gate drive.
     - high
     - The tool's edge bound sizes every path at the member's points with clk at half the supply, where the
       pass device has lost that drive, and m2 now takes six nfet fingers.
     - The edge figures of the sizing run and the oscillation row at tt.
   * - T2
     - With two nfet fingers the ss path passes a high too slowly (DC 0.82, transient 0.45).
     - high
     - As T1. m1 takes six fingers.
     - The oscillation row at ss.
   * - T3
     - At sf an unselected nfet path (m1) sets the high level, and the selected nfet passes its high with
       little gate drive (DC 0.53, transient 0.45; 0.46 with a 3-sigma shift).
     - high
     - Not fixed. The tool's path search reaches 0.41 at sf in its DC model with the wider paths that T1 and
       T2 need.
     - The oscillation row at sf, open in ``signoff/pending``.
   * - T4
     - The ss/tt halfway point swings 0.45 at DC with m2 selected.
     - high
     - The halfway points are figures, not rows (F2). The tool reports their DC swing.
     - The clock figures in ``build/sizing/block.json``.
   * - T5
     - A 3-sigma mismatch of the pfet path at tt takes the DC swing to 0.30.
     - high
     - m2 takes an nfet path, whose sigma is 12.4 mV against 50.4 mV for the 0.42/1 um pfet.
     - The mismatch row at tt (issue of the block over process and mismatch).
   * - T6
     - Halfway points fall outside the trim window, and m3 ran 341 Hz at fs with 100 fF on clk, just under
       the window.
     - high
     - The search falls back to the oscillating code nearest f0. The switch drop is not yet in the
       frequency model.
     - The trimmed_spread goal and the prediction row on the extracted block.
   * - T7
     - Each buffer alone on 100 fF swings 0.77 to 0.89, so a select that keeps pass devices off the load node
       should do better.
     - medium
     - Not built. It needs a shared driver whose threshold lies inside the select node's levels at every
       corner, which was not shown.
     - Listed as the next step of the select in the closing report of the issue.
   * - T8
     - The committed switch netlists did not match the plan.
     - medium
     - As S8.
     - As S8.

Notes on C1
-----------

The study runs a 1/0.35 um pfet header against a clamp of 0.01 to 30,000 times its width, at the five
corners, with no ring load and gmin = 1e-15 (ngspice 45, a study since replaced by
``studies/member_supply_switch.py``, which runs the sized switches with their rings as load, doc/switch.md). With an nfet clamp, the
member's supply stays at 0.9 of vdd or more when it is selected at sf only while the clamp is under 10 times
the header, and at fs an unselected member still rests at 0.19 of vdd with a clamp of 30,000 times the header,
the widest in the study. With a pfet clamp of 3 times the header, the selected supply is 0.79 to 0.92 of vdd
and the unselected one 0.18 to 0.19 of vdd over the five corners. With ngspice's default gmin the study read
0.18 to 0.20, and a 30,000 times pfet clamp at sf read 0.21 of vdd selected against 0.04 with 1e-15. The pfet clamp removes the corner spread but leaves
an unselected member at about a fifth of the supply, so the select path of R1 must be checked against that
level before the switch is drawn.
