..
   -------------------------------------------------------------------------
   design_review.rst : design review findings and their tests
   -------------------------------------------------------------------------

1. Design review
================

The architecture was reviewed twice before any circuit was built. The first review (*FREDA design review of the
architecture*, findings R1 to R10) looked for faults in ordinary operation, at the limits and mode changes, and in
the budgets. The second review added four cases in bring-up, background adaptation, the delay budget and the bias
start-up (C1 to C4). Every finding was worked by reading and arithmetic, and each one carries a failing case. No
requirement was eased to clear a finding.

A finding is closed when its test exists and passes at every corner it names. The status column says whether the
test is in the tree or still planned, and which part of the design it comes with.

1.1 Findings of the first review
--------------------------------

The first review found the ten faults below. Each fix is already part of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - R1
     - An 8 GHz replica stimulus sampled on ck0 only captures 31 to 94 ps a cell, so at ss a start from mid-scale
       locks at 720° (250 ps) and at ff a start from code 0 can stick.
     - Blocks prbs_errors at ss and ff, and drift_delay.
     - Replica driven by ck4 and sampled on its own edges (captures 0 to 250 ps). Acquisition starts at code 0 and
       steps up until the votes change sign. dll_fail is raised at code 63 without lock.
     - Logic cases on the model with the ss (dlwire 1 and 2) and ff delay tables, started from codes 0, 32 and 63,
       and an unreachable replica that must raise dll_fail.
     - Built for dlwire 1. The logic bench starts the DLL from codes 0, 32 and 63 on the model's ss and ff
       tables and runs an unreachable replica into dll_fail. There is no dlwire 2 table yet.
   * - R2
     - The ss to ff delay ratio of one code is 1.9 to 2.2, so 63 steps of at most 1.5 ps can't span 50 to 75 ps at
       every corner.
     - Blocks delay_step or delay_high, with their doubled-load rows.
     - Delay line and replica biased by a constant-gm loop with a switched-capacitor resistor on ck2g (ratio below
       1.3). Upper code bits thermometer-coded (largest step at most 1.15 times the mean).
     - dcell runs at codes 0, 32 and 63 at ss 110 °C dlwire 2 and ff −10 °C dlwire 1, printing the ratio and the
       step ratio. The delay bench at all 18 points.
     - Built. The dcell_r2 and delay benches run in CI on the schematic. The delay benches bias the cells from an
       ideal constant-gm stand-in, which is not yet the bias cell.
   * - R3
     - The locked-delay terms add to 3.3 ps, and dither, register rounding, PD offset and rep_in skew take the
       worst case to 4 to 7 ps against 3 ps.
     - Blocks drift_delay.
     - Linear budget of 2.25 ps. Filtered main code, step near 62.5 ps of at most 0.8 ps, PD offset about 2 mV σ
       on a path matched to rep_in, supply sensitivity at most 0.15 ps per 1 %.
     - Model drift runs at every corner with supply steps both ways, PD offset at ±3σ, fitted rep_in delay and
       2 ps of skew. A model unit test with a synthetic 1.5 ps step table.
     - Planned, with the model's drift runs.
   * - R4
     - Real-pole cells lose 12 dB at 180° in four poles, and a peaked cell locked at 8 GHz puts the post-cursor
       taps 0.4 to 0.8 UI off their cursors.
     - Blocks delay_low at ss, or the eye and boost rows.
     - Two or three complex-pole sections (Q 0.6 to 0.9). Tap delay is the phase delay at 4 GHz, with 2 and 8 GHz
       within 4 ps of it. The model reports pulse-peak times within 0.15 UI of k × 62.5 ps.
     - dcell AC at ss 110 °C and ff −10 °C, dlwire 1 and 2, at the 50, 62.5 and 75 ps codes. The model's tap
       timing figure. The phase-delay measurement is unit-tested now.
     - Built for the cell (dcell_r4 bench in CI). The tap timing figure comes with the model.
   * - R5
     - With 0.45 V in and 0.35 V out the CTLE has 0.275 V of drain headroom where 0.28 to 0.38 V is needed, and
       0.6 Vppd reaches a delay line that is linear to 0.3 Vppd.
     - Takes eye margin and exposes model_agreement at ss.
     - CTLE output common mode about 0.45 V with DC gain −7 ± 1 dB. Line AC-coupled (τ ≥ 1 µs) and self-biased at
       its trip point. The high-pass is in the model.
     - CTLE bench at ss 110 °C and tt through rx_term with a 0.65 Vppd 250 MHz square, loaded by cell 1 and tap 0,
       printing the 1 dB compression point and the least V_ds − V_dsat.
     - Built (ctle_r5 bench in CI). Compression and headroom are met at every corner, with the CTLE loaded by
       the line coupling, delay cell 1, tap 0 and the TIA.
   * - R6
     - At ff −10 °C the main cursor exceeds the error DAC range, dlev rails at code 31 and every sign-sign sum is
       zero, so the taps random-walk. A threshold searched once goes stale by 3 LSB.
     - Bring-up fails at ff, which blocks prbs_errors there.
     - edac full scale at least 1.3 times the largest cursor with its current tracking the slicer bias. dlev
       adapted in the background. lms_fail when dlev rails for a window.
     - Logic cases with dlev 3 LSB stale (taps converge) and a cursor above full scale (flag raised). Model bench
       at ff printing cursor, dlev code and DAC full scale.
     - Built. Both cases are in the logic bench, and the model bench prints cursor, dlev code and full scale.
   * - R7
     - Two free-running dividers leave the odd ck2g 62.5 + 125·k ps after the even one, and only k = 0 gives the
       planned bit order.
     - Blocks the PRBS rows on the lane and bring-up in three of four power-ups.
     - One divider chain on ck0, released from reset on ck0, for both demultiplexers and the logic. .ic on its
       nodes in the lane deck. ALIGN checks the bit order by PRBS lock.
     - Two-demux bench from each of the four divider states printing bit order and valid window. A logic case
       with the odd stream shifted by two bits.
     - Built (demux bench and the logic bench's shifted odd stream, which ends in align_fail).
   * - R8
     - A source that starts on a data level charges the couplings to about ±0.3 V, and with τ = 100 ns the lane
       needs 3,000 to 8,500 bits to settle below 30 or 3 mV.
     - Blocks every lane row on run time.
     - Source starts at 0 V differential. τ raised to 1 µs (500 kΩ). Wander enters the model's PRBS31 eye. The lane
       bench allows 90 minutes.
     - The lane bench prints the offset at the first checked bit (below 3 mV), the bits simulated and its run
       time. A model test of PRBS31 wander against its closed form. The offset measurement is unit-tested now.
     - Built (lane bench in CI, model unit test of PRBS31 wander against its closed form).
   * - R9
     - At the 60 mV, 0.35 UI floor a 3σ slicer offset of 18 mV closes the eye at 1e-12 (BER about 1e-9).
     - The stretch margin rows fail.
     - The model counts the data slicer offset at ±3σ in margin_mv and margin_ui. Design target at ss of 90 mV
       and 0.40 UI.
     - Model margin with thresholds at ±3σ. Lane eye at ss printed beside the target.
     - Built (model bench margins with the slicer offset at ±3σ, lane eye at ss).
   * - R10
     - Replica, dummy taps and PD need about 3.75 mW against 3.0 mW budgeted, leaving 1.6 mW of reserve.
     - Puts the energy row at risk.
     - 1.5 mW moved from the clock buffers (about 0.5 mW of switching) to the replica (4.0 mW). Reserve stays 12 %.
       Dummy taps load without bias where that matches their input capacitance.
     - Lane energy at tt with the current of each block printed. The energy measurement is unit-tested now.
     - Built (lane bench in CI prints the power of each block group).

1.2 Cases of the second review
------------------------------

The second review found the four cases below. Their fixes are to be carried into the logic, the replica and the
bias as those blocks are built.

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - C1
     - ALIGN waits for PRBS lock before the delay and taps are trained and has no time-out. At code 0 the main tap
       is up to 12.5 ps early, the untrained eye may not lock, and the slice stays in ALIGN with no flag raised.
     - Bring-up can hang silently, which blocks the PRBS rows and bringup.
     - States in the order DLL_LOCK, ADAPT, ALIGN, CHECK, READY, with time-outs and flags on ALIGN and CHECK.
     - A logic case with the main and replica cells both too slow, which must end in a flag.
     - Built (logic bench case cells_too_slow, which ends in dll_fail and never reaches READY).
   * - C2
     - Background sign-sign LMS steps binary tap codes during traffic, and a 7 to 8 step with skewed bits
       passes through 0 or 15 units for a moment (70 to 80 mV at ss), enough to flip a bit.
     - Bit errors in READY at every tap update across a binary carry.
     - Registered thermometer lines to the 15 tap units, so that one unit switches per step.
     - A transistor transient that steps a tap from 7 to 8 during data and counts errors.
     - Open. The logic drives thermometer lines, but the tap still switches binary groups (pending list).
   * - C3
     - Random mismatch between the replica and the main line is in neither the 3 ps budget nor a bench. Between
       the mean of four main cells and two replica cells it is about 0.5 ps σ, 1.5 ps at 3σ, and the sum becomes
       3.25 ps.
     - Blocks drift_delay.
     - Fixed-seed mismatch runs of main line against replica at each corner, with the 3σ figure injected into
       delay_error_ps. Cells and mirrors sized to hold 3 ps.
     - Mismatch bench of main line and replica at each corner, and the model drift runs with its 3σ term.
     - Planned, with the replica and the model.
   * - C4
     - The switched-capacitor constant-gm bias has no DC operating point with a static clock and needs about
       125 ns (2,000 bits) to settle from zero current. AC and noise decks see an unbiased line, and a lane run
       starts unsettled.
     - AC, noise and lane figures are taken off a wrong bias point.
     - A start-up circuit. Lane runs start from the settled bias voltages. AC and noise decks use the equivalent
       resistor 1/(fC).
     - A bias-only transient from zero current at each corner, printing the settling time.
     - Built. The bias cell has a start-up circuit, the bias bench starts it from zero current with the clock held
       for 50 ns at every corner, lane runs start from the settled voltages, and AC decks can use the 1/(fC) view.

1.3 Findings of the review of the first lane
--------------------------------------------

The first transistor lane and its revision were reviewed by reading its netlists, benches, notes and plots and by
a profile of its transient at tt (*FREDA design review of the architecture*, review of the first lane, L1 to L16).
The table below lists each finding with its test and the state of that test.

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - L1
     - The delay rows judge the line on an ideal bias stand-in (34.3 µA at ss, 110 °C) while the bias cell gives
       22.45 µA there, and code 0 with doubled wire loads sits 0.06 ps inside 50 ps.
     - The delay rows do not judge the slice's own circuit.
     - The bias loop's gm device is a replica of the cell's starved inverter pair at the cell's current density.
       No delay bench biases a cell from an ideal current.
     - Delay bench fed from the bias cell at all 18 points, its 1/(fC) view checked against a transient at three
       codes.
     - Built. The delay, dcell_r2, dcell_r4 and boost benches take the bias cell's 1/(fC) view, checked against
       the switched cell in transient at codes 0, 32 and 63.
   * - L2
     - A cell's delay grows with its swing (47.9 ps at 40 mVppd, 60.0 ps at 300 mVppd at tt, code 12), so data
       and replica see 8 to 12 ps a cell more than the AC rows.
     - drift_delay, delay_low at ss on real data, model_agreement and the lock.
     - Linear range in the cell, the replica's stimulus at the data's swing, rows on the small-signal delay plus
       the excess at the data swing, and one tap delay (data_delay_ps) for every bench.
     - Delay bench transient at the data swing at codes 0, 32 and 63. The lane prints data_delay_ps and the
       line's swing. Replica lock against the data's delay within 0.5 ps a cell at every corner.
     - Partly built. The delay rows take the excess at the data swing, rep_in runs at the data swing, the lane
       prints data_delay_ps, and the model carries the excess of the main line (PRBS7) and of the replica (its
       stimulus) at codes 0, 32 and 63. The replica's excess is about twice the data's, so the loop locks the data
       short of 62.5 ps. The cell's linear range is not yet widened (pending dcell_linearity).
   * - L3
     - One section of the cell latches at tt, −10 °C, codes 48 to 55 from ngspice's own starting point, and the
       benches step around it with .nodeset.
     - A slice that powers up latched has no main tap.
     - Margin on the negative conductance at ff, −10 °C with 3σ mismatch, and no .nodeset in a start-up claim.
     - Power-up transient from 0 V at codes 0, 32 and 63 at every corner, both temperature ends and fixed seeds.
     - Partly built. The dcell_startup bench powers the line up from 0 V with the bias from zero, over 10 seeds
       and a 3σ skew toward latching, and CI holds it at ss and ff at −10 °C with doubled wire loads. No section
       latched there or at tt, −10 °C (delay cell note, section 6). The full sweep is a make target not yet run (pending
       dcell_startup).
   * - L4
     - ctle_r5 gives −22.9 mV of V_ds − V_dsat at ss, because the pair and its tail share one fixed drop.
     - The headroom row is missed.
     - Resistor tails in place of the tail sinks, a C_S bank floating between the sources, and the input common
       mode set for the pair by a replica divider in rx_term.
     - ctle_r5 at every corner, loaded by the real cell 1 and tap 0.
     - Built. ctle_r5 is loaded by the FFE front and gives 95.0, 73.2 and 116.8 mV at tt, ss and ff (ctle note).
   * - L5
     - A whole lane run costs six CPU seconds a bit, and CI has 28 minutes left.
     - A CI over 120 minutes lands nothing.
     - The model's block runs and the logic replace the lane's own characterisation, devices that carry no data
       are cut, and the model rows have a bench of their own.
     - The closing note of every change gives the CI time and the lane run time at each corner.
     - Built. The lane and model benches are one script. The lane takes the logic's codes on the model fitted
       from its own block runs, and keeps only the short clock-placement run and the lane transient. The delay
       line's AC sweeps start each code's operating point at gmin stepping, check each operating point's code
       lines, supply current and DC gain, and run only the refused codes again on ngspice's own sequence. One
       code decoder a line and load-only dummy taps cut the lane deck from 3,833 to 3,464 devices, and the
       line's transients and the demultiplexer's latch trees run at a 2 ps largest step. The whole CI run at
       8fe43b2 took 78.9 minutes (lane 56.4, 55.2 and 61.1 minutes at tt, ss and ff, 51.6 at ss with doubled
       wire loads), where the CI run at 1d8b7ee had taken 119.2.
   * - L6
     - Binary tap codes are still switched in live traffic (C2).
     - Bit errors at a tap update across a binary carry.
     - The logic drives each tap with a sign and 15 registered thermometer lines.
     - Transistor transient stepping a tap from 7 to 8 during data at ss with 30 ps of line skew.
     - Partly built. The logic's lines exist and its bench checks one unit a step. The tap cell and the
       transient are not built (pending review_c2_tap_glitch).
   * - L7
     - The ss eye shows about 25 mV of slicer kickback at the TIA output some 10 ps after each sampling edge.
     - Not in the model, and grows with a weaker TIA.
     - None required now.
     - The lane prints the largest disturbance at the TIA output at the other phase's sampling instant.
     - Built. The lane bench runs its front path twice with the pads held at a '1', once with the bench clock
       running and once with it held, and prints the difference at the sampling instants (kickback_mv) and at
       its peak. Development runs on the cells and codes of the CI run at 548a79e (schematic): 0.58 mV at tt and
       0.14 mV at ss at the sampling instants, but 14.4 and 8.5 mV at the peak. In the CI run at 8fe43b2, at the
       codes of the compressed model: 1.00, 0.03 and 2.24 mV at tt, ss and ff at the instants, 19.9, 9.2 and
       30.3 mV at the peak, above the 5 mV slicer budget (pending lane_kickback_budget).
   * - L8
     - Library code lives in bench scripts, and channel/ imports benches/freda.
     - Three users of one code.
     - The spice runner, measurements, transmitter and shared views sit in the package freda/ beside channel/
       and model/.
     - Read at the next review.
     - Built. No bench script imports another except boost, which takes the FFE bench's code levels.
   * - L9
     - The six cells are biased through separate small mirrors, which leaves 4 to 7 ps σ a cell.
     - drift_delay and tap timing fail on a real part.
     - One gate line from one large diode drives the footers of all six cells.
     - Fixed-seed run of line against replica (C3) at every corner.
     - Partly built. One 48-fin diode drives all six footers through vfoot. The C3 run is not built.
   * - L10
     - The locked-delay budget adds to 3.65 ps with the plan's own tolerances.
     - Blocks drift_delay.
     - Main code the rounded mean of the replica code over a window, the PD chopped, the replica within 0.5 ps
       a cell of the data's delay, and the mismatch term taking what is left.
     - The model's delay_error_ps with each term at every corner.
     - Partly built. The DLL takes the rounded mean. The PD is not chopped (pending replica_chop) and the drift
       runs are not written (pending model_drift).
   * - L11
     - A clock phase taken from the model alone can miss the transistor eye by 10 to 20 ps.
     - A lane run fails on a bench setting.
     - A short transistor PRBS run of the data path at the logic's codes places the bench clock.
     - The lane prints the distance of the transistor eye's centre from the model's at every corner.
     - Built. The lane places its clock by a short PRBS run of the data path at the logic's codes and prints
       eye_centre_distance_ps.
   * - L12
     - About 0.1 Vppd on the line still leaves a mean excess of 2.1 ps a cell.
     - The agreement and the replica term of drift_delay fail.
     - Linear range in the cell first, the swing set from a PRBS transient of the line at ff, −10 °C.
     - As L2.
     - Open (pending dcell_linearity).
   * - L13
     - At a small swing the PD's 2.1 mV σ alone is 3.0 ps a cell at 3σ.
     - Blocks drift_delay.
     - PD chopping between ck4 edges.
     - Fixed-seed replica run at the chosen swing.
     - Open. The model bench measures the PD offset over 12 seeds (1.4 ps at tt and 4.3 ps at ss of loop delay,
       1σ). Chopping is not built (pending replica_chop).
   * - L14
     - A capacitive divider on the 2 pF line coupling puts a 1 GHz pole on the CTLE.
     - Boost falls to about 0.4 dB at ss.
     - Attenuation only in the CTLE's loads, never a divider on the coupling.
     - Boost bench at ss.
     - Held. The line swing was not lowered, and no divider was added.
   * - L15
     - The taps' own offset (about 3.9 mV σ at the TIA output at ss) reaches the slicer and no bench counts it.
     - margin_mv and margin_ui on a real part.
     - A fixed-seed offset run of the taps with the TIA at the adapted codes, counted in margin_mv.
     - Model bench.
     - Built. The model bench runs the taps and TIA over fixed seeds at its codes and counts the result with the
       slicer's offset in its margins.
   * - L16
     - The TIA's bandwidth is set by its input node, so more tap gain costs bandwidth.
     - tia_bandwidth.
     - Keep the tap gain rise small and hold tia_bandwidth at every corner after any change.
     - ffe bench at every corner.
     - Held. The taps' gain was not changed.
   * - L17
     - The replica locks on about twice the data's excess delay, so the data run 3.4 to 4.1 ps a cell short of
       62.5 ps in the lane.
     - drift_delay and the FFE's tap timing.
     - A stimulus that gives the cells the data's excess, a DLL trim reset from the model at typical, and linear
       range in the cell where the residue stays above 0.5 ps a cell.
     - The lane's data_delay_ps within 62.5 ± 0.5 ps at tt, ss, ff and ss with doubled wire loads.
     - Open (pending replica_lock).
   * - L18
     - Without chopping, the PD's offset moves the ss lock by 6.5 ps a cell at 3σ.
     - drift_delay at ss.
     - Chop the stimulus polarity and the PD's clock edge, and null the offset with a small DAC at the PD.
     - As L26.
     - Open (pending replica_chop).
   * - L19
     - The slice feeds one delay code to the line and the replica and binary groups to the taps, while the logic
       drives dcode_main, dcode_rep, a sign and 15 thermometer lines.
     - The lane does not prove the trained slice.
     - Two code decoders and thermometer taps.
     - The lane applies the logic's codes and lines bit for bit.
     - Open (pending review_l19_slice_codes).
   * - L20
     - The model and the delay bench drive the line from a bench source at 0.27 Vppd, and report the data's delay
       1.1 to 3.8 ps a cell short of the lane's.
     - drift_delay, and delay rows on a figure that the data don't see.
     - The line runs of the model and the delay bench take their input from the CTLE's output.
     - A project row of the model's data delay within 0.5 ps a cell of the lane's data_delay_ps.
     - Open (pending dcell_source).
   * - L21
     - The clocks and demultiplexer decks find no operating point at ss, −10 °C, 0.665 V, and the replica's start
       stops at its first point at ff, 110 °C, 0.665 V.
     - prbs_errors and drift_delay at those points.
     - A power-up transient from 0 V with no .nodeset at each failing crossing, the cause found and mended.
     - Each crossing kept as a row of a short bench.
     - Built. Both were the solver's (corners note, section 3). The clocks, demux and replica benches start from
       a power-up, and signoff/crossed.toml holds them with the boost bench at the four crossings in CI.
   * - L22
     - The kickback budget had no instant.
     - A met figure stayed pending.
     - The budget holds at every slicer's sampling instant, and the peak is reported.
     - The lane's kickback at the sampling instants.
     - Partly built. The lane prints both figures. The row is not written (pending lane_kickback_budget).
   * - L23
     - The CTLE code leaves reset at 7, where the model chooses 5 at tt, ss and ff.
     - A part out of reset starts on a code that the training never chose.
     - The reset values of the CTLE code and the DLL trim come from the model at typical.
     - The reset test prints both values against the model's typical table.
     - Open (pending review_l23_reset_codes).
   * - L24
     - The eye plots show an older run than the README.
     - A reader cannot trust a figure.
     - Every plot is written by the run that the README names, and its title names that run.
     - Read at the next review.
     - Partly built. The layout picture is drawn by the flow bench of the run that the README names. The eye plots
       are still those of the run of 548a79e (pending review_l24_plots).
   * - L25
     - CI runs about twice as many ngspice processes as it has cores.
     - A landing past 120 minutes lands nothing.
     - A bench's pool shares the cores that signoff leaves it, a CPU table by bench chooses the next cut, and the
       lane's cost a bit is profiled.
     - The closing note of each change gives the whole run's time.
     - Built. Every bench runs its ngspice runs one at a time under signoff, doc/cpu.rst gives the CPU by bench,
       and make lane-cost splits the lane's CPU a UI. The whole run is still above its aim (pending ci_time).

1.4 Findings of the review of the revised lock scheme
-----------------------------------------------------

The lock scheme revised after L17 to L25 was reviewed by reading and arithmetic on the measured figures (*FREDA
design review of the architecture*, review of the revised lock scheme). The table below lists each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - L26
     - Hard votes chopped on alternate windows leave a dead band as wide as the PD's offset, ±2.2 ps a cell at
       1σ at ss.
     - drift_delay at ss on most parts.
     - A threshold pair at the PD with a small signed DAC, stepped toward the null by chop phases that disagree.
     - Replica and logic benches lock within 0.3 ps a cell of 62.5 ps with the offset at −3σ, 0 and +3σ, from
       codes 0 and 63, dragged both ways by a temperature ramp.
     - Open (pending review_l26_offset_null).
   * - L27
     - A bang-bang replica code resolves only to a whole step, and the trim is rounded a second time.
     - drift_delay in ordinary lock.
     - A zero-mean dither through the PD's DAC, and the trim kept in quarter codes before one rounding.
     - Logic bench cases with 125 ps at 0.1, 0.5 and 0.9 of a step.
     - Open (pending review_l27_dither).
   * - L28
     - The lock measures one half of ck4, so ck4's duty error (1.5 to 1.75 ps) goes into the line.
     - drift_delay on a real divider.
     - A second chop bit swaps the PD's clock edge in alternate phases.
     - Replica bench with ck4's duty forced to ±2 ps locks within 0.3 ps a cell.
     - Open (pending review_l28_ck4_duty).
   * - L29
     - A trim set at typical can't follow a replica-to-data ratio of 1.48 to 3.23 over corners.
     - drift_delay at ss and the lane's data delay.
     - Linear range sized from the residue's spread, the trim at the middle of it, and excess tables at −10, 25
       and 110 °C in the model.
     - Drift runs at tt, ss and ff with the trim at its reset value, printing the replica term.
     - Open (pending dcell_linearity and model_drift).
   * - L30
     - A sine at the data's rms swing gives more excess than the square it replaces.
     - The trim is left 9.5 to 13.5 ps a cell.
     - rep_in's target is the replica's two-cell excess equal to twice the data's within 0.25 ps a cell.
     - The replica bench prints its excess beside the data's at the lock code at each corner.
     - Open (pending review_l30_stimulus_excess).
   * - L31
     - The delay range leans on the excess delay (small-signal 38.50 to 70.37 ps at ff).
     - Linear range alone trades drift_delay for delay_high.
     - The range is re-set together with the linear range.
     - The delay rows at every corner on the CTLE-fed line after any change to the cell.
     - Open (pending dcell_linearity and dcell_source).

1.5 Findings of the review of the plan of work
----------------------------------------------

The plan of work was read item by item for a part that cannot land or be finished as written (*FREDA design review
of the architecture*, review of the plan of work). The table below lists each finding.

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - L32
     - The lane's ±0.5 ps a cell holds the replica term, half a code step and ck4's duty, and fails by where the
       code steps fall.
     - A row that passes or fails by chance.
     - The replica bench holds the replica against the data within 0.5 ps a cell, interpolated between codes, and
       the lane holds data_delay_ps within 62.5 ± 0.95 ps.
     - Both rows at every corner.
     - Open (pending review_l32_lane_delay_row).
   * - L33
     - A circuit fault on the model needs a model row that gates.
     - The model's circuit fault cannot be caught.
     - A project row of the model bench that gates.
     - The fault's run.
     - Built. The model bench holds model_eye_height_design and model_eye_width_design at ss, and the fault
       tia_feedback fails the first.
   * - L34
     - The start-up sweep (360 power-up transients) does not fit the whole run.
     - The start-up rows would push every landing toward the limit.
     - The whole run holds the worst points, and the full sweep is a make target with recorded results.
     - Both.
     - Partly built. CI runs dcell_startup at ss and ff, −10 °C, doubled wire loads, code 48, 10 seeds and a 3σ
       skew. make dcell-startup-sweep has not been run (pending dcell_startup).

1.6 Faults found in the slice
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 26 14 25 22 8

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test
     - Status
   * - S1
     - Fed by the CTLE, cell 1 takes 54.75 ps at code 0 (ff, −10 °C).
     - delay_low missed in the slice.
     - Linear range in the cell.
     - Slice delay benches, every cell.
     - Open (pending dcell_slice_low).
