..
   -------------------------------------------------------------------------
   model.rst : link model, plant and model bench
   -------------------------------------------------------------------------

1. Design
=========

The link model is the NumPy package ``model``. It builds the pulse response of every tap at the slicer input
from small-signal runs of the slice's own schematics at one corner, with the compression of the CTLE and the
delay cells at the data's swing taken from transients of the same schematics, places the taps by the delay
line's code,
and from those pulses gives the deterministic PRBS7 eye, the statistical eye at a bit error rate of 1e-12 and a
word-level plant that the logic bench closes its loops around. Every parameter comes from block runs that the
model bench makes at the same corner. Nothing is carried over from another bench or another corner.

1.1 Pulse responses
-------------------

The bench source is a trapezoidal bit of 0.8 V open circuit behind 2 × 50 Ω with 20 ps edges, so its spectrum is

.. math::

   V_s(f) = 0.8\,\mathrm{V} \cdot T\,\mathrm{sinc}(fT)\,\mathrm{sinc}(f t_r)\,e^{-j\pi fT}, \qquad t_r = 20\,\mathrm{ps}/0.6 .

The channel is the scikit-rf network of the host trace (``channel.rlgc``), taken as its differential two-port
between 100 Ω ports, with the 150 fF pad capacitances of both ends as shunt admittances. With its chain matrix
(A, B, C, D) and the slice's differential input impedance :math:`Z_{rx}` from the chain run, the far pad sees

.. math::

   \frac{V_{pad}}{V_s} = \frac{1}{A + B/Z_{rx} + R_s\,(C + D/Z_{rx})}, \qquad R_s = 100\,\Omega .

The chain run gives, per CTLE code c, the voltage of each line node k (tap k's input, k = 0 to 4) over the pad
voltage, and the transfer G from the main tap's input to the TIA output with the main tap at +15. All taps are
copies of one cell, so tap k at full scale gives

.. math::

   Y_k(f) = V_s \cdot \frac{V_{pad}}{V_s} \cdot \frac{V_{k}}{V_{pad}}\Big|_c \cdot G, \qquad
   p_k(t) = \mathcal{F}^{-1}\{Y_k\} .

A code :math:`n_k` weighs :math:`p_k` by :math:`n_k/15` times the sign scale, the ratio of the measured full-scale
step of tap 2 to the one G predicts, taken separately for each sign. The transmitter's 2 dB de-emphasis adds the
same pulse one UI later with weight −0.113 against 0.887. The AC runs cover 200 MHz to 40 GHz in 200 MHz steps.
Each response is resampled on the IFFT grid (512 UI record, 32 points a UI) with its delay taken out, held at
its first value below 200 MHz and cut above 40 GHz, where the source and the channel have no energy left.

1.2 Compression at the swing
----------------------------

The CTLE and the delay cells compress the data's swing, so the model passes the source's PRBS7 through them in
the time domain. The pattern repeats, so every waveform is periodic over 127 UI and is computed on a grid of 32
points a UI. The line input (line node 0) is the source's symbols, de-emphasis included, through the spectrum of
section 1.1 up to that node, followed by the CTLE's saturation. Each cell k then takes the node before it through
its own small-signal response :math:`V_k/V_{k-1}` from the chain run, followed by its own saturation:

.. math::

   v_0 = L_c \tanh\bigl((h_0 * s)/L_c\bigr), \qquad v_k = L_k \tanh\bigl((h_k * v_{k-1})/L_k\bigr), \quad k = 1 \dots 4 .

The taps and the TIA are linear. The pulse of tap k is the response that gives :math:`v_k` exactly for this
pattern (the spectrum of :math:`v_k` over that of the symbols) times the tap transfer G. It is placed on the
record of section 1.1 over one period, from 16 UI before the main tap's peak. The deterministic eye of PRBS7 is
therefore the eye of the compressed waveform. The statistical eye, the tap fit and the plant take the same pulses
as the slice's response at the swing, so the compression enters the statistical eye through its cursors and
the error-rate estimate assumes that other patterns compress as PRBS7 does.

:math:`L_c` is fitted on a transient of 64 PRBS7 bits from the bench source through the channel into rx_term and
the CTLE at code 7, which drives the front of the FFE as in the lane. The coupling takes its bias from cell 1's
output, cells 1 and 2 run with the decoder at the reference code, taps 0 and 1 at +15 and tap 2 at 0 sum into
the TIA, and cell 3's input transconductors on diode loads follow cell 2. The pad voltage of that run through the chain run's
:math:`V_0/V_{pad}` at code 7 gives the linear line input, which is shifted by the lag of the best
cross-correlation (within ±30 ps) and compared with the line input by least squares over the bits after the
16th. The same fit is made on cells 1 to 3 of the three line data runs (section 1.3), each cell against the
line run's response of that cell at the same code. :math:`L_1` is the median of cell 1's three fits, because its
input carries the source's edges as the CTLE's output does in the FFE, and it fits 6 to 15 % lower than the
cells behind it. :math:`L_2` to :math:`L_4` are the median of the six fits of cells 2 and 3, since the data run
loads cell 4 with a stand-in. A level of 5 V, the top of the search, means no compression. The level fitted at CTLE code 7 is taken for every CTLE code, and the lags are
recorded in the table but not used, because the delay at the swing is placed as section 1.3 describes.

1.3 Delay line and taps
-----------------------

The chain run is made at the reference code, the code whose 4 GHz phase delay is nearest 62.5 ps a cell. The
line run gives the small-signal phase delay per code (mean of cells 1 to 3) at five codes, and the codes between
them are interpolated. A cell is slower at the line's swing than in small signal, so three transients of the
line on PRBS7 at the line's data swing (0.27 Vppd behind the source resistors, as in the delay bench) at codes 0,
32 and 63 give the data's delay a cell (cells 2 to 4, cross-correlation, as the lane's data_delay_ps), and the
excess over the small-signal delay is interpolated between them. The data's delay τ(d) at a code d is the
small-signal delay plus that excess. At another code d the pulse of tap k moves by

