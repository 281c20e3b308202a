..
   -------------------------------------------------------------------------
   ctle.rst : rx_term and CTLE design note
   -------------------------------------------------------------------------

1. Design
=========

The receiver input is terminated in rx_term by 2 × 50 Ω to a centre tap, which returns to ground through 1 pF.
Each pad is coupled to the CTLE through 2 pF, and each CTLE input is biased through 500 kΩ from a 250 kΩ over
450 kΩ divider on vdd, decoupled by 4 pF. The coupling time constant is 1 µs. The input common mode follows the
supply (0.4275 V at ss, 0.45 V at tt, 0.4725 V at ff).

The CTLE is one NMOS differential pair (NM1, NM2, 500 fins each) with 90 Ω loads, two tail sinks (NM4, NM5) and
R_S of 335 Ω between the sources. The C_S bank is binary weighted. Each bit places one capacitor from each source
to an NMOS switch to vss (80, 160 and 320 fF a side, switches of 96, 192 and 384 fins), so every bit adds half its
side capacitance across R_S. The reference current of 20 µA/rscale is terminated in the diode NM3 and mirrored
50:1 into each tail at the same current density, so the tail current follows 1/rscale and the drop across R_L
holds over corners. The DC gain is set by the ratio of R_L to R_S in parallel with the tails' output resistance,
and it stays within 0.5 dB over the three corners.

The output is non-inverting (outp follows inp). Its common mode is 0.58 to 0.65 V over corners rather than the
0.45 V of the level table. The higher level was chosen for the input pair's headroom under the 0.65 Vppd input of
design review R5, and the delay line and tap 0 are AC coupled, so nothing downstream depends on it. The price is
the output range: the load drop of 0.09 V limits the differential output to 0.36 Vppd at full current steering,
which sets the 1 dB compression point near 0.79 Vppd at the input.

2. Ports
========

The ports are listed below in netlist order, as in the block table of the FREDA architecture (section 3).

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Cell
     - Port
     - Function
   * - rx_term
     - padp, padn
     - pads, terminated in 100 Ω differential
   * - rx_term
     - inp, inn
     - AC-coupled outputs at 0.45 V common mode
   * - ctle
     - inp, inn
     - inputs from rx_term
   * - ctle
     - outp, outn
     - outputs to the delay line and tap 0
   * - ctle
     - c0, c1, c2
     - C_S code, static CMOS levels, c2 the most significant bit
   * - ctle
     - ibias
     - 20 µA nominal sourced into the pin
   * - both
     - vdd, vss
     - supply

3. Results
==========

The figures below come from the schematic (xschem netlists, kit models, ideal R and C with the corner's rscale and
cscale and the wire loads) through the ctle and ctle_r5 benches. The stimulus enters through a 2 × 50 Ω source and
150 fF pads, and each output carries 7 fF as a stand-in for delay cell 1 and tap 0.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - DC gain at 10 MHz, pad to output
     - −8 to −6
     - −6.98
     - −7.30
     - −6.81
     - dB
   * - gain at 8 GHz over DC, code 7
     - at least 8
     - 8.94
     - 8.57
     - 8.39
     - dB
   * - gain at 8 GHz over DC, code 0
     -
     - 0.12
     - 0.13
     - 0.11
     - dB
   * - output pole
     - above 12
     - 127
     - 111
     - 150
     - GHz
   * - supply power
     - at most 3.0 (tt)
     - 1.35
     - 1.12
     - 1.68
     - mW
   * - output common mode
     - about 0.45
     - 0.614
     - 0.578
     - 0.648
     - V
   * - 1 dB input compression point
     - at least 0.65
     - 0.792
     - 0.786
     - 0.805
     - Vppd
   * - gain change at 0.65 Vppd
     -
     - −0.43
     - −0.48
     - −0.40
     - dB
   * - least V_ds − V_dsat at 0.65 Vppd, input pair
     - at least 50
     - −14.1
     - −22.9
     - 3.8
     - mV
   * - least V_ds − V_dsat at 0.65 Vppd, tail sinks
     - at least 50
     - 0.7
     - −15.2
     - 21.6
     - mV

The peaking rises monotonically from code 0 to code 7 at every corner. It is least at ff, where R_S C_S is
smallest and the zero sits highest, so the unit capacitor is sized at ff.

