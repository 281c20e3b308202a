..
   -------------------------------------------------------------------------
   ctle.rst : rx_term and CTLE design note
   -------------------------------------------------------------------------

1. Design
=========

The receiver input is terminated in rx_term by 2 × 50 Ω to a centre tap, which returns to ground through 1 pF.
Each pad is coupled to the CTLE through 2 pF, and each CTLE input is biased through 500 kΩ from the node vcm,
decoupled by 4 pF. The coupling time constant is 1 µs. The lower leg of the vcm divider is a replica of one CTLE
input device (8 fins, 1/100 of the pair) over 15 kΩ, 100 times the CTLE tail, and the upper leg is 44 kΩ from vdd.
The replica carries about 7.5 µA at tt at the pair's current density, so vcm is the gate voltage that gives the pair 100
times that current, and it follows the pair's V_GS over process and temperature.

The CTLE is a pseudo-differential pair (NM1, NM2, 800 fins each) with 92 Ω loads and a 150 Ω resistor from each
source to vss in place of the tail sinks. The resistors set the current with the replica and degenerate both the
differential and the common mode. The C_S bank sits between the two sources. Each bit places a capacitor on each
source (160, 320 and 640 fF a side) and joins the two far plates by one NMOS switch (72, 144 and 288 fins), with
200 kΩ from each far plate to vss to hold the switch nodes at ground. The bank therefore degenerates only the
difference between the sources. The DC gain is set by the ratio of R_L to the tail resistor and 1/g_m. The
reference current of 20 µA/rscale still enters ibias and is terminated in the diode NM3. It no longer sets the
pair's current.

The output is non-inverting (outp follows inp). Its common mode is 0.60 to 0.66 V over corners rather than the
0.45 V of the level table. The delay line and tap 0 are AC coupled, so nothing downstream depends on it. The
pair's current is not limited by a tail, so the output compresses when the side with the falling input turns
off. The 1 dB compression point is 0.84 to 0.87 Vppd at the input over the three corners.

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
     - AC-coupled outputs at the replica's common mode (0.34 to 0.38 V)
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
     - 20 µA nominal sourced into the pin, terminated in a diode
   * - both
     - vdd, vss
     - supply

3. Results
==========

The figures below come from the schematic (xschem netlists, kit models, ideal R and C with the corner's rscale and
cscale and the wire loads) through the ctle and ctle_r5 benches, run with signoff sim on 2026-12-20 at each
corner. The stimulus enters through a 2 × 50 Ω source and 150 fF pads, and the outputs are loaded by delay cell 1
and tap 0 behind the line coupling.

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
     - −6.90
     - −7.41
     - −6.62
     - dB
   * - gain at 8 GHz over DC, code 7
     - at least 8
     - 10.48
     - 9.48
     - 10.72
     - dB
   * - gain at 8 GHz over DC, code 0
     -
     - −0.01
     - 0.00
     - −0.01
     - dB
   * - output pole
     - above 12
     - 93.6
     - 90.8
     - 97.4
     - GHz
   * - supply power
     - at most 3.0 (tt)
     - 1.11
     - 0.89
     - 1.46
     - mW
   * - input common mode
     -
     - 0.369
     - 0.344
     - 0.382
     - V
   * - output common mode
     - about 0.45
     - 0.629
     - 0.596
     - 0.659
     - V
   * - 1 dB input compression point
     - at least 0.65
     - 0.841
     - 0.870
     - 0.864
     - Vppd
   * - gain change at 0.65 Vppd
     -
     - −0.52
     - −0.51
     - −0.46
     - dB
   * - least V_ds − V_dsat at 0.65 Vppd, input pair
     - at least 50
     - 95.0
     - 73.2
     - 116.8
     - mV
   * - the same once the edges have settled
     -
     - 216.7
     - 180.2
     - 242.2
     - mV