.. math::

   \Delta_k = k\,\bigl(\tau(d)\cdot s_{main} - \tau_{ss}(d_{ref})\bigr),

where :math:`\tau_{ss}(d_{ref})` is the small-signal delay that the chain run's responses carry and
:math:`s_{main}` is the plant's main_scale. The gain change of a cell with the code (below 0.01 dB) is
neglected, and its compression at the swing is that of section 1.2. Each tap's pulse-peak time is compared with
that of tap 0 plus k × 62.5 ps, and the worst distance in UI is tap_timing_ui.

1.4 Replica, phase detector and error threshold
------------------------------------------------

The replica run gives the two-cell phase delay at 4 GHz per code (five codes, interpolated), and three replica
transients at codes 0, 32 and 63 with the stimulus at its own swing add the excess at that swing, interpolated
as for the main line. The PD votes "too long" when that delay times replica_scale, plus the PD offset, lies
between 125 and 250 ps. The PD offset is
drawn once per plant from a normal distribution of σ_ps, where

.. math::

   \sigma_{ps} = \frac{\sigma_{mV}}{2\pi f_4\,\hat V_2}, \qquad f_4 = 4\,\mathrm{GHz},

with :math:`\sigma_{mV}` from the fixed-seed PD run and :math:`\hat V_2` the fundamental of the replica output
in a transient at the reference code with the stimulus at its own swing. The error slicer's threshold for a dlev
code is interpolated from the thresholds that a tracker finds at codes 0, 16 and 31 on an error slicer with the
edac.

1.5 Statistical eye
-------------------

At each of 32 phases across the UI the cursors are sampled from 4 UI before to 60 UI after the main cursor. The
inter-symbol interference is the sum of ± each cursor over independent equiprobable symbols, computed exactly on
a 50 µV grid. Noise and baseline wander add as Gaussians, random jitter of 10 mUI rms averages the error rate over
13 sampling instants within ±6σ, and the '1' and '0' levels reached with probability 1e-12 are found by
bisection. PRBS31 is taken as random data for the interference. Its wander through the two AC couplings
(rx_term and the line input, each 500 kΩ on 2 pF, so τ = 1 µs · rscale · cscale) has the rms value

.. math::

   \sigma_w = |H_{DC}|\,\Bigl(\sum_{m\ge 1}\bigl(s(mT) - s((m-1)T)\bigr)^2\Bigr)^{1/2},

where s(t) is the step response of the two couplings in cascade and :math:`H_{DC}` the pulse's area over one UI.
For one coupling this is :math:`|H_{DC}|\sqrt{(1-a)/(1+a)}` with :math:`a = e^{-T/\tau}`, which the unit tests
hold.

