..
   -------------------------------------------------------------------------
   flow.rst : the logic through the stock OpenROAD flow
   -------------------------------------------------------------------------

1. Design
=========

The training logic in rtl/ (top module top) is taken through the stock OpenROAD flow for ASAP7 by one Tcl
script, flow/flow.tcl. The script runs ORFS from synthesis to GDS with flow/config.mk and flow/constraint.sdc,
runs the kit's KLayout DRC on the GDS, and then times the routed design at the slow and at the fast Liberty
corner, each in its own OpenROAD session with nothing else loaded (flow/timing.tcl). It ends by drawing
doc/plots/flow_layout.png from the run's GDS, titled with the revision and the command of the run.
The bench benches/flow.py runs the script, reads the reports and prints the figures that the flow rows of
the specification judge. Under sign-off the script runs ORFS and OpenROAD on one thread, and the kit's DRC
as four concurrent KLayout processes of one thread each (section 2).

Synthesis uses the slow corner (CORNER = WC). Repair after placement and after the clock tree sees both
corners (CORNERS = slow fast, with the kit's SS and FF NLDM lists), with a 20 ps hold margin and a 10 ps
setup margin. The SDC is in ps and fF.

The layout, from synthesis to the DRC, is made in its own build folder, build/flow/layout, beside a stamp:
the SHA-256 of every file that those stages read (config.mk, constraint.sdc, the three added steps,
flow.tcl, flow/drc_split.py, the RTL and the kit's DRC deck, with the flow's home). The bench remakes the layout from an empty
folder whenever the stamp differs, and otherwise times the layout that is there again, after checking that
each file which the timing, the picture and the bench read is present (the bench prints layout_reused).
A whole run starts from a clean clone, so it always remakes the layout. The timing script, the picture
script and the bench are read only after the DRC and are not in the stamp.

2. Floorplan and placement
==========================

The floorplan choices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Value
     - Reason
   * - CORE_UTILIZATION
     - 30 %
     - leaves room for hold buffers, the two clock trees and pin access on M1 and M2
   * - PLACE_DENSITY
     - 0.45
     - spreads the register-heavy loops, so the detailed router starts with fewer violations
   * - CORE_MARGIN
     - 2 um
     - keeps the rows clear of the pins on the die edge
   * - routing layers
     - M2 to M7
     - the kit's default range
   * - port buffers
     - none
     - a buffer on the clk_word port makes the tree builder skip the word clock net (CTS-0105)

Three steps are added to the stock flow. Before the floorplan, flow/split_word_clock.tcl moves any data
pin that synthesis hangs on the clk_word net to a second inverter on the same register, so that the tree
builder sees clock pins only (see section 3). Before the clock tree, flow/pre_cts.tcl skips the cloning of
clock-tree inverters, which would otherwise copy the word clock's root inverter to each of its registers and leave the generated clock on one
of them. After the tree, flow/post_cts.tcl reads the SDC again with the tree built, repairs setup and hold
and legalises the placement (SKIP_CTS_REPAIR_TIMING = 1).

The DRC runs the kit's own deck, the one that the platform names (KLAYOUT_DRC_FILE of ORFS for asap7),
with every rule, on the whole layout in flat mode where the deck asks for hierarchical (deep) mode. In deep
mode the latch-up rule ACTIVE.LUP.1 had not ended on this block after ten minutes, and the deck's tiled mode
is slower than flat mode on the routed logic. Flat mode reports a violation inside a kit cell or a via cell at
every instance of the cell, where deep mode reports it once in the cell.

Flat mode runs on one thread, so flow/drc_split.py runs the deck in four parts at once. At run time it
reads the kit's deck and writes four decks into the layout folder (drc/), each the kit's deck in flat mode on
one thread with every line of set-up, every layer input and derivation and every Ruby method definition, and a
share of the rule checks. The checks are dealt out heaviest first, each to the part with the least time so
far, by the rules' times in flat mode on one thread listed below (from the parts' KLayout logs of the signoff
sim of the flow bench at revision ba028ff, on a shared machine). A rule's time is shared evenly by its
statements, and every other rule is taken as 1 s.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Rule
     - Time
   * - V1.M1.EN.1 (two statements, V1 enclosed by M1 by 2 nm and by 5 nm)
     - 812 s
   * - ACTIVE.LUP.1 (two latch-up statements)
     - 325 s
   * - V1.M2.AUX.2
     - 233 s
   * - GCUT.GATE.EX.1
     - 112 s
   * - V0.M1.AUX.3
     - 93 s
   * - LIG.LISD.S.9B
     - 86 s
   * - GATE.S.1
     - 47 s
   * - twelve rules of 11 s to 24 s on GATE, FIN, M1, V0 and V1
     - 198 s
   * - the other 239 rules
     - 237 s
   * - set-up, layer inputs and derivations, in each part
     - 79 s to 109 s

