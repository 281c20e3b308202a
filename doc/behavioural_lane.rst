================
Behavioural lane
================

1. Design
=========

The behavioural lane is the fast view of the receive slice. It carries a PRBS7 pattern from the bench
transmitter through the host channel, the pads, ``rx_term`` and the CTLE into the five-tap FFE, whose four delay
cells and five taps feed the TIA. Two data slicers and two error slicers sample the TIA output on ``ck0`` and
``ck180``, and two ``demux4`` views bring the bits to 2 GHz. The bits read from the demultiplexer outputs are
aligned with the bits sent and counted. Every figure in this note comes from the behavioural model, not from
transistors.

Each block has one subcircuit in ``spice/behavioural`` with exactly the ports of the architecture's block table.
The views are built from B-sources, ideal resistors and capacitors and XSPICE flip-flops. Each draws its power
budget from ``vdd`` as a constant current, so the lane's energy figure is the sum of the budgets and says nothing
about a circuit. The views are listed below.

.. list-table::
   :header-rows: 1

   * - view
     - model
   * - rx_term
     - the passive termination, coupling and 0.45 V divider of the architecture (τ = 1 µs)
   * - ctle
     - (1 + s/ωz)/(1 + s/4ωz) with fz = 8 GHz/(code + 1), output pole at 14 GHz, DC gain −7 dB, soft limit
       at 0.5 V differential, output common mode 0.45 V
   * - dcell
     - three second-order sections, Q = 0.7, DC gain 0 dB, 4 GHz phase delay from about 47 to 79 ps over
       the 6-bit code, output common mode 0.35 V
   * - tap
     - 50 µS per unit times the signed code, drawn from ``outp`` and pushed into ``outn`` for a positive code
   * - tia
     - 200 Ω to a 0.35 V virtual ground on each input, 2.5 kΩ transimpedance, output pole at 15 GHz
   * - slicer
     - comparator sampled on the rising edge of ``ck`` and held for the cycle, 30 ps clock to output, threshold
       of 1 mV per µA drawn out of ``thp``
   * - edac
     - 0.65 times the reference current per LSB (13 mV at the slicer), drawn out of ``thp``
   * - clkbuf, div
     - CMOS levels from the differential clock, a divide-by-2 chain released from reset on ``ck0``
   * - demux4
     - data and error shifted in on the falling edge of ``ck`` and loaded on the rising edge of ``ck2g``
   * - rep_in, bias
     - the clock at data levels (0.35 V ± 150 mV), the reference current mirrored to each output

The clock is an ideal 8 GHz differential source behind 50 Ω with 15 ps edges (20 % to 80 %). The lane runs twice. The first
run finds the eye at the TIA output and the data level, and the second moves the clock onto the centre of the
eye and sets the error threshold to that level. The lane runs on its own with ``make lane-behavioural`` and
takes about a minute on one core.

2. Channel
==========

The host trace and edge connector are one lossy differential line, built from RLGC per unit length by the
``channel`` package. Each leg is a 50 Ω odd-mode line. The skin term carries its internal inductance, and the
dielectric follows a wideband Debye permittivity so that its loss tangent is flat over the band and the network
stays causal. The length is solved so that SDD21 between 100 Ω ports is 14.0 dB at 8 GHz. The line is given in
the table below.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - R_dc
     - 7.7 Ω/m
   * - R_s
     - 1.2 mΩ/(m·√Hz)
   * - ε_r at 1 GHz, tan δ
     - 4.0, 0.02
   * - length
     - 356 mm
   * - flight time at 8 GHz
     - 2352 ps

The network is a scikit-rf mixed-mode network. The ngspice view is a subcircuit ``channel inp inn outp outn``
written into the run folder by ``channel.write_ladder``. Each leg has 16 lumped sections with six R-L skin
branches in series and six G-C dielectric branches in shunt, followed by an ideal T line (``rel=10``) that
carries the bulk delay of 2254 ps. The branches are fitted to the network's complex S21 with that delay taken
out. The pads are ``pads p n``, 150 fF from each pin to ground, placed at both ends. They are part of the
channel model and do not scale with the corner parameters. The ``channel`` bench of ``signoff/freda.toml``
gave the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - SDD21 loss at 8 GHz, ladder in ngspice
     - 14.00 dB
   * - SDD21 loss at 8 GHz, network
     - 14.00 dB
   * - SDD21 loss at 8 GHz, ladder with both pads
     - 14.20 dB
   * - largest pulse error, ladder against IFFT of the network
     - 0.02 % of the 213 mV peak

The pulse check drives a 62.5 ps pulse of 1 V (20 ps edges) through 50 Ω per leg into 50 Ω per leg and compares
the ngspice transient with the IFFT of the network's SDD21 over 8 ns. The limit is 1 % of the peak. SDD21 of
both views is plotted in ``doc/plots/channel_loss.png`` by ``channel/plot.py``.

3. Bench transmitter
====================

The bench transmitter (``freda/tx.py``) sends PRBS7 (x^7 + x^6 + 1) at 16 Gb/s from a 7-bit seed state.
A post-cursor of −0.103 against a main cursor of 0.897 puts the steady level 2 dB below the transition level.
The source is 1.6 Vppd open circuit at a transition behind 2 × 50 Ω, so 0.8 Vppd into 100 Ω, with linear edges
of 20 ps from 20 % to 80 %. It sits at 0 V differential for 1 ns before the first bit, which keeps the coupling
capacitors balanced from the start. It returns the PWL corners of each leg, the bits sent and the centre time of
each bit at the source. The corners go into a deck inline or as one file per leg, which is played through the
XSPICE ``filesource`` model because the PWL source of ngspice takes no file.

