==========================
Delay cell (dcell)
==========================

1. Design
=========

The delay cell is a differential gm-C line section built only from inverters. Two first-order stages
(an inverter transconductor into a diode-connected inverter) are followed by two second-order sections.
Each second-order section is a two-integrator loop: an input transconductor (T1) and a feedback
transconductor (TF, wired crossed) drive node X, and T2 drives node Y. Every X and Y node carries a
diode-connected inverter for its common mode and a cross-coupled inverter pair whose negative differential
conductance cancels part of the load, which sets the section's Q. The two sections have complex poles, so
the cell keeps its phase delay nearly constant from 2 to 8 GHz instead of losing 12 dB at 180° as a chain
of real poles would (design review R4).

Every signal inverter takes its NMOS source from one starved rail (vssv), fed by a 480-fin footer whose
gate is the bias cell's gate line vfoot. The same line drives the footers of all four main cells and the two
replica cells from one 48-fin diode, so the cells differ only by their footers' own mismatch. The cell's gm
therefore follows the bias current, and its delay is set by node capacitance over gm. The output common mode is the inverters' own trip point, which the next cell and the tap inherit
because their inputs are the same inverters.

The 6-bit code switches capacitance onto all twelve signal nodes, in the same proportion on every node so
that the shape of the response holds over the code. The cell takes k2..k0, which switch 4, 2 and 1 LSB,
and seven thermometer lines t1..t7, each switching a segment of 8 LSB. Each
switched capacitor has an NMOS switch from its bottom plate to vss, and its bottom-plate net carries its
own 0.15 fF wire load, which takes away part of the swing when the switch is open. The binary groups are
sized so that their swing with that wire load equals their weight at dlwire 1.7. The error at dlwire 1
and 2 shrinks as the capacitors grow against the wire load, which is why the cell runs at three times the
gm that its delay alone would need. Putting the binary groups on fewer, larger capacitors was tried and
rejected, because one node's share of the phase delay changes over the code and the steps then drift.

The thermometer lines come from dcode, a static CMOS decoder of k5..k3. Every cell of a line takes the same
code, so one dcode serves the line: one for the four cells of the FFE, one for the two replica cells and one
for the delay benches' line, and one beside the single cell that loads the CTLE bench. Line tn is high when
the code's upper three bits are at least n. The decoder holds no signal and its lines are static, so their
edges only have to settle before the line is measured. Each line's 0.15 fF of wire inside the cell stays in
dcell, and the assemblies and the delay benches put another 1 fF with dlwire on each line for its run along
the cells. Each line driver has four fins against the one that drove a single cell's 576 switch fins, so a
line of four cells sees the edge that one cell saw before.

2. Ports
========

The ports of the two cells are listed below in netlist order. The assemblies keep the architecture's
ports k0..k5 and place the decoder inside.

=====  ==========  =========  =============================================================
Cell   Port        Direction  Function
=====  ==========  =========  =============================================================
dcell  inp, inn    in         differential input at the trip point, at most 0.3 Vppd
dcell  outp, outn  out        differential output, drives the next cell and one tap input
dcell  k0 .. k2    in         lower delay bits, static CMOS levels, k0 least significant
dcell  t1 .. t7    in         thermometer lines from dcode, static CMOS levels
dcell  vfoot       in         footer gate line from the bias cell, 0.27 to 0.34 V
dcell  vdd, vss    supply     0.7 V
dcode  k3 .. k5    in         upper delay bits, static CMOS levels, k5 most significant
dcode  t1 .. t7    out        thermometer lines, tn high for a code of 8n or more
dcode  vdd, vss    supply     0.7 V
=====  ==========  =========  =============================================================

3. Sizes
========

The device groups of both cells and their sizes are listed below. Every device has l = 20 nm, and each size
is also given beside its device in the schematic.

======================  =====================  ===========================================
Group                   Size                   Reason
======================  =====================  ===========================================
first-order stages      T 48 fins, D 42 fins   stage gain near 1 with its pole at the node
section input T1        60 fins                section DC gain, cell DC gain near 0 dB
section loop TF, T2     48 fins                section ω0 with the node capacitance
X load DX, CX           48 fins, 36 fins       residual conductance sets the Q
Y load DY, CY           48 fins, 12 fins       residual conductance sets the Q
footer                  480 fins               10:1 of the bias cell's diode on vfoot
fixed capacitor         5.1 fF, 2.55 fF        code 0 delay, range top at ff, 110 °C
segment capacitor       4.0 fF, 2.0 fF         8 LSB, stage and section nodes
segment switch          48 fins                bottom-plate RC far above 8 GHz
k0, k1, k2 capacitor    0.63, 1.12, 2.09 fF    1, 2, 4 LSB with plate wire, stage nodes
dcode gates             1 fin                  static logic, each drives one inverter
dcode line drivers      4 fins                 switch gates of four cells, 576 fins each
======================  =====================  ===========================================

4. Bias
=======

The delay only holds over PVT when the bias keeps the cell's gm in proportion to the ideal capacitors. The
bias cell does this with a constant-gm loop whose gm device is a replica of the cell's starved inverter pair
at the cell's own current density, and whose resistor is a capacitor switched at 2 GHz (see the bias and
replica note). With a fixed 20 µA/rscale an earlier sizing of the cell was 2.0 times slower at ss and
110 °C than at ff and −10 °C, and no 6-bit code can then cover 50 to 75 ps in 1.5 ps steps.