The five enclosure rules on V2 and V3 took under 3 s each. The whole deck's checks took 2,143 s of KLayout
time, so a part holds about 540 s of checks behind its set-up.

The split knows the forms of the kit's deck only: comments, the deck's set-up calls, assignments, ``forget``,
one-line checks that end in ``output``, and ``if``, ``def`` and ``class`` blocks, where a block that writes a
category is a check of its own. Any other line, a statement that runs over a line, an unclosed block, a
measured check that the deck no longer holds or a deep or threads line that is not there once stops the flow
with the deck's line. The four decks are then read back and must hold the kit's set-up line for line and the
kit's checks exactly once among them. The parts run as concurrent KLayout processes, each with its own log
(6_drc_part1.log to 6_drc_part4.log) beside 6_drc.log, and a part that exits with an error stops the flow.
Their report databases are merged into the one 6_drc.lyrdb that ORFS's drc target writes: every category
once (a rule whose statements sit in two parts is one category, as in a single run), the cells once each and
every item of every part. 6_drc_count.rpt holds the number of value lines of the merged report, as ORFS
counts them.

3. Clocks and the crossing
==========================

The clocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Clock
     - Period
     - Source
   * - clk2g
     - 500 ps
     - input port clk2g
   * - clk_word
     - 2000 ps
     - generated, clk2g divided by 4, on the output of the inverter behind the gearbox's clk_word register

The word clock is made by the gearbox itself (clk_word is a register output, driven out to the APB master and
the analog side). The clk_word register is a DFF with an inverted output, so the word clock is that register
behind one inverter. The generated clock is created on the inverter's output, because a generated clock on
the register's own pin crashes the tree builder.

The crossing from clk2g to clk_word is synchronous and is timed through the generated clock. The gearbox's
word registers (data_word, error_word, vote_word) load on the clk2g edge that comes one period after a
rising clk_word edge and three periods (1500 ps) before the next one, which takes the word. The released reset
(reset_sync) also clears the gearbox, and the first rising clk_word edge comes three clk2g periods after
the release. Setup and hold from these registers (recovery and removal for the reset) are therefore timed
over three clk2g periods by multicycle paths. Any other path from clk2g to clk_word would be timed against
the nearest pair of edges, one clk2g period.

The popcounts of the PRBS checker, the threshold loop and the LMS loop start at the word registers and
have these 1500 ps. The checker also adds each word's error count to its 32-bit saturating total one word
later, so its own total register is timed over a whole word period.

Ports are constrained as a SerDes logic block sees them. The demultiplexer bits (din, ein, pd_vote) arrive
on clk2g 150 ps late at most and 40 ps at least. The APB inputs come from a master clocked by the clk_word
that the block drives out, 800 ps late at most and 100 ps at least. Outputs on clk_word need 600 ps ahead of
the edge and drive 4 fF each. Inputs are driven by BUFx2. rst_n is asynchronous and only clears the release
synchroniser, so no path from it is timed. Every clock has 10 ps of uncertainty.

4. Sign-off timing
==================

Each corner is timed alone, in an OpenROAD session that reads the routed database, that corner's Liberty,
the SDC with the tree built, and the SPEF extracted by the flow. A derate of 5 % is applied early and late
to cell and net delays. The derate is read back from the session's own write_sdc, and the two clock
frequencies from its report_clock_properties. Power is OpenSTA's report_power at the corner with its default
activity.

5. Layout fault
===============

The fault derate_swapped (tests/faults/derate_swapped.patch) gives the early and the late derate each
other's factor in the sign-off timing script, a slip in the flow's own files that times early paths 5 %
slow and late paths 5 % fast. The session's own write_sdc then reads back −5 %, so the row flow_derate must
fail. The script is read only after the DRC, so the patched copy times the layout that the run made again
(the fault names those files under needs) and takes about a minute.

A slip in the SDC remakes the whole layout, about 55 minutes. The fault word_clock_divide
(tests/faults/word_clock_divide.patch) constrains the word clock as clk2g divided by 8 instead of 4, and
is a fault of the release run only (release = true), so the whole CI run does not plant it. It was taken
through the whole flow once outside sign-off on one thread, on a copy before commit: the slow-corner timing
session read a 4000 ps word clock (250 MHz), below the 500 MHz of flow_word_clock, with 15.4 ps of setup
slack and 23.1 ps of hold slack. signoff has not planted it.

6. Results
==========

