..
   -------------------------------------------------------------------------
   replica.rst : bias, rep_in, phase detector and replica design note
   -------------------------------------------------------------------------

1. Design
=========

1.1 Bias
--------

The bias cell takes one reference current of 20 µA/rscale into iref, terminates it in the diode NMref (4 fins)
and mirrors it through NMfix and the PMOS diode NMfixd to one PMOS output per block. Each output sources its
current into the block's ibias pin, where the block terminates it in its own diode. These outputs follow
1/rscale, as the reference does.

The delay line and the replica cells are fed instead from a constant-gm loop whose gm device is a replica of the
cell's own starved inverter pair. Branch 1 holds two diode-connected inverters of 13 fins (NMr1a, NMr1b), branch 2
four times as many fins (NMr2a, NMr2b), and the NMOS sources of branch 2 return to vss through a switched
capacitor. The PMOS sources NMp1 and NMp2 (16 fins each) carry equal currents, and a five-device OTA (NMo1 to
NMot, 10 µA tail from iref) drives their gate vbp so that the two stack tops a1 and a2 sit at the same voltage.
The loop therefore settles where the drop of the small stack exceeds that of the large one by I·R, which sets
the stack's gm to a fixed multiple of 1/R. Csc (112 fF) is connected to the source node vs on phase ph1 and
emptied to vss on phase ph2, both made from clk (ck2g, 2 GHz) by a NOR pair with two-inverter delays, so the
phases never overlap. The capacitor behaves as R = 1/(f·Csc), about 4.5 kΩ, and the loop current is about
20 µA a branch at tt.

The replica stack runs at the cell's current density. The 26 fins of branch 1 carry 1/60 of the current that
a cell's 1560 fins on its starved rail carry, and NMp3 (96 fins, 6 times NMp1) feeds the loop current into one
48-fin diode NMfd whose gate line vfoot drives the 480-fin footers of all six cells (four main, two replica),
which gives the factor of 60. Because the gm device is the cell's own inverter at the cell's own density, the
cells hold their gm over process and temperature as the loop does, and only the footers' own mismatch separates
one cell from another.

Cf (500 fF) holds vs between transfers and Cbp (2 pF, from vdd to vbp) makes the OTA output the dominant pole.
The start-up inverter NMsp/NMsn watches a1. While a1 is low its output st is high and NMsu pulls vbp down, which
starts current in both branches. At the operating point a1 sits at 0.41 to 0.56 V and NMsu is off. With a static
clock the switched capacitor carries no DC current, so the loop rests near zero current, and it settles once
ck2g runs.

1.2 Views of the bias for other decks
-------------------------------------

The leaf cell is the real circuit. The shared package (freda/views.py) gives other decks two views of it:

- ``run_bias`` and ``settled_ic`` run the bias start-up transient at the deck's corner and return an ``.ic``
  line for vbp, vs, a1, a2 and od of an instance, so a lane deck starts with the loop settled.
- ``ac_view(netlist_text)`` returns a subcircuit ``bias_ac`` with the ports of ``bias``, in which the switches and
  Csc are replaced by ``Rsc vs vss {1/(2e+09*112f*cscale)}`` and the gates that only make the switch phases
  are left out. An operating point, AC or noise deck selects it by writing this text into the deck and
  instantiating ``bias_ac`` in place of ``bias``. The delay bench checks this view against the switched cell in
  transient at codes 0, 32 and 63 at every corner (see the delay cell note).

1.3 Stimulus (rep_in)
---------------------

rep_in turns the full-swing ck4 and ck4b into a data-like differential signal for the replica. Each clock passes
through one inverter (4 and 2 fins) and then switches a current-starved push-pull stage of 20 µA/rscale, mirrored
from ibias, into a 3.5 kΩ load to a common-mode point held by a diode-connected inverter. The product of the
current and the load resistor does not depend on rscale, so the swing is about 0.27 Vppd at every corner, the swing at the line input. The edge
is set by the load resistor and the capacitance of the output net, and its 20 % to 80 % time is somewhat longer
than that of a cell output (46 against 38 ps at tt).