The slicer's threshold is placed at +3σ and at −3σ of the offset, where σ combines the data slicer's input offset
and the taps' own offset at the TIA output in quadrature. margin_mv is twice the smaller distance from the
threshold to the 1e-12 levels at the best phase, the worse of the two placements, and margin_ui is the width of
the phases where that distance stays positive. A rate from the model is an estimate that assumes the noise, the
jitter and the offsets the bench prints beside it.

1.6 Deterministic eye
---------------------

The deterministic eye superposes the pulse at the swing for three periods of PRBS7 and measures the last period
with ``freda.measure.eye``, the lane's own definition.

2. Block runs
=============

The model bench runs the blocks below at its corner. The decks include the corner's header and the cells'
netlists that signoff hands the bench, and every delay cell takes its bias from the bias cell through one
function (``model.decks.bias_hookup``). AC and noise decks use the bias cell with its switched capacitor replaced
by 1/(f C) at 2 GHz, whose currents are about 5 % above the switched capacitor's.

The following table lists each run, what the model takes from it and its size.

.. list-table::
   :header-rows: 1

   * - run
     - deck
     - fitted
     - size
   * - line
     - chain AC, codes 0, 16, 32, 48 and 63
     - phase delay per code of the main line, cell gain
     - 5 operating points
   * - chain
     - chain AC at the reference code
     - pad impedance, line nodes per CTLE code, tap transfer, sign scale
     - 10 operating points
   * - replica
     - replica.sp AC, ck4 at mid-supply carrying the stimulus
     - two-cell delay per code
     - 5 operating points
   * - replica transient
     - replica.sp, ck4 from a 50 Ω source, 1 ns, at the reference code and codes 0, 32 and 63
     - delay at the stimulus's swing, PD crossing slope
     - 4 × 1 ns at 2 ps
   * - line data
     - four cells on the switched bias cell, PRBS7 at 0.27 Vppd, codes 0, 32 and 63
     - the data's delay a cell at the line's swing, the cells' saturation level
     - 3 × 5.3 ns at 2 ps
   * - CTLE at the swing
     - bench source, channel, rx_term and CTLE at code 7 on the FFE's front (coupling, cells 1 and 2 at the
       reference code, taps 0 to 2 on the TIA), 64 PRBS7 bits
     - the CTLE's saturation level
     - 1 × 6.6 ns at 2 ps
   * - error threshold
     - error slicer and edac, halving tracker
     - threshold at dlev 0, 16 and 31
     - 3 slicers, 24 cycles at 1 ps
   * - PD offset
     - pd over fixed seeds, ramp up and down at 4 GHz
     - offset and hysteresis
     - 12 seeds, 10.5 ns at 2 ps
   * - slicer offset
     - data slicer over fixed seeds behind its own tap and TIA, tracker at the tap's input at 8 GHz
     - offset at ±3σ in the margin
     - 12 seeds
   * - tap offset
     - five taps on the TIA at the adapted codes, operating point
     - offset at the TIA output
     - 12 seeds
   * - noise
     - chain .noise at the adapted codes, 10 MHz to 40 GHz
     - rms noise at the slicer input
     - 1 operating point

The data slicer is driven as in the lane. Each mismatched copy takes the output of its own TIA, which sums tap 1
at +15 with its code logic held at its static levels and the switches that +15 holds off left out, and a
tracker (first step 8 mV, ratio 0.7, floor 0.1 mV, 14 cycles) drives the tap's input through 500 Ω a side. The copy's offset is the TIA's differential output at the slicer's rising clock edges, averaged
over the last 4 cycles, so the tap and TIA gain does not enter it. The offset bench uses the same deck
(slicer note, section 3).

