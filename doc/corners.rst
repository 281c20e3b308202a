..
   -------------------------------------------------------------------------
   corners.rst : block benches at crossed corners
   -------------------------------------------------------------------------

1. Crossed corners
==================

The locked corners move process, supply, temperature and passives together, so each one pairs slow transistors
with slow passives and a low supply with heat. Four crossed corners separate them. The benches that once
failed at a crossing run at all four in CI, in a configuration of their own (section 2). Every block's shortest
bench is run at each of them outside CI by ``make corners-crossed`` (section 4).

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

The lane is run at none of them. The delay cell is judged there only through the boost bench's delay search and
the replica, because the delay bench has no short variant.

2. Crossed configuration
========================

signoff/crossed.toml is a sign-off configuration of kind models with the four crossings as its corners. It holds
the benches that failed at a crossing, each with rows named crossed_* that hold at all four, and ``make test``
runs it after signoff/freda.toml (``make crossed`` runs it alone). The benches are the project's own, in the form
that the locked corners run, except the replica, which runs only its power-up and first clocked operating point
(``benches/replica.py --start``), and the clocks bench, which prints no power there and ends after 16 clock
cycles (``benches/clocks.py --timing``).

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Bench
     - Rows
     - Case it keeps
   * - clocks
     - crossed_clkbuf_duty, crossed_clkbuf_skew
     - clock buffers and divider at ss_cold, where the deck found no operating point from full supply
   * - demux
     - crossed_demux_window, crossed_demux_order_reset, crossed_demux_order_states
     - the demultiplexers at ss_cold, as for clocks
   * - boost
     - crossed_boost
     - the boost search at the maximum codes, which stalled at ss_cold and ff_slow_rc
   * - replica_start
     - crossed_replica_started, crossed_replica_start_agreement
     - the replica's start at ff_hot_low, which stopped at its first time point

The figures below come from the schematic, run by ``signoff sim signoff/crossed.toml`` one bench and one corner
at a time (clocks and demux at 0ab9ed3, boost at e1d7b10, replica_start at 693058e). The CPU column gives the
range over the four crossings.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 11 8

   * - Figure
     - Row
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - clock duty error
     - at most 2.5
     - 1.175
     - 1.104
     - 1.336
     - 0.962
     - ps
   * - clock phase skew
     - at most 2
     - 0.242
     - 0.227
     - 0.284
     - 0.192
     - ps
   * - demux valid window
     - at least 150
     - 495.0
     - 496.3
     - 494.5
     - 497.0
     - ps
   * - demux bit order after reset, from every state
     - at least 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     -
   * - CTLE and FFE boost at 8 GHz, maximum codes
     - at least 12
     - 17.168
     - 17.503
     - 16.391
     - 18.918
     - dB
   * - replica started
     - at least 1
     - 1
     - 1
     - 1
     - 1
     -
   * - first clocked operating point against the powered-up state
     - at most 1
     - 1.1e-4
     - 1.4e-6
     - 4.9e-7
     - 7.9e-7
     - mV

The runs took 158 to 173 CPU s for clocks, 242 to 332 s for demux, 36 to 59 s for boost and 84 to 88 s for
replica_start at each crossing.

The benches were shortened later, and only ss_cold (and ff_slow_rc for replica_start) was run again, before and
after each change on the same machine (signoff sim, schematic). The table below gives the figures that moved
and the CPU of each bench.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Figure at ss_cold
     - before
     - after
     - revisions
   * - clock duty error, skew (ps)
     - 1.175, 0.242
     - 1.172, 0.240
     - a096895, 3e28af7
   * - clocks CPU (s)
     - 205.5
     - 128.0
     - a096895, 3e28af7
   * - first clocked operating point against the powered-up state (mV)
     - 1.1e-4
     - 0.040
     - a096895, 5ba61da
   * - replica_start CPU (s)
     - 141.8
     - 78.0
     - a096895, 5ba61da
   * - demux word offsets of the four runs (bits)
     - 20, 22, 24, 26
     - 12, 14, 16, 18
     - a096895, caeb62b
   * - demux CPU (s)
     - 318.4
     - 256.8
     - a096895, caeb62b