In the replica the stimulus reaches cell 1 through the same 2 pF coupling and self-bias (500 kΩ and 2 MΩ from the
cell 1 outputs) as the main line input, so cell 1 sees the common mode of the main line. A deck that starts ck4 at
a rail charges these capacitors to the static stimulus levels and then needs microseconds to settle. The replica
bench therefore measures the operating point and the running mean of each stimulus output in a first short run,
and starts every later run with ``.ic`` on line0p and line0n at the self-bias level plus the step from the running
mean to the static level.

Before that run the bench powers the replica up as the part starts. Every supply, the reference currents and the
code lines rise from 0 V in 50 steps over 1 µs with every node at 0 V (``uic``) and the bias loop at zero
current, and the clock is held at its rails for 1 ms. The line input's common mode settles through the self-bias
resistors and the cell, and the bench requires line0p, line0n, stimp and stimn to move by less than 0.1 mV over
the last 50 µs. In 2 ms power-up runs (signoff sim at revision a096895, schematic) line0p first met that
requirement for good at 310 µs at tt and at 670 µs at ss_cold, the corner with the longest time constant, where
it lay 0.04 mV from its 2 ms level at 1 ms. At ff_slow_rc a 1 ms run met it from 350 µs (signoff sim at revision
5ba61da). The stimulus outputs settle within 60 µs. The operating point of the first clocked run must then lie
within 1 mV of these levels, or the bench fails. The power-up and this first run are made once a bench. The
short variant ``replica.py --start`` stops there and prints started and start_agreement_mv, which the crossed
configuration judges at the four crossed corners. Note that the power-up is integrated with the Gear rule and
its ramp has corners every 20 ns. With the trapezoidal rule or a straight ramp at its 200 ns largest step,
ngspice stops with a time step too small while the supply rises (at ck4, whose 50 Ω and 1 fF ring at long
steps).

1.4 Phase detector (pd)
-----------------------

The PD is a StrongARM comparator with an SR latch of NAND gates. Its input pair has 64 fins a side, which gives
2.1 mV σ from the pair alone, its latch NMOS have 16 fins and its tail 32. vote is high when inp is above inn at
the sampling instant. The clock enters through a copy of the rep_in input inverter with the same load, followed
by a weak inverter and the clock driver. These two stages delay the sampling instant by about the time that the
stimulus output takes from its switching edge to its crossing, so the stimulus delay cancels in the loop.

Note that the sampling instant must be taken from the replica itself. With ideal sources on its inputs the PD
samples about 10 ps later than it does on the output of cell 2, most likely because the kickback of the input pair
into the cell output moves the decision.

1.5 Replica
-----------

The replica (spice/replica.sp) holds rep_in, a dummy tap on the line input where tap 0 sits in the main line,
two dcell instances each driving a dummy tap, one dcode for the two cells, and the PD on the output of cell 2.
Every net between cells carries {1f*cscale*dlwire}, and so does each thermometer line. With the stimulus and the PD delays equal, the PD samples
the replica output D after its own stimulus edge. The vote is high ("too long") for D between 125 and 250 ps and
low ("too short") between 0 and 125 ps.

The dummy taps are the cell tap_load, which is the tap as the line sees it at code 0 with its outputs and bias
at vss. It holds the tap's input coupling (400 fF and 5 MΩ to the trip-point reference), the unit inverters of
the four groups, the steering switches with their gates at the off levels, the dump switches with their gates
at the on levels and the dump load. The sign inverter and the gates that decode each group's magnitude are left
out, because their outputs are static in a dummy and only the switch gates, now tied to the rails, reach the
unit nodes. Every cell of the replica therefore sees the same input load as a tap of the main line at code 0,
with 68 of the tap's 127 devices. tap_load.sch is written from tap.sch by cells/tap_load/tap_load.py and must
be written again whenever the tap changes.