The replica transients take a 2 ps largest step, where at tt and the reference code the two-cell delay came
within 0.04 ps of a 1 ps run in about 60 % of the CPU. They keep their 0.5 ns of settling, because 0.25 ns
moved that delay by 1.8 ps. The other transients keep their steps, because the logic's codes move with very
small changes of the table. The line data runs keep 2 ps, the CTLE run at the swing 2 ps and the error slicer's
tracker 1 ps. At 4 ps the data's delay rose by 0.04 to 0.06 ps a cell and at tt the logic's taps settled at
(−1, 15, 0, 2, 2) instead of (−2, 15, 0, 0, 1). At 2 ps the thresholds moved by up to 1 mV and the taps settled
at (−2, 15, −1, 2, 1). At 4 ps the CTLE's level rose by 0.11 mV at tt and 0.25 mV at ff, and at ff the taps
settled at (−2, 15, 1, 2, 1) with dlev 9 instead of (−2, 15, −1, 1, 1) with dlev 8. On the tt table the taps
moved when every threshold was shifted by 0.1 mV, but not when the data's delay was shifted by up to 0.03 ps.
The data runs also keep their 80 bits, because the delay depends on the pattern, and leaving out the last 16
bits moved it by 0.9 ps a cell at code 63. These figures are from development runs at tt of the decks on the
cells of the whole run of revision c40905a (schematic), from the model bench at ff (signoff sim, schematic,
revision b78c641) and from bring-ups of the logic on the tables of those runs with single entries replaced.

The PD ramp takes a 2 ps largest step, where 23 of the 24 switching points of the 12 seeds matched a 1 ps
run at tt and one moved by one ramp step of 1.2 mV, which took σ from 1.932 to 1.939 mV and the mean hysteresis
from 6.60 to 6.70 mV (development runs of the decks on the cells of revision a096895, schematic), in about 60 %
of the CPU.

The tap offset decks find their operating point with the line's fast sequence (no direct iteration, gmin
factor 100). At tt and ff every offset came within 0.02 µV of ngspice's own sequence, in about 70 % of the CPU
at tt. The noise deck keeps ngspice's own sequence, because at ff the fast one settled at another operating
point, with 2.976 mV rms of noise where ngspice's own gives 2.925 mV.

The PD's threshold is ramped rather than tracked, because the PD holds its last decision over a band of about
7 mV. The offset is the middle of the two switching points (each bracketed by the first and the last change on
its ramp). The error slicer's thresholds are still tracked with the edac behind 500 Ω a side, because behind a
tap and the TIA the slicer's input reached only 301 mV at tt with 0.45 Vppd at the tap's input, below the
threshold at code 31 (529 mV).

3. Plant for the logic bench
============================

``model.plant.Slice`` transmits its own PRBS7 or PRBS31 through the pulses at the swing (section 1.2) and returns one 32-bit word of data
and error bits and four PD votes per call of ``word``. Data bits are the sign of the sample at the main tap's
pulse peak. The table of each corner is tests/cases/model_{tt,ss,ff}.json, written by the model bench (``make
model-tables``). The lane bench at tt, ss and ff takes its codes from its own committed set,
tests/cases/lane/model_{tt,ss,ff}.json (``make lane-tables``), so the model bench compares its fit with that set
and prints table_changed_entries, which the project row model_table_current holds at 0. The logic bench's set is
older (the logic note, section 6.2, gives its revision), and on the set fitted at this revision its case
dlev_stale settles tap 2 two codes away from the bring-up's (signoff/pending, logic_tables). The keyword arguments of ``from_table`` are listed below.

.. list-table::
   :header-rows: 1

   * - argument
     - default
     - effect
   * - seed
     - 1
     - pattern start and PD offset draw
   * - pattern
     - prbs7
     - prbs7 or prbs31
   * - replica_scale
     - 1.0
     - multiplies the replica's two-cell delay
   * - main_scale
     - 1.0
     - multiplies the main line's cell delay, which places the taps
   * - cursor_scale
     - 1.0
     - multiplies the whole pulse at the slicer input
   * - odd_shift
     - 0
     - odd bits (din[2i+1]) taken this many bits late

4. Figures
==========