The peaking rises monotonically from code 0 to code 7 at every corner. It is least with slow transistors and fast
passives, where g_m R_T is smallest and the zero sits highest. That case is held by two rows of its own at ss with
rscale 0.85 and cscale 0.90 (same run): 8.42 dB of peaking and −7.67 dB of DC gain. The boost bench gives 18.44 dB
of CTLE and FFE boost at ss (9.21 dB of it in the CTLE), against 17.55 dB with the former CTLE.

4. Headroom under R5
====================

With tail sinks the pair and its tail shared one fixed drop, and the row was missed at every corner. Five
sizings of that topology were run at ss with 0.65 Vppd at the CTLE input, and the best gave −22.9 mV on the pair
and −15.3 mV on the tails. About 138 mV was missing, and no input common mode supplied it, because moving it only
moved the deficit between the pair and the tails. The records of that topology are kept below.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Sizing with tail sinks, at ss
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
   * - nfin 500 pair with 90 fF more on each output (pole at 13 GHz), unit retuned
     - −13.1 mV
     - −15.0 mV
     - 7.50 dB
     - peaking missed
   * - nfin 500 pair, 90 Ω loads, 80 fF unit, R_S 335 Ω
     - −22.9 mV
     - −15.3 mV
     - 8.57 dB
     - met at every corner

The tails are now resistors, so the stack holds the load, the pair and a resistor, and the source can sit as low
as the current and the degeneration require (about 0.12 V). The input common mode is then set for the pair by the
replica in rx_term. The least margin still falls in the 40 ps after each input edge, when the rising gate lifts
V_GS and V_dsat and the drain falls by the code 7 overshoot. Once the edges have settled the pair keeps 180 to
240 mV. A resistor tail carries the degeneration current, so the source voltage is about (D − 1) / (g_m / I)
for a degeneration factor D, and 8 dB of peaking at ss sets a floor of about 0.1 V on it. The pair's V_ds is the
supply less this and the load drop, which gives the margin below.

The steps of the change were run with the ctle and ctle_r5 benches of this note, first with a 7 fF stand-in
load and then loaded by cell 1 and tap 0. They are listed in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 50 12 12 12 14

   * - Step, at ss
     - Margin
     - Peaking
     - DC gain
     - Load
   * - resistor tails of 150 Ω, C_S bank to vss, input common mode 0.53 vdd from a plain divider
     - 56.0 mV
     - 7.80 dB
     - −8.05 dB
     - stand-in
   * - the same with 96 Ω loads and a 120 fF unit for gain and peaking
     - 10.1 mV
     - 8.24 dB
     - −7.50 dB
     - stand-in
   * - C_S bank floating between the sources, otherwise as the first step
     - 127.8 mV
     - 7.80 dB
     - −8.05 dB
     - stand-in
   * - as built (replica bias, 800-fin pair, 160 fF unit, 92 Ω loads)
     - 73.2 mV
     - 9.48 dB
     - −7.41 dB
     - cell 1 and tap 0

The floating bank is what closes the row. With the bank to vss, an input edge drives the rising side's current
up while the falling side turns off, and the bank holds both sources, so the common-mode part of that surge goes
straight to the drains. Between the sources the bank leaves the common mode to the tail resistors, and the
margin at the edge rises by about 70 mV with the same small-signal response.

5. Benches
==========

The ctle bench drives the pads differentially and takes the gain as the output difference over the pad difference,
from an AC sweep at each code. DC gain is read at 10 MHz, well above the 160 kHz corner of the coupling. The output
pole is where the differential output impedance, with the inputs quiet, falls 3 dB below its low-frequency value.
Power is that of the vdd source, which feeds rx_term, the CTLE and the reference current. The bench also prints
the input and output common mode.

Both benches load the CTLE as the slice does. Each output drives the 2 pF line coupling, whose far side is biased
through 500 kΩ from cell 1's output through 2 MΩ, and carries delay cell 1 at code 32 and tap 0 at −15, whose
outputs go to the TIA. The load cells run from their own supply source, so the power figure stays the CTLE's,
and their references are 20 µA/rscale each, as in the boost bench. Cell 1's outputs carry only their 1 fF wire
loads, because cell 2 and tap 1 would add 369 devices to the transient for a load that the CTLE sees only
through cell 1's input.