With tap_load as the dummy taps and one dcode for the two cells, the replica bench at tt gave vote code 21, a
two-cell phase delay of 117.86 ps and a lock error of 1.791 ps a cell, against 21, 117.81 ps and 1.792 ps in the
CI run at 548a79e, and the same power to 0.1 µW (signoff sim of the replica bench at tt, schematic, revision
7a94a8e with the device cut, 21 December 2026, 25 minutes). The line transients of that run take a 2 ps largest
step. The CI run at c0fe02c, with the same cells and a 1 ps step, gave the same vote code and two-cell delay and a
lock error of 1.801 ps, because the data delay of the delay bench's line, which the replica bench measures at the
same codes, moves by 0.009 ps a cell with the step. The two-cell delay moves by 0.05 ps against 548a79e. Part of it
is the decoder's, because that data delay, whose line has no dummy tap, moved by 0.013 ps a cell in the run at
c0fe02c. The rest most likely comes from the dummy taps, whose switch gates now sit on the rails instead of on
logic nets behind 1-fin gates. The two changes were not run apart.

2. Ports
========

The ports are listed below in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Cell
     - Port
     - Function
   * - bias
     - iref
     - reference current input, 20 µA/rscale sourced into the pin
   * - bias
     - clk
     - ck2g, 2 GHz full-swing clock for the switched capacitor
   * - bias
     - i_ctle, i_tap0 … i_tap4, i_edac, i_rep_in
     - 20 µA/rscale outputs, sourced into each block's ibias
   * - bias
     - vfoot
     - gate line of the six dcell footers, from the 48-fin diode NMfd
   * - bias
     - vdd, vss
     - supply
   * - rep_in
     - ckp, ckn
     - ck4 and ck4b, full-swing CMOS
   * - rep_in
     - outp, outn
     - stimulus, about 0.27 Vppd around the common-mode point
   * - rep_in
     - ibias
     - 20 µA nominal sourced into the pin
   * - pd
     - ckp, ckn
     - ck4 and ck4b, sampling on the rising edge of ckp
   * - pd
     - inp, inn
     - replica output
   * - pd
     - vote, voteb
     - vote high for "too long", held between edges
   * - replica
     - ck4, ck4b, k0 … k5
     - clocks and delay code (k0 the least significant bit)
   * - replica
     - i_rep_in, vfoot
     - bias input of rep_in and the footer gate line of the two cells
   * - replica
     - vote, voteb, vdd, vss
     - PD output and supply

3. Results
==========

3.1 Bias
--------

The figures below come from the schematic through the bias bench at each corner (tt at 25 °C, ss at 110 °C,
ff at −10 °C), run on the replica-stack loop at revision 507b2e7. The loop starts from zero current (vbp at vdd, a1,
a2 and vs at vss) with the clock held low for 50 ns. Each fixed output feeds a 2-fin diode NMOS as its block
does, and vfoot drives six 480-fin footers whose drains sit at 0.15 V, a typical level of a cell's starved rail.
Settling is counted from the first clock edge to the last time the period average of one footer current leaves
1 % of its final value. Power is that of the bias cell's own supply, so it excludes the footer currents, which
the cells draw, and the reference.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - Fixed outputs (i_ctle and the others)
     -
     - 20.21
     - 17.32
     - 24.58
     - µA
   * - Ideal 20 µA/rscale
     -
     - 20.00
     - 17.39
     - 23.53
     - µA
   * - Footer current of each cell
     -
     - 1231
     - 1644
     - 998
     - µA
   * - Loop current a branch (vs times f·Csc)
     -
     - 20.4
     - 30.1
     - 15.5
     - µA
   * - Gate line vfoot
     -
     - 0.303
     - 0.325
     - 0.286
     - V
   * - Settling from zero current
     - 1000
     - 76.8
     - 156.9
     - 50.2
     - ns
   * - Power
     - 1.0 (tt)
     - 0.261
     - 0.274
     - 0.279
     - mW

The loop gives the delay line 1.65 times more current at ss than at ff. The replica stand-in that the delay
benches used before the bias cell fed them asked for 2.45 times (34.3 against 14.0 µA into its 8-fin diode), and the
NMOS constant-gm pair that the loop had before gave 1.47 times. The fixed outputs are within 4.5 % of
20 µA/rscale, the error coming from the short-channel output conductance of the PMOS mirror at the lowest and
highest drain voltages.

3.2 Replica
-----------

