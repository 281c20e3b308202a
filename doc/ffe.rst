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

The figures below come from the schematic through the ffe bench. Each tap input is driven from a 1 kΩ source per
side through 2 pF, biased like the delay line. Each TIA output carries 1 fF of wire and four stand-in capacitors
of 4 fF for the two data and two error slicers. Tap linearity is the small-signal gain of the main tap at 100 MHz
over the 32 codes from −15 to +15 (code 0 with both signs), against the line through the end codes. The bandwidth
is that of the transimpedance, driven by a current into the sum nodes with all five taps at full scale.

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
     - 23.2
     - 18.3
     - 28.1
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
     - 0.05
     - 0.08
     - 0.00
     - dB
   * - tap input capacitance over all codes, each side
     -
     - 1.74 to 1.85
     - 1.57 to 1.66
     - 1.99 to 2.12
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

The boost bench runs the AC response from the pads through rx_term, the CTLE at code 7 and the FFE to the TIA
output. The taps are set to −15, +15, −15, +15, −15 from tap 0 to tap 4, which adds every tap in phase at 8 GHz
when the cells delay 62.5 ps. The delay code is the one whose phase delay at 4 GHz, measured over the four cells,
lies nearest 62.5 ps a cell. The bench first runs every eighth code and then every code around the nearest one.
The bench prints the boost of the whole chain and the share of the CTLE, both at 8 GHz over 10 MHz. Its figures
are listed below.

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
     - 16.8
     - 17.5
     - 15.7
     - dB
   * - share of the CTLE
     -
     - 8.8
     - 8.3
     - 8.3
     - dB
   * - delay code used
     -
     - 35
     - 8
     - 63
     -
   * - phase delay a cell at 4 GHz at that code
     -
     - 62.4
     - 62.9
     - 58.2
     - ps

At ff the line does not reach 62.5 ps at code 63, so the taps are slightly out of phase at 8 GHz there.

4. Special cases
================

Tap 0 sits on the line input, and in the assembly at tt its gates settle 7 mV below the reference of its own
coupling, while the other taps settle within 1 mV. The TIA output common mode in the assembly is 0.329 V at tt
and 0.326 V at ss, inside the slicers' range.

A background LMS step that crosses a binary boundary (0111 to 1000) switches all four groups at once, and skewed
decode paths can glitch the tap current for that step. The fix is to drive the 15 units from thermometer lines so
that one unit switches per step. Each group already has its own switches and decode, so this needs 15 equal
groups and a decoder in place of the four binary ones.