The ctle_r5 bench feeds a 250 MHz square whose amplitude steps from 0.05 to 1.3 Vppd at the CTLE input (seven
steps), two periods a step, at code 7. The open-circuit source swing is scaled with rscale so that the
termination sees the listed swing. Each level is averaged over the last 40 % of its half period, and the 1 dB point is interpolated
from the gain against the smallest step. V_ds comes from the node voltages and V_dsat from the model's vdssat
output of NM1 and NM2, over the second period of the 0.65 Vppd step. The tails are resistors and the C_S switches
work in triode, so the pair holds the only saturated devices. The loaded transient takes about one CPU minute
at each corner with its 5 ps largest step (section 6).

6. Simulation notes
===================

Two simulator failures were met on this block. A transient with a 2 ps maximum step stopped at a breakpoint of
the PWL source with a time step too small, while a 1 ps step with no maximum ran cleanly. The loaded staircase tried
again at 2 ps stopped the same way at 18 ns (signoff sim of ctle_r5 at tt, schematic, revision 7a94a8e). On the
cells of revision 8e3fc0b the staircase runs cleanly with a 5 ps largest step at tt, ss and ff, and ctle_r5 now
uses that step. The tt figures below come from signoff sim of ctle_r5 at tt on revision 8e3fc0b before and after
the change. The ss and ff figures come from the decks of the whole run of revision c40905a, run again in ngspice
with only the step changed. All of them are from the schematic, and the figures not listed did not move.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16

   * - Figure
     - Corner
     - 1 ps steps
     - 5 ps largest step
   * - least V_ds − V_dsat of the pair, 0.65 Vppd
     - tt
     - 95.0 mV
     - 94.5 mV
   * -
     - ss
     - 73.1 mV
     - 72.7 mV
   * -
     - ff
     - 116.8 mV
     - 115.5 mV
   * - lowest source voltage of the pair
     - tt
     - 10.6 mV
     - 11.2 mV
   * -
     - ss
     - 13.9 mV
     - 15.2 mV
   * -
     - ff
     - 13.9 mV
     - 14.3 mV
   * - CPU time of the run
     - tt
     - 212.3 s
     - 49.2 s

The operating point of the wide input devices can start on a singular matrix at a device's thermal node, which
the run check reads as a failure, so the decks set noopiter and go straight to gmin stepping. An rshunt of
1e12 Ω does not reach the thermal node and does not help.

7. Design failures
==================

Four failures were met while the tail sinks were replaced. Each is listed with its cause and its fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Failure
     - Cause
     - Fix
   * - Resistor tails with the C_S bank to vss kept 10 to 56 mV at ss, falling with every step towards more
       gain or peaking.
     - The pair is pseudo-differential. At each edge the bank holds both sources, so the rising side's current
       surge, which the falling side no longer balances, reaches the drains in full.
     - The bank floats between the sources, with one switch a bit between its two capacitors.
   * - With a plain divider (0.53 vdd) the pair compressed by 1 dB at 0.637 Vppd at ss, −10 °C.
     - The pair's V_GS rises at cold while the divider stays, so the source and the current fall, and the
       falling side turns off early.
     - The lower leg of the divider is a replica of one input device over 100 times the tail resistor.
   * - Peaking fell to 7.60 dB at ss with fast passives (rscale 0.85, cscale 0.90).
     - Slow transistors give the least g_m R_T, and the fast tail resistor and the switches' own resistance
       leave the degeneration the least headroom at 8 GHz.
     - Pair widened from 600 to 800 fins, switches from 48 to 72 fins a unit, unit 160 fF.
   * - The ctle_r5 transient took 11.6 minutes at ss once cell 1 and tap 0 were on the outputs.
     - The 369 devices of the load cost far more than the CTLE's own.
     - Seven amplitude steps instead of twelve, which keeps the 1 dB point bracketed at every corner (7 minutes).

