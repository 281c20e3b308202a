..
   -------------------------------------------------------------------------
   lane.rst : transistor lane bench and slice assembly
   -------------------------------------------------------------------------

1. Lane
=======

The lane bench carries a PRBS7 stream from the bench transmitter through the host channel and pads into the
whole slice on transistors, and compares the bits at the demultiplexer outputs with those sent. The slice is the
SPICE assembly ``rx`` (spice/rx.sp) over the xschem leaf cells. Only the transmitter, the channel and its pads,
the 8 GHz clock source, the 20 µA reference current, the reset and the static code levels are bench sources.
Every block group is fed from the one slice supply through its own 0 V ammeter, so the bench prints the power of
each group beside the energy per bit.

The transmitter sends PRBS7 at 16 Gb/s with a fixed 2 dB de-emphasis, 0.8 Vppd at a transition into 100 Ω behind
2 × 50 Ω and 20 ps edges. It holds 0 V differential for 0.25 ns before the first bit, so both coupling
capacitors start balanced. The divider is held in reset for 0.3 ns and released on ck0, which fixes the bit
order. The transmitter and the 8 GHz clock are ideal voltage sources on ngspice's B source with a pwl(time)
table of the same corners as a PWL or PULSE source. ngspice sets a breakpoint at every corner of a PWL or PULSE
source and restarts its time step there, which cost about twelve time points a UI beyond the 31 that the 2 ps
largest step sets. The table sets none, and at tt the front path's TIA output of a 2.5 ns run moved by 0.37 mV
at most and the ck0 edges by 0.07 ps against the PWL and PULSE sources, with 21 % fewer time points and 28 %
fewer Newton iterations (development runs of the clock-placement deck, schematic). Every transient of the
lane bench takes a 2 ps largest step. A 3 ps step for the whole slice's lane run was tried: at tt, on the same deck, codes and clock, it gave an eye of 256.83 mV
and 0.798 UI against 257.27 mV and 0.797 UI and the same 127 checked bits without error in 22 % less CPU, but at
ff in the whole run of revision 61fe485 it stopped at 0.88 ns with the time step too small at the far pad
(padp), where the 2 ps phase run of the same sources had passed.

The bias loop starts at the voltages that a bias-only run settles to at the same corner. That run starts the
switched-capacitor loop at the operating point of the bias cell's 1/(f C) view, which the model's line runs
also start from, clocks it on ck2g for 100 ns and averages its loop voltages over the last 25 ns. From zero
current the loop settles within 0.03 % of its footer current in about 100 ns after its clock starts, with a time
constant near 10 ns. At tt the 100 ns run from the view came within 2.2 µV of the 500 ns run from zero current
at every loop node and within 0.002 % in footer current, in a quarter of its CPU (development runs of both decks
on the cells of revision a096895, schematic). On that start and the phase run's shorter end the lane at tt gave an eye
of 267.76 mV and 0.815 UI, model_error_pct 2.0, data_delay_ps 59.818 and no error in 127 bits, at the logic's
codes 5, 21, (−2, 15, 0, 0, 1) and 8 (signoff sim of the lane at tt, revision 5deacee, schematic), as the whole
run of revision 0541217 had given 267.8 mV, 2.0, 59.82 and no error at the same delay and tap codes.

2. Codes and sampling phase
===========================

The lane and model benches are one script, benches/lane.py, run as ``lane.py model`` or ``lane.py lane``. The
model bench characterises the blocks at the corner and fits the link model (model note, section 2), and the logic
then brings the model up from reset in cocotb on Icarus (logic note). The codes that the logic holds in READY are
the lane's codes: the CTLE code, the delay code dcode_main, the five tap codes and the error threshold. No code of
the lane comes from a run of its own.

At tt, ss and ff the lane bench brings the logic up on the committed table of its corner (tests/cases/lane,
written by ``make lane-tables``) rather than repeating the model bench's block runs, about 600 CPU s a corner. The model bench
compares the table that it fits with the committed one, entry by entry within 1e-4, and prints the number of
entries that differ as table_changed_entries, which the project row model_table_current holds at 0. A run of the
whole sign-off therefore judges the lane on a table that equals the one fitted to the schematic in the same run.
With doubled wire loads (section 4) the model bench has no point, so the lane fits its own table there.

