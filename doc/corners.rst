..
   -------------------------------------------------------------------------
   corners.rst : block benches at crossed corners
   -------------------------------------------------------------------------

1. Crossed corners
==================

The locked corners move process, supply, temperature and passives together, so each one pairs slow transistors
with slow passives and a low supply with heat. Four crossed corners separate them. Each block's shortest bench is
run once at each of them, outside CI, by ``make corners-crossed`` (benches/corners_crossed.py). The script writes
the corner header with the kit's model file of the process, concatenates the bench's leaf netlists as signoff
does, sets the SIGNOFF variables that the bench scripts read, and runs each bench's own command from its folder
under build/corners. It judges nothing. It records every figure that a bench prints with the bench's exit status
and run time in build/corners/results.csv.

The crossings are listed below. The passives keep the values of their own process corner unless the crossing is
about the passives, and dlwire is 1 everywhere.

.. list-table::
   :header-rows: 1
   :widths: 18 34 10 10 10 10 10

   * - Crossing
     - Case
     - Process
     - VDD (V)
     - Temp (°C)
     - rscale
     - cscale
   * - ss_cold
     - slow transistors, cold, low supply
     - ss
     - 0.665
     - −10
     - 1.15
     - 1.10
   * - ff_hot_low
     - fast transistors, hot, low supply
     - ff
     - 0.665
     - 110
     - 0.85
     - 0.90
   * - ss_fast_rc
     - slow transistors against fast passives
     - ss
     - 0.665
     - 110
     - 0.85
     - 0.90
   * - ff_slow_rc
     - fast transistors against slow passives
     - ff
     - 0.735
     - −10
     - 1.15
     - 1.10

The benches run are ctle, ctle_r5 and boost for rx_term and the CTLE, ffe for the taps and the TIA, slicer and
offset for the slicer and edac, bias, clocks for the clock buffers and the divider, demux, and replica. The delay
bench has no short variant (its 64-code sweep needs gmin stepping at every code), so the delay cell is judged here
only through the boost bench's delay search and the replica bench. The lane is not part of this.

2. Results
==========

Every figure below comes from the schematic (xschem netlists, kit models, ideal R and C with the crossing's rscale
and cscale and the wire loads), run by ``make corners-crossed`` on 2026-12-20 with rx_term and the CTLE at
revision 078396c, before the bias cell and the delay cell took their present form. Section 5 gives the rerun on
the present cells. The other blocks are unchanged since revision aee52c1. The row column gives the limit of the
row that holds the figure at the locked corners, with the corners that the row names. A row of the typical corner
(power) is printed for information only. A cell reads failed where the bench exited non-zero and gave no figure,
and not run where the bench was not started at that crossing.

2.1 rx_term and CTLE
--------------------

The CTLE holds every one of its rows at the four crossings. The crossed figures are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - DC gain at 10 MHz, pad to output
     - −8 to −6
     - −6.911
     - −7.329
     - −7.672
     - −6.445
     - dB
   * - gain at 8 GHz over DC, code 7
     - at least 8
     - 10.619
     - 9.237
     - 8.418
     - 12.129
     - dB
   * - output pole
     - above 12 (architecture)
     - 87.96
     - 106.68
     - 126.61
     - 70.76
     - GHz
   * - supply power
     - at most 3.0 (tt)
     - 0.804
     - 1.255
     - 1.166
     - 1.097
     - mW
   * - input common mode
     -
     - 0.3730
     - 0.3310
     - 0.3533
     - 0.3754
     - V
   * - output common mode
     -
     - 0.6023
     - 0.5925
     - 0.5977
     - 0.6573
     - V
   * - 1 dB input compression point
     - at least 0.65
     - 0.7419
     - 0.8939
     - 0.8689
     - 0.8639
     - Vppd
   * - least V_ds − V_dsat at 0.65 Vppd, input pair
     - at least 50
     - 85.0
     - 74.2
     - 98.2
     - 89.6
     - mV
   * - CTLE and FFE boost at 8 GHz, maximum codes
     - at least 12 (ss)
     - stopped
     - 17.602
     - 16.905
     - 19.719
     - dB
   * - the CTLE's share of it
     -
     - stopped
     - 9.127
     - 8.301
     - 11.873
     - dB


Slow transistors against fast passives give the least peaking and the lowest DC gain, and that case is now also
a signoff row at ss (ctle_peaking_fast_rc and ctle_dc_gain_fast_rc, on the short AC bench). At ss_cold the pair's
V_GS is highest, and the compression point is the lowest of all corners. The replica in rx_term follows the pair
there, which keeps the point above the row. The boost at ss_cold is missing because the run did not finish (see
section 3).

2.2 Taps and TIA
----------------

