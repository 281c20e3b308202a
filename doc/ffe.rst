..
   -------------------------------------------------------------------------
   ffe.rst : FFE taps, TIA and assembly design note
   -------------------------------------------------------------------------

1. Design
=========

Each tap is a signed current DAC of unit inverter transconductors. A unit is one pair of CMOS inverters with one
fin per device, one inverter driven from each input. The units are grouped in binary weights of 1, 2, 4 and 8,
enabled by m0 to m3, so full scale is 15 units. Every group output is steered by transmission gates of one fin a
unit to one of three places: straight to the TIA sum nodes for a positive code, crossed for a negative code
(s asserted), or into a local node (``dump``) when its magnitude bit is low. The dump node is held near the trip
point by a diode-connected inverter. Because a group keeps its current and its output voltage whatever the code,
the load it puts on the delay line changes by only 6 % between codes. The code decode is static CMOS inside the
cell. A positive code makes ``outp`` of the FFE follow ``inp`` of the tap.

The unit gates are AC coupled inside the tap through 400 fF and biased through 5 MΩ from a diode-connected
inverter of the unit's own size (τ = 2 µs at tt, 1.5 µs at ff). The delay line self-biases at the trip point of
its own starved inverters, which lay near 0.40 V in the cell as simulated, while the plain unit inverter trips at 0.34 V at tt. With 75
units on each sum node the transconductance is about 10 mS a side, so a common-mode difference of a few
millivolts at the gates would move the TIA output by tens of millivolts. The coupling keeps the tap independent of
the line's bias.

The TIA is a pseudo-differential pair of inverters (96 fins each device) with a 1 kΩ feedback resistor on each
side. The output common mode is held at the trip point by a diode-connected inverter of 24 fins on each output
and a cross-coupled inverter of 18 fins that cancels most of its load for difference signals. The cross pair is
kept smaller than the diode pair so the outputs never latch. The ``ibias`` current of each tap is terminated in a
two-fin diode and is not mirrored, because the units and the TIA take their operating point from the inverter trip
point.

The assembly ``spice/ffe.sp`` takes tap 0 at the line input and taps 1 to 4 after cells 1 to 4. The main tap (tap
1) is tied to +15 inside the subcircuit. The line input is coupled from the CTLE through 2 pF and biased through
500 kΩ (τ = 1 µs) from the output common mode of cell 1, which is sensed through 2 MΩ from each output. Each cell
and each tap has its own bias pin, because each terminates its 20 µA in its own diode. The nets of the line carry
{1f*cscale*dlwire}, and each tap's branch of the sum nodes carries {1f*cscale}.

2. Ports
========

The ports are listed below in netlist order, as in the block table of the FREDA architecture (section 3).

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Cell
     - Port
     - Function
   * - tap
     - inp, inn
     - delay line node, AC coupled inside
   * - tap
     - outp, outn
     - current into the TIA sum nodes
   * - tap
     - s, m0 … m3
     - sign (asserted for a negative code) and magnitude, static CMOS levels, m3 the most significant bit
   * - tap
     - ibias
     - 20 µA nominal sourced into the pin, terminated in a diode
   * - tia
     - inp, inn
     - sum nodes
   * - tia
     - outp, outn
     - outputs to the data and error slicers
   * - ffe
     - inp, inn
     - from the CTLE outputs
   * - ffe
     - outp, outn
     - TIA outputs
   * - ffe
     - k0 … k5
     - delay code shared by the four cells
   * - ffe
     - t0s, t0m0 … t0m3, t2s … t4m3
     - sign and magnitude of taps 0, 2, 3 and 4
   * - ffe
     - ibias_cell1 … ibias_cell4, ibias_tap0 … ibias_tap4
     - 20 µA nominal into each pin
   * - all
     - vdd, vss
     - supply

3. Results
==========