The delay code is the one that the logic's delay-lock loop settles to on the model's replica. The model takes the
replica's two-cell delay at the swing of its own stimulus and the main line's delay on PRBS7 data at the line's
data swing, each as the small-signal delay plus the excess measured in transients at codes 0, 32 and 63. The lane
therefore runs where the replica locks, and data_delay_ps shows how far the data's delay lies from 62.5 ps there.

The slice has no clock recovery, so the bench places its clock as one would. A PRBS run of 72 bits of the data path
(``rx_front``: rx_term to the slicers, with clock buffer, divider and bias) at the logic's codes gives the eye at
the TIA output over 40 bits after 24 of fill (the runs before revision e0c4962 took 56 after 48). Its bits are
aligned within two UI of the model's eye centre, the alignment with the highest eye is kept, and the clock source is delayed so that a ck0 or ck180 edge falls on that eye's centre. The distance of this
centre from the model's is printed as eye_centre_distance_ps. The run stops 68 UI after the model's eye centre,
one UI after the last phase that the eye width of the latest alignment reads, because the sources and the clock
up to that time are those of a longer run and nothing after it is read.

As the model bench the script stops after the model's margins and never runs a transient of the slice, so a fault
on a model row reruns only the block runs, the model and the logic.

3. Figures
==========

The bench prints the figures below beside the model bench's figures of its characterisation.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Figure
     - Meaning
   * - errors, bits
     - bit errors over the 127 checked bits after 40 bits of fill and word alignment (64 in the runs made
       before 2026-12-21), and the count compared
   * - eye_height_mv, eye_width_ui
     - deterministic differential eye at the slicer input over the checked bits, at its best phase, zero
       threshold
   * - energy_pj_bit
     - mean slice supply current over the checked bits times vdd, over 16 Gb/s
   * - power_NAME_mw
     - power of each block group over the same bits
   * - offset_first_bit_mv
     - differential offset at the first checked bit, which shows baseline settling
   * - data_delay_ps
     - delay a cell of the data on the line: the lag of the peak of the cross-correlation of the cell 1 and
       cell 4 outputs over the checked bits, divided by three (cells 2 to 4)
   * - line_input_mvppd, line_swing_mvppd
     - peak-to-peak differential swing over the checked bits at the line input and at the cell 1 output
   * - model_error_pct
     - the model's PRBS7 eye height at the same codes against the transistor eye height, in percent of the
       transistor eye
   * - eye_centre_distance_ps
     - centre of the transistor eye of the clock-placement run less the model's eye centre
   * - ctle_code, dcode_main, dcode_rep, tapN_code, dlev_code
     - the logic's codes after its bring-up on the model
   * - bits_simulated, run_minutes
     - bits sent in the lane run and the bench's own run time
   * - lane_op_cpu_s, lane_cpu_s_per_ui
     - CPU seconds of the lane transient's operating point and set-up, and of its time steps a simulated UI,
       the run's CPU shared out as ngspice's own analysis times are
   * - front_op_cpu_s, front_cpu_s_per_ui
     - the same for the clock-placement run of the front path
   * - cpu_s, ngspice_cpu_s, ngspice_runs
     - CPU seconds of the whole bench and of its ngspice runs, and the count of those runs, printed by every
       bench under signoff
   * - kickback_mv
     - largest departure of the TIA output from the twin run without clocks at the sampling instants, with a
       steady '1' at the pads (section 3.1)
   * - kickback_peak_mv
     - largest departure of the same from the bench clock's first edge on
   * - kickback_cycles
     - sampling instants counted in kickback_mv

