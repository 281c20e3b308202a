..
   -------------------------------------------------------------------------
   faults.rst : planted faults and the rows that catch them
   -------------------------------------------------------------------------

1. Design
=========

A planted fault is a patch in tests/faults that signoff applies to a copy of the project. signoff rebuilds the
netlists in that copy with ``make netlist``, reruns the one row that the fault names at every corner of that row,
and counts the fault as caught when the row fails there and passes on the clean project. A bench that stops
without a figure does not count as a catch. Every patch opens with the words "deliberate test bug" and is never
applied to the product.

The slice carries four planted faults in the whole run. One is in the RTL and is caught by the logic bench. Two
are slips in leaf cell schematics, one caught by a block bench and one by a row of the model bench. The fourth,
derate_swapped, is a slip in the sign-off timing script of the routed logic, caught by the flow bench; it and
the release-only fault word_clock_divide are described in the flow note (section 5).

2. Model design rows
====================

The model bench fits the link model from block runs at its corner, brings the logic up on it and prints the
deterministic PRBS7 eye at the logic's codes over the 127 checked bits. The FREDA architecture (section 4) sets
a design target at the slow corner of at least 90 mV and 0.40 UI for this eye. It lies above the lane's 60 mV and
0.35 UI floor because the 1e-12 margin still has to hold the slicers' offsets, noise and jitter. The two rows
below hold the target, and they gate the sign-off where the model's margin rows are stretch rows.

The rows are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 10 26

   * - Row
     - Figure
     - Limit
     - Corner
     - Clean figure (model)
   * - model_eye_height_design
     - model.eye_height_mv
     - ≥ 90 mV
     - ss
     - 137.21 mV
   * - model_eye_width_design
     - model.eye_width_ui
     - ≥ 0.40 UI
     - ss
     - 0.793 UI

The clean figures come from the whole CI run of revision cdaf2b7, where both rows are met.

3. Planted faults
=================

Each fault, its slip, the row that catches it and the figures of that row are given in the table below. Every
figure is from a run of the bench under signoff at the corners shown.

.. list-table::
   :header-rows: 1
   :widths: 14 28 18 20 20

   * - Fault
     - Slip
     - Bench and row
     - Clean figure
     - Faulted figure
   * - tia_feedback
     - both TIA feedback resistors (R1, R2 of tia) entered as 500 Ω in place of 1 kΩ
     - model, model_eye_height_design (ss)
     - 137.21 mV (model)
     - 68.52 mV (model)
   * - ctle_load_digits
     - the CTLE's R2 load entered as 29 Ω, the digits of R1's 92 Ω transposed
     - ctle, ctle_dc_gain (tt, ss, ff)
     - −6.895, −7.411, −6.622 dB (schematic)
     - −10.518, −11.035, −10.244 dB (schematic)
   * - lms_step_sign
     - the LMS steps each tap with the sign of the correlation instead of against it
     - logic, logic_failures (tt)
     - 0 of 16 cases
     - 6 of 16 cases
   * - derate_swapped
     - the sign-off timing script gives the early and the late derate each other's factor
     - flow, flow_derate (tt, no corner)
     - 5 %
     - −5 %

The figures come from the whole CI run of revision cdaf2b7 (``.ci/run`` on a clean clone with an empty HOME),
in which the faults check passed all three faults in 432 s of wall time. signoff planted each patch in its own
copy, rebuilt the netlists and ran the named row alone. The clean figures are those of the same run's
specification check. The lms_step_sign figures are those of the logic design note (section 7) and were found
again in that run. The whole CI run of revision f3bff0c planted the same three faults and derate_swapped, found the
same faulted figures for the three, read −5 % for derate_swapped against the clean 5 %, and passed all four in
523 s of wall time.

4. Effect of each fault
=======================

tia_feedback halves the transimpedance behind the taps, which the model sees through its chain runs of the FFE
with the TIA. The main cursor at the slicer input falls from 88.76 to 40.07 mV and the deterministic eye from
137.21 to 68.52 mV. The logic still reaches READY, with tap codes (−2, 15, −2, 1, 2) and dlev code 4 against
(−3, 15, −2, 0, 2) and 7. The eye width grows from 0.793 to 0.841 UI, so model_eye_width_design stays met and
only the height row catches this fault. The stretch row margin_mv falls from 68.71 to 29.98 mV and still passes
its 25 mV bound.

ctle_load_digits loads one side of the pair at a third of the other, which lowers the differential DC gain by
3.6 dB at every corner and raises the output common mode by 24 mV at ss. The peaking at 8 GHz is a ratio of two
gains and moves by less than 0.1 dB. ctle_peaking therefore stays met, and ctle_power moves by 4 µW at most.
ctle_dc_gain_fast_rc fails as well (−11.294 dB at ss with fast passives).

5. Run cost
===========

Each fault reruns its row at every corner of that row. The table below gives the CPU seconds that the benches
printed under signoff in the CI run of revision f3bff0c.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24

   * - Fault
     - Runs
     - CPU (s)
   * - tia_feedback
     - model at ss
     - 517.9
   * - ctle_load_digits
     - ctle at tt, ss, ff
     - 5.5, 8.2, 12.7
   * - lms_step_sign
     - logic
     - 57.7
   * - derate_swapped
     - flow, timing of the run's layout
     - 17.6

The two circuit faults add 9.1 CPU minutes to a whole run. derate_swapped does not remake the layout,
because its slip is in a script that the layout stages don't read (flow note, section 1).

6. Limits of these runs
=======================

Run on its own (``signoff run signoff/freda.toml --only faults``), the faults check also runs the specification
on the clean project with no row named, so it costs about as much as a whole sign-off run. tia_feedback runs at
ss only, the one corner of its row. Neither circuit fault was run through the lane on transistors, so their
effect on the locked lane rows is not known, and ctle_load_digits was not run through the model bench.