The figures below are model figures from the model bench on the schematic at tt, ss and ff, each run alone
with signoff sim on the code of revision 175be70 on the shared machine. The codes are those the logic reached
in its bring-up on the model. The 1e-12 margins are estimates that assume the noise, jitter and offsets listed with them.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - reference code (small signal nearest 62.5 ps)
     - 42
     - 36
     - 47
   * - main line's excess at codes 0, 32, 63 on PRBS7 (ps a cell)
     - 8.0, 6.7, 8.0
     - 3.2, 2.3, 3.2
     - 10.3, 9.1, 9.9
   * - replica's excess at codes 0, 32, 63 at its stimulus (ps a cell)
     - 9.8, 13.0, 15.8
     - 7.2, 9.3, 11.5
     - 12.2, 15.8, 19.9
   * - saturation levels of the CTLE, cell 1 and cells 2 to 4 (mV)
     - 240.5, 165.2, 187.0
     - 232.0, 145.9, 155.7
     - 273.7, 156.0, 183.0
   * - dcode_main, dcode_rep from the logic
     - 20, 21
     - 20, 19
     - 18, 17
   * - main line's data delay at dcode_main (ps a cell)
     - 57.1
     - 54.6
     - 57.5
   * - CTLE code, tap codes 0 to 4, dlev code
     - 5, (−1, 15, 0, 1, 1), 8
     - 5, (−3, 15, −2, 0, 2), 7
     - 5, (−2, 15, 0, 1, 1), 8
   * - PRBS7 eye height (mV) and width (UI), deterministic
     - 247.5, 0.886
     - 137.2, 0.793
     - 295.0, 0.849
   * - noise at the slicer input, 10 MHz to 40 GHz (mV rms)
     - 2.60
     - 2.42
     - 2.95
   * - data slicer offset σ, taps' offset σ, 12 seeds each (mV)
     - 2.34, 4.95
     - 2.16, 4.61
     - 2.29, 7.04
   * - PRBS31 wander (mV rms)
     - 1.40
     - 0.57
     - 1.80
   * - margin_mv, margin_ui at 1e-12, offset at ±3σ
     - 173.8, 0.668
     - 69.4, 0.517
     - 198.4, 0.618
   * - tap_timing_ui (worst tap peak against k × 62.5 ps)
     - 0.374
     - 0.528
     - 0.347
   * - bring-up to READY (µs)
     - 9.60
     - 7.52
     - 7.44
   * - bench run time on the shared machine, wall and CPU (minutes)
     - 10.1, 8.8
     - 9.5, 9.1
     - 9.8, 9.8

The CTLE run at the swing takes 39, 42 and 50 s of CPU at tt, ss and ff, and the data slicer's offsets behind
their taps and TIAs take 117, 119 and 127 s. The same bench at revision ccc4b94, with cell 1's input stage as
the CTLE's only load and the slicers behind 500 Ω, took 11, 9 and 10 s and 31, 35 and 30 s on the same machine.
With the real cells behind it the CTLE's level moved by −0.03, −0.16 and +0.57 mV. At ss and ff the logic kept its codes, but at tt its taps 0, 2 and 4 settled one step off, at (−1,
15, 0, 1, 1) instead of (−2, 15, −1, 1, 0), which moved the tt eye from 264.1 to 247.5 mV and margin_mv from
179.0 to 173.8 mV. On the compressed model the logic settles on CTLE code 5 at every corner (7, 6 and 7 on the
linear model of revision 548a79e).

The replica's excess at its stimulus is about twice the main line's on data, so the loop settles where the
replica's two cells make 125 ps and the data's cells run 4.9 to 7.9 ps short in the model. The lane at the
codes of revision 548a79e measures 58.5 to 60.4 ps a cell on transistors (lane note), because its line runs at
about 0.34 Vppd where the model's line data run takes 0.27 Vppd.

The model bench at tt (signoff sim, schematic) took 919.8 CPU s on the code of revision a096895 and 733.3 s on
that of revision 5deacee, with the replica transients at 1 ps and the PD ramp at 2 ps, the two runs made one
after the other on the shared machine. The replica transients went from 130.7 to 65.1 s and the PD ramp from 78.0 to 38.0 s, and the runs that
did not change took about 10 % less in the second run, as the machine's load fell. Both runs reached the same
codes (5, 21, 20, (−2, 15, 0, 0, 1), 8), the same margins (176.83 mV, 0.614 UI) and the same deterministic eye
(262.35 mV, 0.829 UI). pd_offset_sigma_mv went from 1.932 to 1.939, pd_hysteresis_mv from 6.60 to 6.70 and the
replica's excess delays by 0.002 to 0.004 ps a cell. At ss the same pair of runs took 753.1 and 693.5 CPU s,
the replica transients 85.3 and 49.8 s and the PD ramp 86.8 and 50.1 s, and both reached the codes 5, 20, 19,
(−2, 15, −2, 1, 3), 8, margins of 78.15 mV and 0.521 UI and an eye of 144.08 mV and 0.852 UI, with
pd_offset_sigma_mv going from 2.006 to 2.012. The ff point was not run.