The eye plots doc/plots/eye_tt.png and eye_ss.png are drawn by benches/plot_lane_eye.py from the lane waveforms
of the CI run of revision 548a79e (schematic, logic's codes). The step in the traces about 0.3 UI after the
sampling instant is most likely the kickback of the slicers that fire there, which section 3.1 measures.

3.1 Slicer kickback
-------------------

Two short runs of the front path (``rx_front``) at the lane's codes, bias start and clock placement run beside the
lane transient, one after the other. The data are held so that every slicer keeps its decision. The front path is
AC coupled, so the transmitter steps from 0 V to its steady '1' (0.635 V differential, open circuit) 0.1 ns into
the run. The bench clock is held until 0.6 ns after the step has crossed the channel, rounded up to whole clock
periods so that the placed phase is kept, and then runs for 18 UI. The twin run is the same deck with the clock
held throughout, and its TIA output is the reference.

A level taken before the first edge is not used as the reference, because the held '1' at the TIA output still
moves behind the channel's tail. At tt it averages 128.67 mV over the 100 ps before the clock starts and lies at
129.08 to 129.23 mV at the counted instants, so that level would add up to 0.56 mV, as much as the disturbance
that the other phase samples. A mean taken while the slicers run is not used either, because it holds the area of
the glitches. The two runs agree within 0.02 µV until the clock starts, and the bench fails when they differ there
by more than 10 µV.

The sampling instants are the rising crossings of vdd/2 by ck0 and ck180 at the slicers. The first four are left
out, and kickback_mv is the largest departure at the next twelve. The table below gives the figures of the
kickback runs of benches/lane.py at revision 4da716b on the cells, codes, bias start and clock placement of the
CI lane run of revision 548a79e (schematic, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Figure
     - tt
     - ss
     - Budget
   * - steady '1' at the TIA output, twin run (mV)
     - 129.1 to 129.2
     - 72.4 to 72.6
     -
   * - kickback_mv
     - 0.584
     - 0.143
     - below 5
   * - kickback_peak_mv
     - 14.446
     - 8.537
     -
   * - time of the steady peak after the sampling edge (ps)
     - 6.9
     - 24.0
     -
   * - kickback_cycles
     - 12
     - 12
     -

At tt each edge pulls the TIA output down by 14 mV some 7 ps after the crossing, swings it up by 11 mV, and leaves
less than 0.5 mV from 45 ps on. At ss the disturbance is slower and its largest part is the upswing, 8.0 mV at
24 ps in the steady cycles and 8.5 mV in the first one. Note that each sampling instant coincides with the reset of
the other phase's slicers, so the other phase samples on the leading edge of the next disturbance. At tt the
departure is +0.24 mV 5 ps before the crossing and −0.57 mV at it. kickback_mv is well inside the architecture's
5 mV budget at both corners. The peak is above it. With the held '1' the peak at ss is a third of the 25 mV seen
in the ss eye, most likely because there the decisions change with the data.

The bias loop's switched capacitor is idle while ck2g is held, so vfoot sinks by 7.5 mV over the hold at tt, and
the two runs part by up to 0.45 mV of vfoot while the clock runs. In development runs of the same decks with vfoot
probed, the departure at the sampling instants held within 0.02 mV while the runs parted (tt, schematic).

4. Doubled wire loads
=====================

``make lane-dlwire2`` runs the lane at ss with every wire load of the delay line and its replica doubled
(dlwire = 2). The model is then fitted from block runs with the same loads, and the logic's codes come from that
model. The specification's reported rows for the eye at that point (eye_height_2x and eye_width_2x) make every
CI run hold it as well; ``make lane-dlwire2`` runs it alone. Its figures below come from the CI run of revision
8fe43b2 (schematic, codes from the model).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, dlwire 1
     - ss, dlwire 2
   * - errors over 127 checked bits
     - 0
     - 0
   * - eye height (mV) and width (UI)
     - 131.51, 0.809
     - 153.72, 0.825
   * - data_delay_ps
     - 58.45
     - 58.51
   * - delay code and tap codes
     - 20, (−3, 15, −2, 0, 2)
     - 17, (−2, 15, −2, 0, 1)
   * - model eye (mV) and model_error_pct
     - 137.20, 4.3
     - 158.68, 3.2

The heavier loads move the delay loop three codes down and leave the data's delay within 0.06 ps a cell.

5. Design failures
==================

The first kickback run held the pads at the steady '1' from the start. The 2 pF series coupling of rx_term
blocks that level at the operating point, so the TIA output sat at 0.6 µV and the slicers decided on a zero input
(development run at tt, schematic, 0.21 mV at the instants and 8.9 mV peak). The fix is the step from 0 V with
the clock held until it has settled, and the twin run as reference, because a level taken before the clock then
reads the channel's tail as kickback.

The first lane run at tt placed the clock at the cursor predicted by the pulse responses and used the
zero-forcing codes (−2, +15, −10, +8, −4). It gave 9 errors in 126 bits and an eye of 54 mV and 0.17 UI
(development run of this bench at tt on the schematic, before steps 4 and 5 existed). The best phase of the
data eye sat 0.16 UI (10 ps) away from the isolated-pulse cursor, and the transistor waveform lagged the
superposition of the measured pulse responses by 10 to 20 ps, so the slice does not respond to continuous data
as the sum of its isolated pulses. The zero-forcing codes also nulled the cursors at the cost of eye width. The
fix is the eye-area code search and the short PRBS run that places the clock on the measured eye.

The first whole CI run with the lane at every corner (revision d26653b) ended with the lane past its 60-minute
allowance at tt, ff and ss with doubled wire loads. The next (revision dc37c56, allowance 90 minutes) ended in
SIGNOFF FAIL on the specification after 79 minutes; the part of its log that was kept does not say which row
failed. A run of the bench at tt, beside one other lane run on eight cores, then ran past 90 minutes in its lane
transient: the bias run took 3 minutes, the delay-code run 6, the pulse run (then one transient of five pulses in
a row, 14 ns) 25, the eye-phase run 20 and the lane transient over 35 (signoff sim of the lane at tt, schematic).
The largest time step was 1 ps, and each transient also spends the 2.35 ns flight of the channel's ideal line
idle. The bench also had its own time-out of 60 minutes on each ngspice run, which a loaded machine can reach in
the lane transient. The fix: the largest time step is 2 ps, which a 4 ns stretch of the eye-phase deck at tt
shows within 3.0 mV (0.68 mV rms) of the 1 ps run over a 387 mV swing, 1.6 times faster, while 3 ps is 5.5 mV
off and 5 ps loses the waveform (263 mV off); the pulse responses come from five short runs side by side; and
the bench has no time-out of its own, only the allowance that the sign-off configuration gives it.

The CI run of revision f521a13 ended with 2 bit errors at ff, where the bench's own code search had chosen the taps
−2, +15, −9, +11, −6 at delay code 47 and its clock-placement run gave an eye of 80.9 mV and 0.254 UI. The search
took the slice as linear in the tap codes and superposed isolated pulses, which the first design failure above
already showed the slice not to be, and at the line's swing the data saw 73.8 ps a cell at a code chosen for
62.5 ps in small signal. The same clock-placement deck at the codes that the logic found on the model gave
163.8 mV and 0.643 UI at tt (codes 6, 42, −3, +15, −1, +3, +1) against 88.6 mV and 0.403 UI on the search's
codes, and 236.5 mV and 0.704 UI at ff (codes 7, 42, −2, +15, −1, +2, +1), in development runs of the data path
on the cells of revision 5746628 (schematic). Moving only the CTLE to code 4 (94.8 mV, 0.483 UI at tt) or only
the delay code to 25, where the data saw 63.3 ps a cell (83.2 mV, 0.327 UI at tt), did not help on the search's
taps. The fix is the joined bench of section 2: the lane runs on the logic's codes and keeps no search of its own.

The CI run of revision 1d8b7ee took 119.2 minutes, one minute short of the 120 at which a landing is refused,
where a whole run of revision c0fe02c on this machine had taken 93.7. A whole run's time follows its CPU time over
the eight cores, and the four lane runs hold about two fifths of it; the lane at ss with doubled wire loads also
starts only once the eighteen delay points that the locked rows list before it have all started. The fix takes CPU time out and keeps the
figures. The line's transients (the delay bench's sine runs, the line data runs of the model and of this bench,
the replica's swing runs) and the demultiplexer's latch trees run at a 2 ps largest step, the line sweep runs only
the codes that its checks refuse again, the devices that carry no data are cut (3,464 devices in the lane deck
against 3,833), and the project's own rows start their longest benches first. The whole run of revision 8fe43b2
on a clean clone with an empty HOME took 78.9 minutes and ended in SIGNOFF OPEN; the lane at ss with doubled wire
loads started 25.3 minutes in and finished last among the lanes, 51.6 minutes later.