Every delay bench takes the cells' bias from the bias cell. The AC sweeps use its 1/(f C) view, in which
the switched capacitor is a resistor of 1/(2 GHz · Csc) and the gates that make the switch phases are left
out. The delay bench checks that view against the switched cell at codes 0, 32 and 63 with the clock
running. The four main cells and the footers of the two replica cells hang on vfoot in every deck.

5. Results
==========

The delay bench drives a line of four cells through 200 Ω and a 2 pF coupling capacitor, with the first
input self-biased from the cell 1 outputs through 500 kΩ and 2 MΩ as in the FFE. Every line node, the line
input included, carries 1 fF of wire and the tap cell that the FFE hangs there, so the fourth cell drives its
tap alone. The main tap (tap 1, on the cell 1 output) is held at +15 and the others at code 0, all onto one
summing bus with the TIA behind it. Each tap takes its ibias from the bias cell's own output for it, and the
taps and the TIA sit on a supply of their own, so that the power row reads the cells alone. The cells hang on the gate line of the bias cell with two more footers for the replica. The phase
delay at 4 GHz is taken from an AC sweep at every code on the bias cell's 1/(f C) view and divided by four.
One dcode decodes the code for the four cells, and each of its thermometer lines carries 1 fF of wire.
Every code repeats the operating point. From ngspice's own guess the direct iteration never converges on
this line, so code 0 starts at gmin stepping in steps of 100 (ngspice's noopiter and gminfactor). Each later
code runs in a deck of its own whose .nodeset holds every named node of the code before it, the thermometer
lines at the new code's levels, and only the nodes that a voltage source holds are left out. The direct
iteration then converges in a few iterations at every code. At the first code of each thermometer segment
(8, 16 to 56) the decoder's inner nodes would still stand at the old code's levels, and there the direct
iteration failed and gmin stepping took 2 to 6 CPU seconds a code at tt. Those nodes are therefore taken from
one run of dcode alone at each value of k5..k3. A value whose run has a line more than 10 % of the supply off
its level, or an inner node outside the rails, is left out, and its segment starts from the code before as the
other codes do. Dcode alone settled at such a solution at ss, 110 °C with upper bits 0 (t1 at 5.9·10²³ V), which
is why that value, which no segment needs, is not run. Code 0's own operating point under its AC sweep is the
first operating point of the sweep, so code 0 solves one operating point and not two. At tt and 25 °C the 64 codes took 58 CPU seconds against 120 for gmin stepping at
every code in one deck (that deck of the CI run at 9ada320, run alone), and at every temperature and both wire
loads every row figure equalled that of the CI run at 9ada320 to the last printed digit (signoff sim of the
delay bench at tt, schematic, revision e00c67f).
The bias outputs behind their 0 V ammeters must stay in the .nodeset, because without them the direct
iteration failed at every code at 25 and 110 °C. The solver's path decides which of the cell's two DC
solutions it finds, though. Without KLU, or with a 1 TΩ shunt on every node, codes 48 to 55 at tt and
−10 °C settled with one section latched, 0.35 to 0.5 dB less DC gain a cell and 3 to 4 ps more delay
(development runs, schematic). The DC path holds nothing that the code switches, so the bench refuses a
sweep in which one code's DC gain stands more than 0.05 dB off a straight line through the others, or in
which an operating point has a code line more than 10 % of the supply off its level or a supply current that
is not physical (section 8). It then runs again with ngspice's own sequence, in a deck of their own, the first
operating point and the refused codes, taking out the codes that stand off the line worst first until the rest
lie on such a line. The whole sweep runs again when more than a quarter of the codes are refused or the codes
run again still are. That second solution belongs to the start-up question of the cell.

The cell is slower at a large swing, so the bench also runs the line in transient at codes 0, 32 and 63
with a 4 GHz sine of 0.27 Vppd at the line input (the CTLE's −7 dB on 0.6 Vppd) and the switched bias
cell clocked at 2 GHz. Every transient starts at code 0 and starts its operating point from the sweep's
operating point at code 0 by a .nodeset of every named node, while the bias loop keeps its .ic and the clock
phases their .nodeset. From the trip point the switched bias's first operating point needed gmin stepping
(631 iterations, a third of a transient's CPU at tt and 25 °C), and from the sweep's it takes 19, with every
cell's delay and swing as before to 10⁻⁵ ps and 10⁻⁴ mV. The data delay at a code is the mean delay of the fundamental through cells 2 to 4,
which carry the data at the line's own swing. These transients take a largest time step of 2 ps, which at tt and code 32 moved each cell's delay on the sine and on PRBS7 by 0.02 ps at most against a 1 ps run in 60 % of its time; at ss every excess and row figure of the bench stayed within 0.011 ps of the CI run at 548a79e (signoff sim of the delay bench at ss, schematic, revision 7a94a8e). Its excess over the small-signal delay is interpolated
linearly between the three codes and added to the small-signal delay of every code, and the delay rows
judge that sum. The same runs check the 1/(f C) view against the switched cell: the gate line moves by at most
0.31 mV between the two at every point run.

Moving the decoder out of the cells takes the bench's AC deck from 1,013 to 869 devices. With one dcode a line
and the operating-point check of section 8, the delay bench at tt, ss and ff (signoff sim, seven points a corner,
schematic, 21 December 2026, line transients at a 2 ps largest step) gave the same small-signal delays, DC gains,
spread and power as the CI run at 548a79e (1 ps step) to the last printed digit at each of that run's 19
points. Its data-delay rows (min, max and the three steps) lie within 0.034 ps of that run, the largest at ss,
−10 °C with dlwire 2 (max_ps). A point took 3.3 to 8.5 minutes with three run side by side, and 10 to 11
minutes where the sweep ran twice. Those runs still carried a .nodeset on the decoder (section 8), and with it
only ff and 25 °C ran the sweep twice, at both wire loads, after the check refused code 16. Without it, the
points at ss and 25 °C found the non-physical first operating point of section 8 at both wire loads, the check
ran the sweep again on ngspice's own sequence (about 10 minutes a point), while at ff and 25 °C the fast
sequence held every code at both wire loads (4.4 and 4.9 minutes). With only the refused codes run again, the
points at ss and 25 °C ran the first operating point and codes 0 to 7 again in 1.1 minutes at each wire load, and
every printed figure equalled that of the whole sweep run again (signoff sim of the delay bench at ss and ff,
25 °C, schematic, revision 2f55db8). In the whole CI run at 8fe43b2 the check refused the first operating point at ss and
25 °C (2.87·10²⁶ A) and at ff and −10 °C (4.9·10²⁹ A), at both wire loads, and in the review benches at ff; each
ran its first operating point and codes 0 to 7 again, and every delay row was met. Every row figure of these four points came out
as in the run with the .nodeset. No point ran twice for a step in the DC gain.

The delay bench figures below come from schematic simulation (signoff sim of the delay bench at revision
77f3e96, the line loaded by its tap cells, one point at a time beside other benches), with the CPU seconds of
each point. The transients raise the code after the first operating point. Code 0 and code 63 are small-signal
delays of one cell, the excess columns give the data delay less the small-signal delay at codes 0, 32 and 63,
and the rows' figures (min, max, steps) are taken on the delay at the data swing. The near step is the largest
within 3 ps of 62.5 ps, the spread is the largest distance of the 2 and 8 GHz phase delay from the 4 GHz one
over the codes between 50 and 75 ps, and the power is that of one cell with its footer current. Against the
earlier loads (a 2 fF capacitor for each tap input and a copy of the input stage behind the fourth cell, cell
and bias of revision 6e4e222), the tap cells shorten the shortest delay by 0.29 to 0.50 ps and the longest by
0.05 to 0.55 ps, move every step by at most 0.03 ps and widen the spread by 0.04 to 0.22 ps, while the loop
current and the power stay as they were. The DC gain at ss and −10 °C is 1.18 dB a cell with either load. The smallest margin is that of the longest delay at ff
and 110 °C, 76.19 ps at dlwire 1 (76.52 before) against the 75 ps of delay_high.

======  =========  ======  =========  ===========  ============  ===================  ========  ========  =============  =============  ==============  ===========  ==========  =======
Corner  Temp (°C)  dlwire  Loop (µA)  Code 0 (ps)  Code 63 (ps)  Excess 0/32/63 (ps)  Min (ps)  Max (ps)  Step max (ps)  Step min (ps)  Near step (ps)  Spread (ps)  Power (mW)  CPU (s)
======  =========  ======  =========  ===========  ============  ===================  ========  ========  =============  =============  ==============  ===========  ==========  =======
tt      -10        1       18.12      37.48        72.90         7.53 9.73 8.54       45.02     81.44     0.723          0.323          0.697           1.71         0.829       154
tt      25         1       20.51      38.02        73.78         4.92 6.84 6.13       42.94     79.91     0.721          0.342          0.692           1.73         0.931       166
tt      110        1       26.29      39.34        75.81         1.44 2.17 2.11       40.78     77.92     0.695          0.372          0.636           1.66         1.182       136
ss      -10        1       20.81      37.47        77.14         6.13 7.98 6.44       43.60     83.58     0.792          0.368          0.758           1.98         0.850       227
ss      25         1       23.66      37.69        77.42         4.06 5.56 4.57       41.75     82.00     0.782          0.387          0.745           1.92         0.968       158
ss      110        1       30.64      38.57        78.66         1.34 1.87 1.62       39.91     80.28     0.756          0.416          0.714           1.94         1.255       161
ff      -10        1       15.48      38.31        70.14         7.63 9.78 9.20       45.94     79.34     0.656          0.294          0.636           1.31         0.795       236
ff      25         1       17.50      39.07        71.38         5.00 7.00 6.74       44.07     78.12     0.661          0.309          0.636           1.35         0.885       176
ff      110        1       22.36      40.74        73.93         1.33 2.12 2.26       42.07     76.19     0.637          0.331          0.590           1.40         1.108       144
tt      -10        2       18.12      39.55        73.33         8.22 9.99 8.61       47.78     81.94     0.689          0.436          0.672           1.68         0.829       142
tt      25         2       20.51      40.12        74.22         5.41 7.04 6.19       45.53     80.41     0.691          0.457          0.674           1.70         0.931       132
tt      110        2       26.29      41.49        76.27         1.60 2.24 2.13       43.09     78.40     0.672          0.491          0.648           1.59         1.182       146
ss      -10        2       20.81      39.84        77.62         6.78 8.17 6.45       46.61     84.07     0.776          0.471          0.754           1.90         0.850       203
ss      25         2       23.66      40.07        77.90         4.52 5.69 4.58       44.58     82.48     0.771          0.491          0.749           1.84         0.968       154
ss      110        2       30.64      40.99        79.16         1.50 1.92 1.61       42.48     80.78     0.754          0.522          0.722           1.72         1.255       136
ff      -10        2       15.48      40.13        70.54         8.25 10.04 9.29      48.38     79.83     0.606          0.416          0.593           1.29         0.795       169
ff      25         2       17.50      40.93        71.79         5.46 7.21 6.81       46.39     78.60     0.613          0.434          0.593           1.32         0.885       148
ff      110        2       22.36      42.66        74.36         1.48 2.20 2.29       44.14     76.65     0.595          0.462          0.576           1.37         1.108       135
======  =========  ======  =========  ===========  ============  ===================  ========  ========  =============  =============  ==============  ===========  ==========  =======

The sweep's starts from the decoder table and from code 0, and the transients' start from the sweep, were
compared on one machine beside other benches (signoff sim of the delay bench at tt, schematic, at revision
a096895 and with them at revision 5239bae). Every figure that the bench prints, the rows' figures included,
came out the same to the last printed digit at all six points, so the tt rows of the table above stand. The
CPU seconds of the ngspice runs of each point are listed below. The machine was shared, and one transient deck
took 27.5 and 42.9 CPU seconds in two runs there, so a single point's figure compares only roughly.

=========  ======  =================  ================  =======================  ============================
Temp (°C)  dlwire  Point, before (s)  Point, after (s)  Sweep, before/after (s)  Transients, before/after (s)
=========  ======  =================  ================  =======================  ============================
-10        1       174.8              128.9             85.0 / 51.3              89.7 / 77.5
25         1       158.7              123.5             64.8 / 46.3              93.9 / 77.1
110        1       164.6              132.3             57.3 / 43.9              107.3 / 88.4
-10        2       181.2              141.3             80.1 / 50.7              101.0 / 90.5
25         2       190.4              129.1             68.5 / 38.8              121.9 / 90.3
110        2       184.6              124.5             65.4 / 34.6              119.1 / 89.8
=========  ======  =================  ================  =======================  ============================

Over the six points the bench printed 1,061 CPU seconds before and 786 after. Each sweep now holds 64 code
runs and one run of the decoder (0.7 to 1.6 s), and no code but code 0 steps gmin. The three transients
keep 22 to 39 s each, almost all of it in their 797 time points at the 2 ps step.
At ss the same bench (signoff sim of the delay bench at ss, schematic, revision 3d4f662) gave every figure of
the table above to its printed digits, at 100 to 124 CPU seconds a point, and no point ran codes again.

The data-swing transients of the delay bench now take a largest step of 5 ps, and the AC sweep 8 points an
octave instead of 12. The sweep's 2, 4 and 8 GHz stay points of it, so the small-signal delays, DC gains,
spread and power stay as they were to the last printed digit. On the 12-point sweeps of the CI run at c40905a
the phase would move by at most 1.27 rad between 8-point neighbours (ss, −10 °C, dlwire 2, code 63), within
the quarter turn that the phase check allows. At tt, 25 °C and code 63 the data delay came 0.04, 0.07 and
0.11 ps above that at the 2 ps step with largest steps of 4, 5 and 6 ps, in 54, 44 and 38 % of the time
points (development runs of that point's deck, schematic). Ending the run 0.5 ns earlier moved it by 0.29 ps
instead, because the delay at code 63 still falls by about 0.25 ps over the 1 ns window from 0.5 ns on,
so the run keeps its 1.5 ns. Against the smallest margin of a data-delay row, that of delay_high at ff and
110 °C (1.19 ps), 0.07 ps is less than a tenth. The table below gives every figure that moved at tt and 25 °C
(signoff sim of the delay bench at tt, 25 °C, schematic, revision 8e3fc0b before and d6380db after, side by
side on a shared machine). The excesses moved with the data delays, every other printed figure came out the
same to the last digit, and the tt rows of the table above are from before the change. At ff the six points
(signoff sim of the delay bench at ff, schematic, revision d6380db, one point at a time) moved against the whole
run of revision c40905a in the same way: the data delays by 0.011 to 0.078 ps, the longest delay by 0.075 to
0.078 ps (76.264 ps against 76.189 ps at 110 °C and dlwire 1), the steps by at most 0.003 ps, and nothing
else. They took 69.9 to 94.0 CPU seconds a point, against 125.8 to 155.3 in that whole run. The ss corner and
the other temperatures at tt were not run with the change.

=========================  ===============  ==============  ===============  ==============
Figure at tt, 25 °C        dlwire 1 before  dlwire 1 after  dlwire 2 before  dlwire 2 after
=========================  ===============  ==============  ===============  ==============
Code 0, min (ps)           42.939           42.969          45.528           45.567
Code 32 (ps)               63.492           63.560          65.041           65.111
Code 63, max (ps)          79.912           79.983          80.407           80.479
Largest step (ps)          0.721            0.722           0.691            0.692
Near step (ps)             0.692            0.694           0.674            0.675
Gate line error (mV)       0.22             0.21            0.21             0.21
CPU of the point (s)       124.6            70.5            123.3            70.1
=========================  ===============  ==============  ===============  ==============

The three transients took 81.7 CPU seconds before and 35.3 after at dlwire 1, and the 64 code runs of the
sweep 41.0 and 33.5.

The review benches gave the figures below with the cells on the ideal bias stand-in and the fixed capacitors of
3.3 and 1.65 fF. They now take the bias cell's view and have not been rerun since. At codes 0, 32 and 63 the slow corner (ss, 110 °C, dlwire 2)
is 0.88, 0.92 and 0.93 times the delay of the fast corner (ff, −10 °C, dlwire 1), so the spread at a
fixed code is 1.14:1. The largest step is 1.22 (slow) and 1.18 (fast) times the mean step, above the 1.15
target, because the binary groups lose a different share of their swing to the plate wire than the
segments do.

=============  ======  ==================  ==================  ==================  ============
Corner         dlwire  50 ps code          62.5 ps code        75 ps code          Current
                       8 GHz gain (dB)     8 GHz gain (dB)     8 GHz gain (dB)     (mA)
=============  ======  ==================  ==================  ==================  ============
ss, 110 °C     1       −1.88               −3.72               −5.88               1.88
ss, 110 °C     2       −1.75               −3.62               −5.84               1.88
ff, −10 °C     1       −0.91               −2.64               −4.91               0.84
ff, −10 °C     2       −0.82               −2.60               −4.93               0.84
=============  ======  ==================  ==================  ==================  ============

The phase delay at 2 and 8 GHz stays within 2 ps of the 4 GHz value at all three codes. The response
falls more than 3 dB by 8 GHz at the 62.5 ps code at ss and at the 75 ps code everywhere, which the
architecture's target of 3 dB does not allow. A lowpass with this phase delay loses about 2 dB at 8 GHz
even with ideal poles, and the source of the cell's further 0.7 to 1.8 dB has not been traced.

With the tap cells on the line and the bias cell's view (signoff sim of dcell_r2 and dcell_r4, schematic,
revision 77f3e96) the step ratio is 1.222 at ss, 110 °C, dlwire 2 and 1.166 at ff, −10 °C, against 1.222
and 1.165 with the earlier loads on the same cell and bias. The 8 GHz gain at ss and 110 °C is −1.98, −3.88
and −6.00 dB at the 50, 62.5 and 75 ps codes with dlwire 1 and −1.81, −3.65 and −5.95 dB with dlwire 2. At
ff and −10 °C the small-signal delay reaches only 70.14 ps at code 63 (70.37 ps with the earlier loads), so
dcell_r4 finds no code for 75 ps there and fails at both wire loads, with either load.

The review benches share the sweep's starts. In the comparison of their own points on one machine (signoff
sim of dcell_r2 and dcell_r4, schematic, revision a096895 and revision 3d4f662) every printed figure came out
the same to the last printed digit, and dcell_r4 at ff failed at both wire loads as before. A point took
73 to 95 CPU seconds before and 33 to 39 after, 501 seconds in all for the six points before and 215 after.
The first form of the decoder table solved upper bits 0 as well and refused the sweep on that solution at
ss, 110 °C, which ran the whole sweep again on ngspice's own sequence (446 to 463 CPU seconds a point).

The line in the slice
---------------------

The delay bench feeds the line from its own source and judges the mean of cells 2 to 4. Two more benches
(delay_slice_low and delay_slice_high) judge every cell where the slice feeds it. The front of the slice runs as the
lane runs it: PRBS7 at 16 Gb/s from the bench transmitter through the 14 dB host channel and the pads, rx_term, the
CTLE at the model's code, and the FFE at the logic's tap codes from its bring-up on the corner's committed model
table. The bias cell is clocked by the divider's ck2g and starts from a bias-only run settled from its view, as in
the lane. The lane holds the divider in reset for 0.3 ns, and the idle switched capacitor let the gate line sink by
2.6 mV, which slowed every cell by 2 to 3 ps for longer than the run (ff, −10 °C). These benches release the reset
after 20 ps instead. With no reset at all the operating point failed at ss, −10 °C and at tt, 110 °C. Each cell's
delay is the lag at the peak of the cross-correlation of its input and its output over bits 40 to 128. At code 0
the benches take the longest of the four cells, and at code 63 the shortest. The shortest delay is judged at
−10 °C, where the excess is largest, and the longest at 110 °C, where the range's top is lowest.

The figures below come from signoff sim of both benches at revision 6c63fa0 (schematic, one point a corner). A
point took 308 to 379 CPU seconds.

======  =========  ====  ==================================  =========================  ===========  ============
Corner  Temp (°C)  Code  Cells 1 to 4 (ps)                   Line nodes 0 to 4 (mVppd)  Figure (ps)  Row
======  =========  ====  ==================================  =========================  ===========  ============
tt      −10        0     52.74  50.15  48.37  45.82          318 292 298 301 300        52.74        ≤ 50, unmet
ss      −10        0     50.41  48.99  47.88  45.88          329 302 309 316 316        50.41        ≤ 50, unmet
ff      −10        0     54.75  51.01  48.70  45.72          310 281 284 283 280        54.75        ≤ 50, unmet
tt      110        63    85.08  82.64  82.04  80.81          305 211 170 145 128        80.81        ≥ 75
ss      110        63    89.69  87.95  87.58  86.53          321 223 183 160 145        86.53        ≥ 75
ff      110        63    82.56  79.61  78.79  77.38          291 199 159 132 114        77.38        ≥ 75
======  =========  ====  ==================================  =========================  ===========  ============

Cell 1 is the slowest at code 0 everywhere, and cell 4, which drives only its tap, the fastest. In the slice the
gate line ran 0.9 to 1.2 mV below the bias-only run. At code 63 the swing falls along the line, and cell 4 is
the shortest.

6. Start-up
===========

The start-up bench (dcell_startup) powers the line up from 0 V with no start value on any node. The FFE's
line of four cells with its taps, decoder and bias cell sits on one supply that ramps to vdd in 10 ns, and
the reference current rises from zero between 10 and 20 ns, so the bias loop starts from zero current. The
code lines are tied to the rails at the code under test. Every device of each cell carries its own
threshold shift drawn from 12 mV/√nfin (numpy's default_rng, seed 100 times the sample plus the cell), for
10 fixed samples. An eleventh run skews every cell towards latching: each cross-coupled device is made 3σ
stronger and each diode load at the X and Y nodes 3σ weaker, on both sides alike, which raises the
negative conductance against the load as far as 3σ mismatch can.

The line input's coupling and self-bias take about 100 µs to settle, with its common mode still 1 to 2 mV
below the cell 1 output at 50 µs, so every run lasts 200 µs. The bias cell therefore runs on its 1/(f C) view,
because its 2 GHz clock would hold the time step down for the whole run. Its gate line reaches the view's
own operating point (0.2871 V at ff and −10 °C, to the last printed digit). The supply source carries a
breakpoint every 200 ps during the first 20 ns, because with a free time step the run stopped at the
reference pin during the ramp (time step too small at node iref). After settling, the source steps the line
input by +5 and then −5 mV differential, and each cell's and each second-order section's DC gain is the
change of its output between the two settled windows over that of its input. The step source carries a
breakpoint every 50 ps through both windows, spaced evenly so that each window's last point lies on its end.
With a free time step the steps grew to 1.6 ns after each edge,
the trapezoidal rule rang by about 2 mV at the cell outputs, and one sample's cell gains differed by up to
0.9 dB between codes; with the breakpoints codes 0 and 48 of one sample agree within 0.003 dB (ff, −10 °C,
dlwire 2, development runs, schematic). A section is counted as latched when its X or Y node holds more
than 0.1 V differential with no input. The bench fails when the gate line still moves by more than 1 mV in
the second half of the settling time.

The rows judge the lowest DC gain of one cell against the architecture's 0 ± 1 dB and the count of latched
sections, at ss and ff at −10 °C with doubled wire loads and code 48, where the line once settled latched
from ngspice's own starting point. No switched capacitor lies in the DC path, so the code changes the
transient path only. The full sweep runs the same bench outside CI with DCELL_STARTUP_CODES=0,32,63 at tt, ss
and ff, both temperature ends and both wire loads.

The results of the bench's own points over the 10 samples are listed below, with the lowest cell gain of the
skewed run beside them (signoff sim of dcell_startup, schematic, revision 3de9b80). The last three rows are
part of the full sweep, run with DCELL_STARTUP_CODES at the point named (ff with codes 0 and 63 in one run of
1,067 CPU seconds), and the case where the line once settled latched (tt, −10 °C, code 48). The rest of the
sweep has not been run.

======  =========  ======  ====  ============  ============  ============  =======  ============  =======
Corner  Temp (°C)  dlwire  Code  Cell lowest   Cell highest  Section       Latched  Skew cell     CPU (s)
                                 (dB)          (dB)          lowest (dB)            lowest (dB)
======  =========  ======  ====  ============  ============  ============  =======  ============  =======
ff      −10        2       48    −0.46         +1.72         −0.85         0        +3.62         555
ss      −10        2       48    +0.18         +2.00         −0.64         0        +2.61         622
ff      −10        2       0     −0.47         +1.72         −0.85         0        +3.62         533
ff      −10        2       63    −0.46         +1.72         −0.85         0        +3.63         533
tt      −10        1       48    −0.17         +1.83         −0.73         0        +3.12         635
======  =========  ======  ====  ============  ============  ============  =======  ============  =======

At revision 3de9b80 each run took 45 to 63 CPU seconds, of which about half went to 8 ns of step windows at
their 25 ps breakpoints and a third to the first 20 ns. The step windows are now 2 ns long and read from 1 to
2 ns after each edge, because the line settles within 0.75 ns and every gain came within 0.002 dB of the
longer windows (signoff sim at ss, −10 °C, dlwire 2, revision 96a1b47). The bench's point at ss then took
549 CPU seconds in all, against 782 before, and its points at ss and ff took 532 and 542 in the whole run of
c40905a. With the breakpoints 50 ps apart through the step windows and 200 ps apart in
the start (they were 25 and 100 ps), the points at ss and ff took 288 and 351 CPU seconds against 462 and 541
for the unchanged bench run beside them, and the lowest cell gains moved by at most 0.003 dB (signoff sim at
revision 1629d95, schematic).

No section latched in any run, the 3σ skew included, so the cross-coupled pairs keep their sizes. The skew
lifts every section's DC gain by about 1.5 dB at ff and 1.2 dB at ss, which is the negative conductance
taking a larger share of the diode load. With mismatch a single cell's DC gain ranges from −0.46 to
+2.00 dB at these points, wider than the line's average over the code that the delay bench judges.

7. Known issues
===============

From ngspice's own starting guess the operating point at some codes (tt, −10 °C, codes 48 to 55)
settled in a second solution in which one section's X node sits near vdd and the line loses about 4 dB a
cell. The benches start every operating point at the trip point with .nodeset, and they reject a run
whose DC gain moves by more than 1 dB over the code. The power-up runs of section 6 never reached that
solution.

The operating point does not converge by plain Newton iteration from ngspice's own guess, so each code
starts from the one before it (section 5). The tap cells and the TIA take the AC deck from 869 to 1,503
devices, most of them in the taps' static code logic, and a point of the delay bench from 79 to 227 CPU
seconds at ss and −10 °C (revision 77f3e96 and the one before it, on one machine beside five other benches).
Over the points of section 5 it took 137 to 236 CPU seconds, of which the three transients at the data
swing take 95 to 130. With the sweep's starts of section 5 the points at tt take 124 to 141 CPU seconds, of
which the transients take 77 to 91. The data delay at code 63 still drifts within the measured window: over
the last two periods (1.0 to 1.5 ns) it is 0.07 to 0.36 ps shorter than over the four from 0.5 ns, and over
the first two 0.17 to 0.90 ps longer (waveforms of the run at revision a096895 at tt), so a shorter window
would move the delay rows. A failed operating point can also come back without an error as a
nonsense solution, so the benches check that the DC gain holds over the code, that the phase at the
lowest frequency is near zero, and that every operating point of the fast sequence holds its code lines at
their levels with a supply current between 0 and 0.1 A.

The output common mode is the trip point of the starved inverters, 0.38 to 0.50 V over the corners and
temperatures, above the 0.35 V of the level table. The tap input must be designed for it, or the starving must move to the
PMOS side.

The supply sensitivity of the delay (at most 0.15 ps per 1 % of VDD) has not been measured yet.

The CI run at revision ab50857 (whole make test on a clean clone) gave no delay figures at tt −10 °C, with and
without doubled wire loads: the delay bench ran past its 10-minute allowance there, while its other runs took 3
to 9 minutes beside the four lane runs. Cause: an allowance set on an idle machine. Fix: the delay bench and the
two delay-cell review benches are allowed 30 minutes; the bench itself is unchanged. Their allowances have since followed three times their longest point, now 8, 2 and 2 minutes.

8. Design failures
==================

In the slice the shortest delay misses 50 ps at −10 °C: cell 1 takes 52.74, 50.41 and 54.75 ps at code 0 at tt,
ss and ff (section 5, dcell_slice_low, pending). Cause: the cells' excess delay at the CTLE's swing. Development
runs of the line alone fed with the line input recorded in the slice at ff, −10 °C, scaled, with the gate line held
at its mean there (schematic), gave cell 1 56.46, 51.71, 49.47, 47.42, 45.64 and 42.58 ps at 1.0, 0.8, 0.7, 0.6,
0.5 and 0.25 times the swing (308 mVppd at 1.0), and cell 4 47.27 to 41.68 ps. With the gate line 2.65 mV higher,
cell 1 took 53.33 ps at full swing. The delay bench's sine of 0.27 Vppd gives the mean of cells 2 to 4 only, and
sees neither cell 1's input, which carries the CTLE's sharp edges, nor the data's pattern.

Attempts so far, none taken into the cell:

1. A larger capacitor on the starved rail (CDEC), meant to hold the rail against the data's common-mode current,
   made the delay longer: cell 1 at code 0 took 56.81, 57.75, 59.15 and 61.13 ps with 150, 300, 600 and 1500 fF
   (signoff sim of the slice bench at ff, −10 °C with the lane's 0.3 ns reset, development runs, schematic).
2. A capacitive divider at the line input (60 fF coupling, 16 fF shunt) would take the swing to about 0.72 of
   the CTLE's. The architecture rules out a divider on the line coupling (design review L14), so it was not run
   through the benches.
3. Linear range by current density: fewer fins on every signal inverter and on the bias loop's replica pair,
   so that the loop runs more current for the same gm. Development runs, schematic, not taken into the cell:

   - At about 0.8 times the fins, with the footer at 600 fins, line-alone runs at ff, −10 °C with the gate line
     held gave cell 1 40.90 ps at full swing and 33.14 ps at a quarter. The cell as it is gave 54.43 and 41.29 ps.
     The excess fell from 13.1 to 7.8 ps.
   - With the footer kept at 480 fins and the replica's inverters at 10 and 40 fins, the loop ran only 5 % more
     current at tt, because the devices sit in moderate inversion. The slice bench at ff, −10 °C gave 47.48 ps at
     code 0, and the delay bench's top at ff, 110 °C fell from 76.26 to 72.31 ps. Setting the range again with
     the fixed capacitors would put the slice's shortest delay near 51 ps.
   - At about 0.54 times the fins (replica 7 and 28), the slice bench gave 38.89 ps at ff, −10 °C, and the delay
     bench's top at ff, 110 °C fell by 7.5 ps. The range was then set again with the fixed capacitors, and the
     first-order stages' diode loads went to 22 fins and CY to 7 for the DC gain. With 10
     and 5 fF the delay bench at ff gave 41.6 to 46.2 ps at code 0 and 76.7 to 77.8 ps at code 63 over the
     temperatures and wire loads, and the slice bench gave 48.76 ps at ff, −10 °C (cells 48.76, 46.80, 45.52 and
     43.99 ps). With 12 and 6 fF these were 44.6 to 49.4 ps, 79.2 to 80.1 ps and 52.13 ps. At ss, though, the code's
     span grew to 46 ps, and the bench's shortest delay was 49.0 to 55.1 ps with 10 and 5 fF. Every step near
     62.5 ps was 0.83 to 0.91 ps against 0.8. A cell drew 1.275 mW at ff, 110 °C (the power row's tt, 25 °C was
     not run). The bias no longer holds the cells' gm against the replica's at
     ss's 0.665 V.

   Linear range within the cell's 1.2 mW therefore costs the spread over the corners, and the fix needs the bias
   to track at the higher density as well. That is not designed yet.


The line's operating point on the first view of the bias cell needed source stepping at every code, about
13 s a code and 20 minutes a point. Cause: the view kept the gates that make the switch phases, and with a
static clock their non-overlap NOR pair is bistable, which left Newton iteration without a solution. Fix: the
view leaves out every gate that only makes the switch phases, and the line decks start the loop at the view's
own operating point with .nodeset.

On the bias cell the top of the range fell below 75 ps in small signal (71.7 ps at code 63 at tt, 25 °C,
against 79.75 ps on the ideal stand-in). Cause: the cells draw 1.33 mA on the gate line at tt against the
stand-in's 1.20 mA, which at a delay that goes as the current to the power −0.6 accounts for about 5 of the
8 ps. The rest has not been traced. The rows judge the delay at the data swing, which the large-signal
excess carries past 75 ps. Fix: the larger fixed capacitors of the next note. Note that a cell with more
linear range (less excess) will need the range lifted again.

On the bias cell the line missed delay_high at ff and 110 °C (74.28 ps at code 63 at the data swing,
dlwire 1, revision 507b2e7). Cause: the replica loop gives the line 22.4 µA a branch there, more than at ss
and −10 °C (20.8 µA), and the excess at the data swing is only 2.4 ps at that current. A lower loop current
would have lifted the whole range but also every step, and the step near 62.5 ps at ss and −10 °C was
already 0.784 ps. Fix: the fixed capacitors grow from 3.3 and 1.65 fF to 5.1 and 2.55 fF on every node,
which lifts every code by about 2 ps at ff and leaves the steps, which the switched capacitors set, as
they were.

The transient at the data swing failed its first operating point at ss and −10 °C at code 63, with the
device currents running into NaN, after the runs at codes 0 and 32 had passed. Cause: not traced beyond the
operating point of the switched bias with every capacitor switch on. Fix: the transient starts at code 0 and
raises the code lines between 10 and 30 ps, which only switches capacitance in, long before the sine is
measured from 0.5 ns on.

In the whole CI run at revision c0fe02c the delay bench at ss and 25 °C gave codes 8 to 15 the small-signal
delays of codes 0 to 7, and its power row read −4.8·10²⁸ mW. Cause: the line's first operating point on the fast
sequence (KLU, no direct iteration, gmin stepping in steps of 100) met singular matrices at the floating bottom
plates behind open switches, and gmin stepping reported success at a solution with dcode's t1 at −1.7·10¹⁷ V,
the input of its driver at 2.9·10²³ V and 2.9·10²⁶ A drawn from the supply. ngspice's convergence test is
relative to each node's own voltage, so a solution that far out passes it. The same deck cut to its first
operating point found the working solution without KLU, with ngspice's own sequence, and with a .nodeset on
dcode's outputs (development runs, schematic). The gain-step check could not see it, because nothing that the
code switches lies in the DC path and a wrong code line leaves the DC gain as it is. Fix: every deck that starts
its operating points on the fast sequence (the line sweep of the delay and review benches, the model's chain and
replica decks) also writes k0 to k2, t1 to t7 and the supply current of its first operating point and of the one
under every AC sweep (ngspice's keepopinfo). The bench refuses a point whose code line lies more than 10 % of the
supply off its level for the code, or whose supply current is not finite or not between 0 and 0.1 A in
magnitude. The model's decks then run again whole with ngspice's own sequence, and the line sweep runs its first
operating point and the refused codes again (section 5), as it does for a step in the DC gain.

A .nodeset of dcode's outputs at the levels of code 0 was tried as well. It removed the wrong first operating
point at ss and 25 °C, but at ff and 25 °C it led codes 16 to 31 into a solution with t6 at 1.3·10²⁴ V, where the
same deck without it holds every code (development runs of the bench's deck on the fast sequence, schematic). A
.nodeset serves every operating point of the deck while the code changes, so the line decks carry none on the
decoder.