The figures below come from the schematic through the ffe bench (``signoff sim`` at revision e1d7b10). Each tap
input is driven from a 1 kΩ source per side through 2 pF, biased like the delay line. Each TIA output carries 1 fF
of wire and the four slicer cells that the lane hangs on it (the data and error slicers of both phases, the error
slicers' thresholds from an edac at code 12). The AC analyses need one operating point, so the slicers are held in
the state they have at the even phase's sampling instant. The even clock is held high and the odd clock low, each
through two inverters behind 50 Ω as the clock buffer drives them, so the even slicers evaluate and the odd slicers
precharge. An evaluating StrongARM loads its input with the gate capacitance of a conducting pair, about twice what
it shows in precharge (table below), and the odd phase's sampling instant is the mirror image of the even one.

Tap linearity is the small-signal gain of the main tap at 100 MHz over the 32 codes from −15 to +15 (code 0 with
both signs), against the line through the end codes. The bandwidth is that of the transimpedance, driven by a
current into the sum nodes with all five taps at full scale.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - tap INL
     - at most 0.5
     - 0.047
     - 0.051
     - 0.057
     - LSB
   * - TIA bandwidth, five taps on its inputs
     - above 10
     - 24.0
     - 19.9
     - 27.8
     - GHz
   * - TIA output common mode, five taps at full scale
     - 0.30 to 0.40
     - 0.338
     - 0.326
     - 0.351
     - V
   * - tap power at full scale
     - at most 0.6 (tt)
     - 0.123
     - 0.091
     - 0.195
     - mW
   * - TIA power
     - at most 2.0 (tt)
     - 0.970
     - 0.719
     - 1.536
     - mW
   * - main tap gain at full scale, line to output
     -
     - 1.51
     - 1.10
     - 1.92
     - V/V
   * - differential transimpedance
     -
     - 1.55
     - 1.71
     - 1.32
     - kΩ
   * - transimpedance peaking
     -
     - 0.00
     - 0.00
     - 0.00
     - dB
   * - tap input capacitance over all codes, each side
     -
     - 1.74 to 1.85
     - 1.57 to 1.66
     - 1.99 to 2.12
     - fF
   * - slicer input capacitance at 100 MHz, evaluating
     -
     - 4.01
     - 3.42
     - 4.86
     - fF
   * - slicer input capacitance at 100 MHz, precharging
     -
     - 1.81
     - 1.69
     - 1.92
     - fF
   * - gain change at 0.3 Vppd, 1 GHz, against 20 mVppd
     -
     - −0.71
     - −0.67
     - −0.78
     - dB
   * - output swing at 0.3 Vppd on the main tap
     -
     - ±209
     - ±153
     - ±263
     - mV

The ffe_mismatch bench repeats the linearity run on the main tap at tt for 30 fixed seeds, with every device of
that tap shifted by its own threshold offset (σ = 12 mV/√nfin). Each seed measures each group alone with both
signs, and the 31 codes are built from those gains. The worst figures over the seeds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure
     - Limit
     - tt
     - Unit
   * - worst tap INL over 30 seeds
     - at most 0.5
     - 0.19
     - LSB
   * - worst tap DNL over 30 seeds
     -
     - 0.34
     - LSB

The boost bench (``signoff sim`` at revision e1d7b10) runs the AC response from the pads through rx_term, the CTLE
at code 7 and the FFE to the TIA output. The taps are set to −15, +15, −15, +15, −15 from tap 0 to tap 4, which
adds every tap in phase at 8 GHz when the cells delay 62.5 ps. The delay code is the one whose phase delay at 4
GHz, measured over the four cells, lies nearest 62.5 ps a cell. The delay rises with the code, so the code is found
by bisection over codes 0 to 63, each code in a run of its own: the two end codes and then one code a halving,
eight runs at most. The bench fails when the end codes do not bracket 62.5 ps, or when a code's delay lies outside
the bracket it halves. Each operating point takes ngspice's direct iteration, gmin stepping and source stepping,
but not its transient fallback, so a code whose operating point cannot be found stops the run with an error. The
TIA outputs carry the slicers as in the ffe bench. The bench prints the boost of the whole chain and the share of
the CTLE, both at 8 GHz over 10 MHz. Its figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 12 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - boost at 8 GHz over DC, CTLE and FFE
     - at least 12 (ss)
     - 17.79
     - 16.86
     - 18.28
     - dB
   * - share of the CTLE
     -
     - 10.31
     - 9.21
     - 10.64
     - dB
   * - delay code used
     -
     - 42
     - 37
     - 47
     -
   * - phase delay a cell at 4 GHz at that code
     -
     - 62.30
     - 62.80
     - 62.43
     - ps
   * - codes run
     - at most 8
     - 8
     - 8
     - 8
     -


4. Special cases
================

On the delay cell of revision 73ca71f the boost bench never ended at ss_cold and ff_slow_rc. At ss_cold the
operating point of code 48 failed in direct iteration, in both kinds of gmin stepping and in source stepping
(singular at ibias_ctle and at the footer gate line), and ngspice then fell back on its transient operating point,
10 µs of transient from zero at a 100 ns step, which was still running when it was stopped after two minutes at
that one code. The present delay cell reaches every code's operating point by gmin stepping at all four crossings.
The bench now refuses the transient fallback and bounds its search by the number of codes, so it ends at every
corner. Run on the cells of 73ca71f at ss_cold, the present bench stops at its first code (63) with the failed
operating point after 28 CPU seconds. The crossed configuration holds the bench with a row of at least 12 dB at
each crossing, and its figures are listed below (``signoff sim`` at revision e1d7b10, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - boost at 8 GHz over DC, CTLE and FFE
     - 17.17
     - 17.50
     - 16.39
     - 18.92
     - dB
   * - share of the CTLE
     - 10.36
     - 9.13
     - 8.30
     - 11.87
     - dB
   * - delay code used
     - 39
     - 38
     - 35
     - 50
     -

Tap 0 sits on the line input, and in the assembly at tt its gates settle 7 mV below the reference of its own
coupling, while the other taps settle within 1 mV. The TIA output common mode in the assembly is 0.329 V at tt
and 0.326 V at ss, inside the slicers' range.

A background LMS step that crosses a binary boundary (0111 to 1000) switches all four groups at once, and skewed
decode paths can glitch the tap current for that step. The fix is to drive the 15 units from thermometer lines so
that one unit switches per step. Each group already has its own switches and decode, so this needs 15 equal
groups and a decoder in place of the four binary ones.

5. Simulation notes
===================

Direct iteration never finds the operating point of the ffe decks, and ngspice's default sequence then needs
about 1,500 iterations of dynamic gmin stepping for each point at ff. The decks set noopiter and gminfactor=100,
so each operating point starts at gmin stepping in steps of 100. At ff the first three codes of the linearity run
took 1,067 iterations in place of 4,943, at the same gains. The linearity run holds 33 operating points and each
mismatch seed nine, so this setting decides the cost of both benches. Source stepping alone (gminsteps=0) was as
fast at ff, but on mismatch seed 8 at tt it failed at one code and ngspice fell back on its transient operating
point, which was still running after two minutes, so it is not used. The sine runs take a largest step of 5 ps,
200 steps a period of the 1 GHz sine.

The benches were run with signoff sim on revision 8e3fc0b, first as it stood and then with these settings
(schematic). The CPU time of each run and the figures that moved are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Bench
     - Corner
     - Before, CPU s
     - After, CPU s
     - Figures moved
   * - ffe, four ngspice runs
     - tt
     - 166.6
     - 75.4
     - none
   * - ffe, four ngspice runs
     - ff
     - 330.0
     - 100.1
     - none
   * - ffe_mismatch, 30 seeds
     - tt
     - 481.1
     - 439.6
     - none