The model bench of revision b78c641, with the replica transients at 2 ps, the tap offsets on the fast operating
point and the CTLE run at the swing at 4 ps, took 644.0 CPU s at tt and 684.6 s at ss (signoff sim, schematic,
each corner alone on the shared machine), where the whole run of revision c40905a took 813.4 and 820.4 s. The
replica transients went from 71.1 to 41.5 s at tt and from 64.0 to 32.7 s at ss, and the tap offsets from 17.2
to 9.3 s and from 24.4 to 8.7 s. The runs that did not change took 16 % and 9 % less than in the whole run, which
shared the machine with the other benches. At both corners the logic reached the whole run's codes, its margins
and eye within 0.02 mV and 0.001 UI, and its noise and offsets, while the replica's excess delays rose by 0.007
to 0.016 ps a cell. At ff the same code moved the logic's codes (section 2), so the CTLE run went back to 2 ps,
which gives the whole run's level again. The bench of revision 2e8cd0b, as it stands, took 705.5 CPU s at ff
against 930.3 s in the whole run, with the replica transients going from 78.8 to 40.2 s, the tap offsets from
90.1 to 18.1 s and the runs that did not change 17 % less. It reached the whole run's codes, margins, eye,
noise and offsets to the last printed digit, and the replica's excess delays rose by up to 0.016 ps a cell. It
was not run at tt and ss, where bring-ups of the logic on the whole run's tables with the replica's entries of
the runs of revision b78c641 gave the whole run's codes.

5. Limitations
==============

The taps and the TIA are linear, the saturations are memoryless, and the CTLE's level is fitted at code 7 only.
The table below compares the model with the lane (schematic) in the CI run of revision 548a79e, at that run's
codes, which the logic found on the linear model. The linear figures are those the run printed. The figures
with compression were computed with the model of revision 62b65bb from the same run's tables and block runs,
with the CTLE's level taken from CTLE runs of section 2 on the same cells at each corner, and were not made by a
lane run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - saturation levels :math:`L_c`, :math:`L_1`, :math:`L_2` to :math:`L_4` (mV)
     - 240.5, 165.3, 186.9
     - 232.2, 145.9, 155.7
     - 273.1, 156.0, 183.0
   * - line input, linear, with compression and lane (mVppd)
     - 468.8, 360.9, 349.5
     - 444.8, 345.1, 340.8
     - 400.9, 341.1, 328.5
   * - cell 1 output, linear, with compression and lane (mVppd)
     - 478.1, 268.7, 282.1
     - 418.6, 236.6, 237.4
     - 409.1, 253.2, 284.4
   * - eye height, linear, with compression and lane (mV)
     - 318.7, 185.3, 155.5
     - 186.4, 105.6, 89.1
     - 371.9, 267.2, 291.1
   * - model_error_pct, linear and with compression
     - 105.0, 19.2
     - 109.3, 18.6
     - 27.8, 8.2

With compression the line input comes within 4 % of the lane's swing and cell 1's output within 5 % at tt and
ss and 11 % at ff, and the TIA output's rms within 2, 5 and 7 % at tt, ss and ff. After alignment the model's
TIA output correlates with the lane's at 0.988, 0.994 and 0.987, which leaves 21, 9 and 29 mV rms of
difference. The eye is set by a few bits just after a transition, which the lane takes about 12 mV nearer the
threshold than the model at tt. Over one PRBS7 period the lane's waveform divided by the symbols has cursors of
about 1 mV rms from 9 to 60 UI at tt and ff, against 0.5 to 0.6 mV in the model, and the deterministic eye adds
all of them. Their cause is not found, and the error at tt (19.2 %) is close to the limit. The codes that the
logic finds on the compressed model differ from those of revision 548a79e (section 4), with CTLE code 5 at every
corner. At those codes the lane's front path alone (its clock-placement deck, run over 179 bits so that the eye
covers a whole PRBS7 period) gave 235.38 mV at tt and 120.63 mV at ss against the model's 239.85 and 127.88 mV,
1.9 and 6.0 % apart, and 312.39 mV over its usual 56 bits at ff against 284.44 mV (development runs on the
schematic with the cells of revision c0fe02c). At the codes of 548a79e the lane's own eye over the same bits had
stayed within 0.5 mV of that deck's.

The line data runs take the delay bench's 0.27 Vppd, while the lane's line input runs at about 0.35 Vppd peak
to peak, so the model's main line is a few ps a cell faster than the lane's data. The PD's hysteresis is printed
and not modelled, and the PD's own noise is not in the votes. The slicer's aperture and its own noise are not
in the statistical eye.