4. Delay cell sections
======================

The delay cell needs complex poles, because real poles lose too much at 8 GHz for the delay it must reach
(design review, fault R4). Two and three second-order sections with Q from 0.6 to 0.9 were compared with
``benches/lane_behavioural.py --study`` at the typical corner, on the behavioural model, with the codes of
section 5. For each candidate the cell's code puts its 4 GHz phase delay on 62.3 ps (code 30). The table below
gives that cell's phase delay at 2, 4 and 8 GHz and its gain at 8 GHz from an ngspice AC run, and the lane's eye
at the slicer input. The opening is the eye height over the mean sample level at the best phase, both in the
same units, so it compares equalisation apart from gain.

.. list-table::
   :header-rows: 1

   * - sections
     - Q
     - delay at 2, 4, 8 GHz (ps)
     - gain at 8 GHz (dB)
     - eye height (mV)
     - eye width (UI)
     - opening
   * - 2
     - 0.6
     - 62.1, 62.3, 59.2
     - −7.74
     - 168
     - 0.873
     - 0.499
   * - 2
     - 0.7
     - 59.5, 62.3, 63.9
     - −6.65
     - 192
     - 0.815
     - 0.530
   * - 2
     - 0.8
     - 56.9, 62.2, 68.8
     - −5.82
     - 205
     - 0.719
     - 0.530
   * - 2
     - 0.9
     - 54.5, 62.2, 73.7
     - −5.29
     - 187
     - 0.574
     - 0.447
   * - 3
     - 0.6
     - 62.1, 62.3, 62.0
     - −4.86
     - 235
     - 0.856
     - 0.641
   * - 3
     - 0.65
     - 61.4, 62.3, 63.9
     - −3.98
     - 262
     - 0.830
     - 0.686
   * - 3
     - 0.7
     - 60.7, 62.3, 66.1
     - −3.08
     - 292
     - 0.789
     - 0.734
   * - 3
     - 0.75
     - 60.0, 62.3, 68.4
     - −2.18
     - 313
     - 0.739
     - 0.754
   * - 3
     - 0.8
     - 59.2, 62.3, 70.9
     - −1.28
     - 317
     - 0.682
     - 0.737
   * - 3
     - 0.9
     - 57.7, 62.2, 76.5
     - 0.44
     - 263
     - 0.548
     - 0.573

Three sections with Q = 0.7 were chosen. Two sections lose 5 to 8 dB at 8 GHz and give a far smaller opening at
every Q. With three sections, Q = 0.7 is the highest Q that keeps the 2 and 8 GHz phase delay within 4 ps of the
4 GHz value (−1.6 and +3.8 ps), and its loss at 8 GHz is 3.08 dB, 0.08 dB beyond the 3 dB target. No candidate
meets both targets at 62.5 ps. The section equations evaluated at Q = 0.71 already put the 8 GHz delay 4.3 ps
off while the loss is still 2.94 dB. Q = 0.75 gives a slightly larger opening but misses the delay target by 2 ps.

Over the code range the chosen cell behaves as below (same run). At the long end neither target holds, and no
candidate of the study holds the loss there (the best, three sections at Q = 0.9, loses 3.4 dB). The transistor
cell should therefore put its locked delay in the middle of its range.

.. list-table::
   :header-rows: 1

   * - code
     - delay at 2, 4, 8 GHz (ps)
     - gain at 8 GHz (dB)
   * - 4
     - 48.5, 49.3, 51.9
     - −1.41
   * - 30
     - 60.7, 62.3, 66.1
     - −3.08
   * - 57
     - 73.5, 76.2, 80.4
     - −5.73

5. Codes and results
====================

The lane first chooses the CTLE code and the FFE taps from the pulse response of the channel and CTLE. Each CTLE
code gets its own tap fit (``freda/fit.py``), which holds the main tap at +15 and fits the pre-cursor and
three post-cursor taps by least squares to null the cursors at −1, +1, +2 and +3 UI, then rounds them to the
signed 4-bit range. The sampling phase is scanned over ±1 UI around the pulse peak in 1 ps steps and the one with
the widest peak-distortion eye after rounding is kept. The code with the largest opening, main cursor less the
sum of the ISI over the main cursor, is used. The run of ``make lane-behavioural`` at the typical corner found
the codes below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - CTLE code
     - 5 (opening 0.883 against 0.846 at code 7)
   * - taps 0 to 4 (pre, main, three post)
     - −1, +15, −1, +2, 0
   * - sampling instant at the CTLE output
     - 5.9 ps before the pulse peak, 2384 ps after the start of the bit at the source
   * - delay code of the behavioural cell
     - 30 (62.3 ps at 4 GHz)
   * - error threshold code
     - 15

The delay code and the threshold code belong to the behavioural views. The transistor lane takes its own delay
code from the replica and its own threshold from the data level. The same run gave the results below, with 220
bits simulated.

.. list-table::
   :header-rows: 1

   * - result
     - value
   * - bit errors
     - 0 of 160 bits compared
   * - eye height at the slicer input, 127 checked bits
     - 292 mV
   * - eye width
     - 0.789 UI
   * - offset at the first checked bit
     - 0.12 mV
   * - energy, sum of the views' budgets
     - 1.10 pJ/bit

These are deterministic figures of a noiseless model over 220 bits and say nothing of a low error rate.