The ffe bench holds every row at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - tap INL
     - at most 0.5
     - 0.0288
     - 0.0674
     - 0.0438
     - 0.0690
     - LSB
   * - TIA bandwidth
     - at least 10
     - 19.007
     - 25.135
     - 23.245
     - 21.368
     - GHz
   * - TIA output common mode
     - at most 0.4
     - 0.3237
     - 0.3222
     - 0.3260
     - 0.3511
     - V
   * - tap power
     - at most 0.6 (tt)
     - 0.0585
     - 0.1566
     - 0.0912
     - 0.1947
     - mW
   * - TIA power
     - at most 2.0 (tt)
     - 0.4613
     - 1.2346
     - 0.7190
     - 1.5359
     - mW


2.3 Slicer and edac
-------------------

The slicer and offset benches hold every row where they ran. The kickback at ff_slow_rc is
the nearest to its limit.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - time to resolve 5 mV
     - at most 40 (ss)
     - 34.07
     - 22.92
     - 30.34
     - 23.83
     - ps
   * - kickback at the TIA output
     - at most 5
     - 2.775
     - 2.071
     - 1.788
     - 4.751
     - mV
   * - slicer power
     - at most 0.15 (tt)
     - 0.03357
     - 0.04067
     - 0.03348
     - 0.04810
     - mW
   * - edac full scale
     - at least 390
     - 467.969
     - 475.147
     - 444.895
     - 652.117
     - mV
   * - edac monotonic
     - at least 1
     - 1
     - 1
     - 1
     - 1
     -
   * - slicer input offset
     - at most 6
     - 2.1482
     - 2.6843
     - not run
     - not run
     - mV σ
   * - seeds
     - at least 100
     - 100
     - 100
     - not run
     - not run
     -


2.4 Bias
--------

The bias cell settles and holds its power at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - settling after the clock starts
     - at most 1000
     - 134.8
     - 85.4
     - 112.3
     - 84.7
     - ns
   * - bias power
     - at most 1.0 (tt)
     - 0.2097
     - 0.2601
     - 0.2425
     - 0.2545
     - mW


2.5 Clocks and demultiplexers
-----------------------------

The clock buffers, the divider and the demultiplexers hold their rows where they reach an
operating point. At ss_cold the deck has none (section 3).

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - duty error
     - at most 2.5
     - failed
     - 0.442
     - 0.256
     - 0.475
     - ps
   * - phase skew
     - at most 2
     - failed
     - 0.211
     - 0.265
     - 0.176
     - ps
   * - clock buffer power
     - at most 1.5 (tt)
     - failed
     - 0.1305
     - 0.1165
     - 0.1774
     - mW
   * - valid window around the capture edge
     - at least 150
     - failed
     - 496.5
     - 494.6
     - not run
     - ps
   * - bit order after reset
     - at least 1
     - failed
     - 1
     - 1
     - not run
     -
   * - bit order from every divider state
     - at least 1
     - failed
     - 1
     - 1
     - not run
     -


2.6 Replica
-----------

The replica captures at ff_hot_low and misses its lock row there, as it does at the locked
corners. At ss_cold the deck has no operating point (section 3).

.. list-table::
   :header-rows: 1
   :widths: 36 16 12 12 12 12 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - code where the votes change sign
     - 1 to 63
     - failed
     - 26
     - not run
     - not run
     -
   * - locked two-cell delay error
     - −1.3 to 1.3
     - failed
     - −4.37
     - not run
     - not run
     - ps
   * - replica power
     - at most 4.0 (tt)
     - failed
     - 2.4601
     - not run
     - not run
     - mW


3. Failures at the crossings
============================

The failures met at the crossings are listed below with what was done about each. The first two were met in the
CTLE while it was changed, and the crossed figures above hold the mended circuit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 28

   * - Crossing
     - Bench
     - What happened
     - Action
   * - ss_cold
     - ctle_r5
     - With a plain divider (0.53 vdd) for the input common mode, the resistor-tail CTLE compressed by 1 dB at
       0.637 Vppd, because the pair's V_GS rises at cold and the divider does not follow it.
     - Mended in rx_term. The divider's lower leg is a replica of one input device over 100 times the tail
       resistor (0.742 Vppd above).
   * - ss_fast_rc
     - ctle
     - A 600-fin pair with a 140 fF unit gave 7.60 dB of peaking, because slow transistors give the least
       g_m R_T and fast passives raise the zero.
     - Mended in the CTLE (800-fin pair, larger switches, 160 fF unit), and kept as two signoff rows at ss with
       rscale 0.85 and cscale 0.90 on the short AC bench.
   * - ss_cold
     - clocks, demux, replica
     - No operating point. Dynamic and true gmin stepping and source stepping fail, and ngspice names the node
       xclk.xclkbuf.p1 (ckp in the replica deck). The clock buffer alone reaches its operating point at the same
       crossing, and ``.option noopiter`` does not help, so the trouble lies in the assembly around it.
     - Not mended here, because clkbuf, div, demux4 and rep_in are outside this change. Listed as open.
   * - ss_cold
     - boost
     - The coarse delay sweep finished codes 0 to 48 within 3 minutes and then held at code 56 for 9 minutes
       with no progress. The run was stopped by hand after 12 minutes and gave no figure. The delay cell's second
       DC solution at −10 °C near codes 48 to 55 is a likely cause, but this run does not show it.
     - Not mended here (delay cell). Listed as open.
   * - ff_hot_low
     - replica
     - The locked two-cell delay is off by −4.37 ps against ±1.3 ps.
     - The row is already open at the locked corners, with the same cause.