The demux window (495.0 ps) and its setup and hold did not move.
At ff_slow_rc the start with the 1 ms power-up gave a difference of 2.2e-6 mV in 58.4 CPU s (signoff sim,
revision 5ba61da). The boost bench was not changed.

3. Failures at the crossings
============================

Each failure met at a crossing is listed below with its cause, shown by a run, and its fix.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40 32

   * - Crossing
     - Bench
     - Cause
     - Fix
   * - ss_cold
     - ctle_r5
     - With a plain divider (0.53 vdd) for the input common mode, the resistor-tail CTLE compressed by 1 dB at
       0.637 Vppd, because the pair's V_GS rises at cold and the divider does not follow it.
     - The divider's lower leg in rx_term is a replica of one input device over 100 times the tail resistor.
   * - ss_fast_rc
     - ctle
     - A 600-fin pair with a 140 fF unit gave 7.60 dB of peaking, because slow transistors give the least
       g_m R_T and fast passives raise the zero.
     - An 800-fin pair, larger switches and a 160 fF unit, kept as two rows at ss with rscale 0.85 and cscale
       0.90 on the short AC bench.
   * - ss_cold
     - clocks, demux
     - The solver, not the circuit. A power-up transient from 0 V with no .nodeset or .ic runs through, the buffer
       toggles from the first edge and the divider counts. The buffer, the divider and one demultiplexer each
       reach an operating point alone, and the whole deck reaches one with gmin 1e-10 S and more iterations.
       Newton's start at full supply fails, and xclk.xclkbuf.p1 is only the first node of the failed list.
     - Both benches start from a supply ramp at every corner, with the clock held until the supply is up, and
       the demux bench meets the four divider states by releasing rstb on four successive ck0 edges. No
       schematic changed.
   * - ss_cold
     - boost
     - On the delay cell of 73ca71f the operating point of code 48 failed in every stepping (singular at
       ibias_ctle and nfoot0), and ngspice's transient operating point then ran on with no end. The present cells
       do not stall there (17.468 dB at code 39 on the old search).
     - The bench bisects the delay code in at most eight runs, each without ngspice's transient fallback, and
       fails plainly where codes 0 and 63 do not bracket 62.5 ps or a run has no operating point.
   * - ff_hot_low
     - replica
     - The solver. On the cells of 73ca71f, dynamic gmin stepping settled on a false point (a line node at
       −3.5e23 V), and the transient stopped at its first point. Source stepping and ``noopiter`` find the right
       point, each cell alone finds it, and a power-up from 0 V settles to it.
     - The bench powers the replica up from 0 V (every supply, reference and code line ramped over 1 µs, the
       clock held for 1 ms) and fails unless its first clocked operating point lies within 1 mV of the powered-up
       state.

4. Block sweep outside CI
=========================

``make corners-crossed`` (benches/corners_crossed.py) runs the ctle, ctle_r5, boost, bias, ffe, slicer, offset,
clocks, demux and replica benches at the four crossings. The script writes the corner header with the kit's model
file of the process, concatenates each bench's leaf netlists as signoff does, and runs the bench's own command
with the SIGNOFF variables set. It judges nothing, and records each figure with the bench's exit status and run
time in build/corners/results.csv. The
last whole sweep ran at revision 73ca71f (schematic, 2026-12-20), before the changes of section 3 and before the
benches took their real neighbours (slicer cells on the TIA and on the clocks, tap cells on the line). Its
figures are given below. Section 2 gives the present figures of the benches that failed.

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
     - no figure, stalled
     - 17.553
     - 16.515
     - no figure, stalled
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
     - failed to start
     - 30, 1.200
     - 17, 2.080

The replica's lock errors at ss_fast_rc (1.20 ps a cell) and ff_slow_rc (2.08 ps a cell) miss the ±0.5 ps that
replica_lock asks at the locked corners, as tt and ff do. On the present cells the replica at ff_hot_low captures
at code 26 with a lock error of 2.31 ps a cell (benches/corners_crossed.py at ccc4b94). Both are listed under
replica_lock in signoff/pending.