6. Design failures
==================

- Every AC run repeats the operating point with gmin stepping on the delay cells, about 10 s each, and nodesets
  from a first operating point did not shorten it once the code changed. The decks keep few codes (five on the
  line and five on the replica) and interpolate.
- A successive-approximation tracker did not settle on the PD, which holds its decision over about 7 mV. The
  offset runs ramp the input slowly up and down instead.
- The error-threshold tracker integrates its step continuously, which covers 1.44 times its first step, not
  twice, so the first sweep missed code 0 at ss. The first step is now 250 mV from 300 mV.
- The first bench script, benches/model.py, had the package's name and had to put the project root first on
  its path. The lane and model benches are now one script, benches/lane.py.
- A direct convolution of a 381-bit pattern with the 16k-point pulse took two minutes, and an FFT convolution
  takes well under a second.
- The first replica transients started ck4 at a rail, which left the couplings charged by the whole static
  swing, so the replica output at 4 GHz never crossed zero and its fundamental read 32 mV at tt. Both legs of
  ck4 now start at mid-supply, and the fundamental reads 55 mV.
- At ff the line deck reaches no operating point at one of its codes: dynamic and true gmin stepping and source
  stepping fail, and the transient start stops with the time step too small at node xbias.vbf of the bias
  view. Nodesets at mid-supply on the cells' inner nets let the chain deck converge at ff, but only after 9.4
  minutes, and the line deck ran past 11 minutes. No ff table and no ff figures exist, and the cause (the
  bias view's operating point against the cells' at ff) is open.
- The bench takes 10.6 and 11.0 CPU minutes at tt and ss against about 8, most of it in operating points of
  the chain and line decks (about 10 s each) and in the PD ramp of 12 seeds.
- The linear model (pulses from small-signal AC, the delay excess at the swing) gave eyes 1.3 to 2.1 times the
  lane's, model_error_pct 105.0, 109.3 and 27.8 at tt, ss and ff, because the CTLE and the cells compress the
  PRBS7 swing 1.3 to 1.8 times.
- One level for all four cells, the median of the fits of cells 1 to 3 (184.5, 154.4 and 178.6 mV), brought the
  line swings within 5 % of the lane's but left model_error_pct at 30.5, 24.4 and 3.2 % (eyes of 203.0, 110.8
  and 281.9 mV). Cell 1 fits 6 to 15 % lower than the cells behind it, and the eye follows the main tap's input
  closely, so cell 1 now keeps its own level (section 1.2), which gives 19.2, 18.6 and 8.2 %.
- The first equivalent pulses divided by the grid step twice and came out 5e11 times too large, which the eye
  of 1e14 mV showed at once. The unit test of the uncompressed pulses against the small-signal ones holds it.
- Three further structures were tried offline at the codes of revision 548a79e with one level for all cells and
  not kept. An extra pole a
  cell at the swing, fitted with the level on the line data runs (up to 12 ps), lowered the tt eye to 190 mV
  only while its delay also moved the taps, and by 3 % at most once that delay was taken out of the tap
  placement. A saturation at the TIA output lowered the eye by 2 % at a level of 400 mV and by 4 % at 300 mV. A slew limit at the TIA output has nothing to fit, because the lane's TIA output slews faster than the
  model's (14 against 10 mV/ps at most at tt).
- The line and replica decks at ff and −10 °C settled in the cell's second DC solution at code 48 (DC gain
  0.625 dB a cell on the line and 0.453 dB on the replica, against 0.769 dB at the other codes), which put
  65.45 ps a cell into the line's table at code 48 where the working solution gives 62.95 ps, and 134.45 ps
  into the replica's where it gives 125.96 ps (tables of the CI run at 548a79e against development runs of the
  same decks, schematic). The AC decks now start each operating point at gmin stepping in steps of 100 with
  KLU, which found the working solution at every code there, 3 to 10 times sooner; a deck in which one code's
  DC gain stands more than 0.05 dB off the others (or one chain run's line gain off the rest) is run again
  with ngspice's own sequence, and the bench fails if that too shows a step. The tables in tests/cases were
  written before this fix and still hold the code-48 points at ff; the logic's codes at ff (delay codes 17 and
  18) lie below code 48, where the interpolation does not reach that point.