The figures below come from the flow bench in the whole CI run of revision c40905a (``.ci/run`` on a clean
clone with an empty HOME, run folder build/signoff/freda/spec/flow/tt), which made the layout from an empty
folder with ORFS and the timing on one thread and the DRC in four parts. They are the same, figure for figure,
as those of the whole CI run of revision f3bff0c, which ran the deck whole on one thread. The bench took
54.0 min of wall time and 4730 s of CPU time, against 60.0 min and 3603 s in the run of f3bff0c. The picture
doc/plots/flow_layout.png was drawn by the bench in the run of c40905a.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Slow corner
     - Fast corner
   * - worst setup slack, 5 % derate
     - 8.5 ps
     - 260 ps
   * - worst hold slack, 5 % derate
     - 18.5 ps
     - 17.2 ps
   * - total power
     - 2.97 mW
     - 5.44 mW

The routed block has a design area of 1100 um² in 8737 logic cells. The sessions read clocks of 2000 MHz
and 500 MHz and a derate of 5 % back. The worst setup path at the slow corner runs from a demultiplexer input
into the gearbox (error_word), and the worst one inside the word clock ends at the LMS loop's sum.

Routing ends with no violation from the detailed router and none from the antenna check. The kit's deck in
flat mode reports 15,428 violations, so the row flow_violations is missed. They fall into three groups:

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Rules
     - Violations
     - Where
   * - LIG.LISD.S.7 (3664), V0.S.1 (1830), V1.S.4 (1828 of 1868), LIG.SDT.S.8 (914)
     - 8,236
     - inside kit cells: by the counts, 9 in each of the 914 instances of the register with asynchronous
       set and reset, DFFASRHQNx1 (8,226), and 10 in other cells; deep mode reported the same rules inside
       DFFASRHQNx1 and TIEHIx1
   * - V4.M5.AUX.2 (4664), V2.M3.AUX.2 (2332), V5.M6.AUX.2 (3)
     - 6,999
     - by their layers and number, the stock power grid's via stacks from the M2 rails to the M5 straps
       and from M5 to M6: the deck asks each via to be exactly as wide as the metal above it, and the
       straps are 120 and 288 nm wide
   * - M1.S.2 (66), V1.S.4 (40), M1.S.6 (33), M4.S.5 (28), GATE.S.1 (22), GATE.ACTIVE.S.4 (4)
     - 193
     - at the router's pin access on M1 and V1 and at short M4 jogs; GATE.S.1 and GATE.ACTIVE.S.4 are at cell
       edges, where fill cells abut

The rules of the first group are not in the technology LEF that the router reads, and a kit cell cannot be
mended here; the logic's registers would have to leave that cell, which means synchronous reset in rtl/.
The attempts on the figure, each a whole flow run on one thread with the deck in flat mode, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Attempt
     - Violations
     - Run
   * - utilisation 45 % to 30 %, density 0.60 to 0.45 (first-pass router violations 1,877 to 1,543)
     - 15,428
     - the CI run of f3bff0c
   * - one site of padding a side in global and detailed placement
     - 15,425
     - flow script outside sign-off on a copy, before commit
   * - two sites of padding a side
     - 15,409
     - flow script outside sign-off on a copy, before commit

Padding moves only the third group, by a few. The two groups of the kit's cells and of the stock grid make up
99 % of the figure.

The stage times of the bench are listed below, from the logs of ORFS and KLayout. In the run of c40905a the
machine held up to fourteen processes on its eight cores (the eight sign-off runs, the four DRC parts and the
crossed configuration's two), so every stage took longer than its work alone needs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Stage
     - CI f3bff0c
     - CI c40905a
   * - synthesis, floorplan and placement
     - 1.6 min
     - 2.9 min
   * - clock tree with its repair
     - 1.2 min
     - 1.8 min
   * - global routing with its repair
     - 2.8 min
     - 4.5 min
   * - detailed routing
     - 18.0 min
     - 26.1 min
   * - fill, GDS and final report
     - 0.8 min
     - 1.2 min
   * - KLayout DRC, the kit's deck in flat mode
     - 34.9 min (one process)
     - 16.8 min (four parts)
   * - timing at both corners and the layout picture
     - 0.3 min
     - 0.7 min

The four parts are dealt out by the rule times of section 2, measured in the parts' logs of a run at revision
ba028ff, where they put most of the deck's time in V1.M1.EN.1, ACTIVE.LUP.1 and V1.M2.AUX.2. In the run of
c40905a the parts were planned at 8.9 to 9.0 min each and ended after 16.2 to 16.8 min, and the merged report
held 15,428 items, rule for rule the counts above. Each part repeats the deck's layer set-up, about 80 to
110 s of CPU time, so the DRC costs about six CPU minutes more than the deck run whole.

Detailed routing started from 1,543 violations on its first pass and ended with none after four passes. Most
of the first-pass violations are end-of-line keep-outs on M2 at the cell pins.

The report parsers, the DRC report's rule counts, the layout stamp, the split of the deck and the merge of
the parts' reports are tested on typed-in inputs, and the split also on the kit's own deck (tests/test_flow.py). In the CI run of c40905a the fault derate_swapped timed the run's layout again, read −5 % and failed
flow_derate, and the faults check passed.