The figures below come from the replica bench (schematic) with the cells on the bias cell's 1/(f C) view and
rep_in at 3.5 kΩ. The bench finds the first code that votes "too long" and reports the figures at that code
and the code below. The search starts at code 20. Each run also gives the PD's timing residual, the delay from
the ck4 edge to the zero crossing of the replica output less that to the stimulus edge, which rises with the
code by the two-cell step (1.1 to 1.5 ps a code). The next code is the first above the zero crossing of a line
through the residuals of the last two runs, or through the first run with a slope of 1.3 ps a code, and it is
kept strictly between the highest code known to vote "too short" and the lowest known to vote "too long".
After six runs, or where the residuals do not rise, the search bisects. It ends when two adjacent codes have
voted apart, so with a vote that changes sign once the result is that of a bisection over the whole code
range, and it rests on a run of each of the two codes. Each clocked run lasts 2 ns at a largest step of 1 ps,
and votes, delays and power are read over the five periods from 0.75 ns. At tt and code 31 the two-cell delay of one period moved by 0.04 ps from the third period to the
fourth and by 0.01 to 0.02 ps a period after it (signoff sim at revision a096895, schematic). Delays of cells
are phase delays of the fundamental at 4 GHz, and the stimulus, clock path and sampling delays run from the ck4 crossing to the crossing of the named
signal. The lock error is the replica's delay a cell where the vote changes sign less the data's delay a cell.
Until the lane prints data_delay_ps, the data's delay is that of the delay bench's four-cell line at the line's
data swing (0.27 Vppd at 4 GHz, cells 2 to 4, switched bias), run by the replica bench at the same two codes
at the line's own 2 ps step. Those runs start their operating point from that of the line's AC view at code 0,
as the delay bench's do.
Only the slow corner was run, at revision a2d2e81, whose cell still had fixed capacitors of 3.3 and 1.65 fF.
The tt and ff corners, and every corner with the present fixed capacitors of 5.1 and 2.55 fF, have not been
run yet.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12

   * - Figure
     - Limit
     - ss
     - Unit
   * - Code where the vote changes sign
     - 1 to 63
     - 34
     -
   * - Replica delay a cell there (phase delay)
     -
     - 60.54
     - ps
   * - Data's delay a cell at the same codes
     -
     - 60.09
     - ps
   * - Lock error a cell
     - ±0.5
     - 0.46
     - ps
   * - Two-cell phase delay less 125 ps
     -
     - −3.91
     - ps
   * - Stimulus delay (rep_in), PD sampling instant
     -
     - 29.26, 30.85
     - ps
   * - Stimulus and cell 1 swing
     -
     - 256, 183
     - mVppd
   * - Power (rep_in, cells with dummy taps, PD)
     - 4.0 (tt)
     - 2.892
     - mW

The replica now captures at ss, where on the NMOS constant-gm loop and the 0.29 Vppd stimulus two cells took
more than 125 ps at code 0.

The table below compares the bench at tt before and after its runs were shortened (signoff sim at tt, schematic,
revision a096895 before and 5ba61da after). The vote code and the data's delay are unchanged, and the delays
read over the earlier window are a few hundredths of a picosecond shorter.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure at tt
     - a096895
     - 5ba61da
     - Unit
   * - Code where the vote changes sign
     - 21
     - 21
     -
   * - Two-cell phase delay
     - 117.86
     - 117.82
     - ps
   * - Replica delay a cell, data's delay a cell
     - 58.928, 56.696
     - 58.912, 56.696
     - ps
   * - Lock error a cell
     - 2.232
     - 2.216
     - ps
   * - PD sampling instant, less the stimulus delay
     - 25.75, 0.42
     - 25.66, 0.33
     - ps
   * - Power
     - 2.3823
     - 2.3821
     - mW
   * - ngspice runs, CPU of the bench
     - 13, 721.5
     - 9, 407.9
     - s