Two further figures come from separate runs at code 7 that are not part of the benches. An 8 GHz sine of
0.16 Vppd at the pads, the level after the channel, loses 0.2 dB of gain against a small signal at tt and ss, and
one of 0.3 Vppd loses 0.8 dB. Each CTLE input presents about 12 fF at 2 GHz and 20 fF at 8 GHz at tt, which the
pad sees through the 2 pF coupling on top of its own 150 fF.

4. Headroom under R5
====================

The headroom row is not met at any corner. The input pair sets the least figure for about 40 ps after each
20 ps edge. While C_S holds the sources, the rising gate lifts V_GS, and with it V_dsat, to its largest value,
and the drain falls by the code 7 overshoot. Once the edges have settled the pair keeps about 100 mV of margin at
ss and the tail on the falling side becomes the limit.

The tail limit follows from the levels. With the degeneration factor D = 1 + g_m R_S / 2, the falling-side source
settles at V_CM − V_GS − 0.1625 V · (D − 1) / D, where V_GS is the mean of the two input devices. At ss the tail
keeps a V_dsat of at least 84 mV at 110 °C even in weak inversion, so 50 mV of margin needs that source at 134 mV
or more. Eight dB of peaking needs D of at least 2.5, and in practice 3.5 once the output pole and a finite zero
are counted. With V_CM at 0.4275 V this leaves a mean V_GS of 0.18 to 0.20 V, about 0.1 V below the 0.28 V
threshold. The tails get that margin at a low current density (0.5 µA a fin in the third sizing below), but the
pair's own margin at the edges then falls further.

The sizings below were run at ss with 0.65 Vppd at the CTLE input.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Sizing at ss
     - Pair
     - Tails
     - Peaking
     - Other rows
   * - nfin 400 pair, 150 Ω loads, 35 fF unit with 16-fin switches
     - −50.0 mV
     - −49.4 mV
     - 9.31 dB
     - DC gain −8.04 dB, missed
   * - nfin 900 pair, 120 Ω loads, 45 fF unit with 48-fin switches
     - −71.5 mV
     - −15.2 mV
     - 9.78 dB
     - met at every corner
   * - nfin 1000 pair, 0.5 mA a side, 180 Ω loads, 32 fF unit
     - −73.4 mV
     - 25.5 mV
     - 9.85 dB
     - met at ss
   * - as built with 90 fF more on each output (pole at 13 GHz), unit retuned
     - −13.1 mV
     - −15.0 mV
     - 7.50 dB
     - peaking missed
   * - as built
     - −22.9 mV
     - −15.3 mV
     - 8.57 dB
     - met at every corner

The row stands in the pending list with these records. The built sizing is the one with the least shortfall
that keeps every other row at every corner. Sizings with more degeneration and a 0.5 V output common mode
expanded by 1 to 2 dB at 0.65 Vppd, because the tail on the falling side entered triode, while the built one
compresses by less than 0.5 dB.

5. Benches
==========

The ctle bench drives the pads differentially and takes the gain as the output difference over the pad difference,
from an AC sweep at each code. DC gain is read at 10 MHz, well above the 160 kHz corner of the coupling. The output
pole is where the differential output impedance, with the inputs quiet, falls 3 dB below its low-frequency value.
Power is that of the vdd source, which feeds rx_term, the CTLE and the reference current.

The ctle_r5 bench feeds a 250 MHz square whose amplitude steps from 0.05 to 1.6 Vppd at the CTLE input, two
periods a step, at code 7. The open-circuit source swing is scaled with rscale so that the termination sees the
listed swing. Each level is averaged over the last 40 % of its half period, and the 1 dB point is interpolated
from the gain against the smallest step. V_ds comes from the node voltages and V_dsat from the model's vdssat
output of NM1, NM2, NM4 and NM5, over the second period of the 0.65 Vppd step.

6. Simulation notes
===================

Two simulator failures were met on this block. A transient with a 2 ps maximum step stopped at a breakpoint of
the PWL source with a time step too small, while a 1 ps step with no maximum runs cleanly. The operating point
of the wide input devices can start on a singular matrix at a device's thermal node, which the run check reads as
a failure, so the decks set noopiter and go straight to gmin stepping. An rshunt of 1e12 Ω does not reach the
thermal node and does not help.