4. Runs not made
================

The offset bench ran only at ss_cold and ff_hot_low, the demux bench not at ff_slow_rc (stopped within seconds
of its start), and the replica bench not at ss_fast_rc and ff_slow_rc. These runs take 7, 13 and 22 minutes each
on one thread, and they did not fit the time of this change. The boost run at ss_cold was stopped as described
above. The runs made add up to about 2.6 hours on one thread and the missing ones to about 1.2 hours more, so a
whole ``make corners-crossed`` takes about 2 hours with its two workers. The rerun of section 5 made every run
in 77 minutes with five workers.

5. Rerun on the present cells
=============================

``make corners-crossed`` was run again with five workers at revision 73ca71f, on the bias cell with one footer
gate line, the delay cell on that bias and the CTLE with resistor tails (schematic, 2026-12-20, 21:33 to 22:50
UTC). Every bench ran at every crossing. The table below gives the status and the main figure of each run, with
the row's limit at the locked corners in the second column.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench, figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
   * - ctle, DC gain (dB)
     - −8 to −6
     - −6.911
     - −7.329
     - −7.672
     - −6.445
   * - ctle, peaking at 8 GHz, code 7 (dB)
     - at least 8
     - 10.621
     - 9.242
     - 8.421
     - 12.135
   * - ctle_r5, least V_ds − V_dsat (mV)
     - at least 50
     - 85.0
     - 74.2
     - 98.2
     - 89.6
   * - boost at maximum codes (dB)
     - at least 12
     - no figure, 30-minute allowance
     - 17.553
     - 16.515
     - no figure, 30-minute allowance
   * - bias, settling (ns)
     - at most 1000
     - 106.9
     - 62.8
     - 94.8
     - 74.1
   * - ffe, TIA bandwidth (GHz)
     - at least 10
     - 19.007
     - 25.135
     - 23.245
     - 21.368
   * - ffe, tap INL (LSB)
     - at most 0.5
     - 0.0288
     - 0.0674
     - 0.0438
     - 0.0690
   * - slicer, 5 mV resolve time (ps)
     - at most 40
     - 34.07
     - 22.92
     - 30.34
     - 23.83
   * - slicer, kickback (mV)
     - at most 5
     - 2.775
     - 2.071
     - 1.788
     - 4.751
   * - offset, σ over 100 seeds (mV)
     - at most 6
     - 2.148
     - 2.684
     - 2.310
     - 2.307
   * - clocks, duty error and skew (ps)
     - at most 2.5 and 2
     - failed
     - 0.442, 0.211
     - 0.256, 0.265
     - 0.475, 0.176
   * - demux, sampling window (ps)
     - at least 150
     - failed
     - 496.5
     - 494.6
     - 497.2
   * - replica, vote-change code and lock error (ps a cell)
     - within ±0.5
     - 22, −0.128
     - failed
     - 30, 1.200
     - 17, 2.080

What failed, each listed in signoff/pending:

- clocks and demux at ss_cold: the decks find no operating point (time step too small at node xclk.xclkbuf.p1 of
  the clock buffer), as in the first run.
- boost at ss_cold and at ff_slow_rc: the fine search at the maximum codes ran past the 30-minute allowance that
  the script gives each run. At ss_cold this repeats the first run, and ff_slow_rc is new.
- replica at ff_hot_low: the replica's start transient stops at its first time point (time step too small at
  node xrep.xcell2.t1b, the code decoder of the second replica cell). In the first run, on the earlier cells,
  the replica captured there.

The replica at ss_cold, which had no operating point in the first run, now captures and locks within 0.13 ps a
cell. The lock errors at ss_fast_rc (1.20 ps a cell) and ff_slow_rc (2.08 ps a cell) miss the ±0.5 ps that
replica_lock asks at the locked corners, as the locked corners tt and ff do (signoff/pending, replica_lock).