The search by residual, the 1 ps step and the data runs' start from the line's operating point were compared at
tt and ss on one shared machine (signoff sim of the replica bench, schematic, revision 8e3fc0b before and
d6380db after). The search ran codes 20 and 21 at tt and 20, 29 and 30 at ss, where the bisection ran four and
ten codes, and found the same vote codes. The data's delay came out the same to the last printed digit, and
the figures of the replica's own runs moved by a few hundredths of a picosecond with the step, as the table
below gives. Every figure that is not listed came out the same. The start-up bench of the crossed corners
takes the same start run, now at the 1 ps step, and at all four corners it gave the figures of the whole run of
revision c40905a to the last printed digit, at 48 to 56 CPU seconds a corner against 71 to 82 (signoff sim of
the crossed configuration's replica_start bench, schematic, revision d6380db).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
   * - Code where the vote changes sign
     - 21
     - 21
     - 30
     - 30
   * - Two-cell phase delay (ps)
     - 117.82
     - 117.83
     - 121.67
     - 121.67
   * - Target error (ps)
     - −7.18
     - −7.17
     - −3.33
     - −3.33
   * - Replica delay a cell (ps)
     - 58.912
     - 58.914
     - 60.833
     - 60.836
   * - Lock error a cell (ps)
     - 2.216
     - 2.218
     - 0.894
     - 0.896
   * - Two-cell crossing delay (ps)
     - 125.85
     - 125.84
     - 127.73
     - 127.73
   * - Cell 1 delay (ps)
     - 60.35
     - 60.36
     - 61.83
     - 61.83
   * - Stimulus delay, clock path (ps)
     - 25.32, 21.22
     - 25.33, 21.26
     - 29.24, 26.49
     - 29.25, 26.52
   * - Stimulus swing (mVppd), rise time (ps)
     - 274.9, 43.75
     - 274.5, 43.65
     - 256.4, 47.05
     - 256.2, 47.00
   * - Cell 1 rise time (ps)
     - 37.72
     - 37.73
     - 40.69
     - 40.69
   * - PD sampling instant, less the stimulus delay (ps)
     - 25.66, 0.33
     - 25.65, 0.32
     - 31.28, 2.03
     - 31.29, 2.04
   * - ngspice runs, CPU of the bench (s)
     - 9, 327.6
     - 8, 161.3
     - 15, 587.3
     - 9, 169.3

The code runs took 187.7 CPU seconds before and 51.2 after at tt, and 476.5 and 72.3 at ss. The power-up, now
41 to 46 s, is the longest run of the bench. At ff (signoff sim of the replica bench at ff, schematic, revision
d6380db, against the whole run of revision c40905a) the search ran codes 20, 13, 11 and 12, where the bisection
ran nine, and found code 12 again. The lock error moved from 4.946 to 4.947 ps, the clock path from 17.70 to
17.75 ps, the stimulus swing from 290.6 to 289.8 mVppd and its rise time from 40.29 to 40.09 ps, the power from
2.3767 to 2.3768 mW, and the other delays by 0.02 ps at most, while the bench took 207.3 CPU seconds against
683.8.

3.3 Start-up at the crossed corners
-----------------------------------

The figures below come from ``signoff sim signoff/crossed.toml replica_start`` (schematic, revision 693058e).
The difference is the largest one between the powered-up levels and the operating point of the first clocked
run, over line0p, stimp and stimn.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 14 8

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - Started
     - 1
     - 1
     - 1
     - 1
     -
   * - Line input level after power-up
     - 0.38007
     - 0.45868
     - 0.43082
     - 0.46698
     - V
   * - Difference from the operating point
     - 0.00011
     - 0.0000014
     - 0.0000005
     - 0.0000008
     - mV
   * - CPU of the bench
     - 87.5
     - 84.1
     - 87.1
     - 84.0
     - s

With the 1 ms power-up the start at ss_cold gives the same line input level, a difference of 0.040 mV from the
operating point and 78.0 CPU s, against 0.00011 mV and 141.8 CPU s with the 2 ms power-up on the same machine
(signoff sim at ss_cold, schematic, revisions 5ba61da and a096895). The other crossings were not run with the
1 ms power-up.

The whole replica bench at ff_hot_low captures at code 26 with a lock error of 2.306 ps a cell and 2.539 mW
(benches/corners_crossed.py on revision ccc4b94, schematic, 428 CPU s), on clocked runs of 2.5 ns before the
power-up was added.

4. Open points
==============

The PD is not chopped between ck4 edges yet. Its input pair alone sets 2.1 mV σ of offset, which at the
crossing slope of a 0.27 Vppd line is well above the 0.3 ps a cell that the locked-delay budget gives it, and
the mismatch of the whole PD has not been simulated.

The replica locks 3.9 ps short of 125 ps in two-cell phase delay at ss, because the PD aligns zero crossings,
which sit later than the 4 GHz phase delay of the cells. The lock error against the data's delay is what the
budget counts, and it holds within 0.5 ps a cell at ss only.

The lock error is 1.79 ps a cell at tt, 0.49 at ss and 4.48 at ff (replica bench in the CI run of revision
548a79e, schematic), so replica_lock stays in signoff/pending. The model bench of the same run measures the excess
delay over the small-signal delay at codes 0, 32 and 63. Driven by its own 4 GHz stimulus, a replica cell takes
9.9 to 15.8 ps more at tt and 12.3 to 19.9 ps more at ff, while a line cell on PRBS7 at the delay bench's swing
takes 6.7 to 8.0 ps more at tt and 9.1 to 10.3 ps more at ff. The stimulus holds the cells at full swing every
half period, where data dwell there only on runs of equal bits, so the same peak swing gives the replica about
twice the data's excess. With the loop closed on the replica the lane's data run at 58.5 to 60.4 ps a cell. The
cure is the cell's linear range (dcell_linearity), which shrinks both excesses, and a stimulus whose excess
matches the data's.

5. Design failures met
======================

The following failures were met while designing and are fixed in the present cells and benches.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Bias loop relaxed with a period of a few hundred nanoseconds
     - The hold capacitor on vs removes the degeneration of NMn2 at high frequency, where the positive loop gain
       then exceeds one
     - 2 pF from vdd to vbp puts the mirror pole below the pole of vs
   * - Bias clock phases did not switch, so the switched capacitor carried no current
     - Wire loads written into the schematic without escaped braces were netlisted as 1 pF, which the phase
       generator could not drive
     - Values are written as ``\{0.15f*cscale\}`` in the schematic text
   * - Replica operating point failed to converge
     - ``.ic`` on the stimulus outputs fought the push-pull stage that drives them
     - ``.ic`` is placed on the far side of the coupling capacitors, which only the self-bias resistors drive
   * - Replica line input sat 65 mV above the cell common mode
     - ck4 started at mid-rail, where the static stimulus common mode differs from its running mean, and the
       step passed through the coupling capacitors
     - ck4 starts at a rail and the coupling capacitors start at their running charge
   * - PD sampling instant from an ideal-source bench was 10 ps late
     - Most likely the kickback of the input pair into the cell output, which ideal sources do not show
     - The sampling instant is read in the replica where the vote changes sign
   * - Replica start transient stopped at its first time point at ff_hot_low (time step too small at
       xrep.xcell2.t1b) when each cell held its own code decoder
     - The solver, not the circuit. Dynamic gmin stepping ended on a false operating point with the decoder
       output t1 of cell 1 at −3.5e23 V. The same deck powered up from 0 V for 120 µs settles to the levels of
       the present cells (line0 0.4587 V, stimulus 0.2582 and 0.3863 V), and its operating point is right with
       ``.option noopiter`` or with source stepping. One cell with its decoder, and the decoder alone, also
       solve correctly (isolating runs on the cells of revision 73ca71f, schematic)
     - On the present replica, whose two cells share one dcode, the operating point of the first clocked run
       agrees with the powered-up levels within 0.03 mV at ff_hot_low. The bench powers up first and checks
       that run against it, so a false operating point fails the bench with its cause
   * - Replica never captured at ss
     - The NMOS constant-gm loop gave the cells 22.45 µA at ss, 110 °C against the 34.3 µA their own gm needs,
       and the 0.29 Vppd stimulus added its large-signal excess, so two cells took more than 125 ps at code 0
     - The loop's gm device is a replica of the cell's inverter pair at the cell's density, and the stimulus
       runs at the line's 0.27 Vppd
