==========================
Delay cell (dcell)
==========================

1. Design
=========

The delay cell is a differential gm-C line section built only from inverters. Two first-order stages
(an inverter transconductor into a diode-connected inverter) are followed by two second-order sections.
Each second-order section is a two-integrator loop: an input transconductor (T1) and a feedback
transconductor (TF, wired crossed) drive node X, and T2 drives node Y. Every X and Y node carries a
diode-connected inverter for its common mode and a cross-coupled inverter pair whose negative differential
conductance cancels part of the load, which sets the section's Q. The two sections have complex poles, so
the cell keeps its phase delay nearly constant from 2 to 8 GHz instead of losing 12 dB at 180° as a chain
of real poles would (design review R4).

Every signal inverter takes its NMOS source from one starved rail (vssv), fed by a footer that mirrors
ibias 60:1. The cell's gm therefore follows the bias current, and its delay is set by node capacitance
over gm. The output common mode is the inverters' own trip point, which the next cell and the tap inherit
because their inputs are the same inverters.

The 6-bit code switches capacitance onto all twelve signal nodes, in the same proportion on every node so
that the shape of the response holds over the code. k5..k3 are decoded in static CMOS into seven
thermometer lines (t1..t7), each switching a segment of 8 LSB, and k2..k0 switch 4, 2 and 1 LSB. Each
switched capacitor has an NMOS switch from its bottom plate to vss, and its bottom-plate net carries its
own 0.15 fF wire load, which takes away part of the swing when the switch is open. The binary groups are
sized so that their swing with that wire load equals their weight at dlwire 1.7. The error at dlwire 1
and 2 shrinks as the capacitors grow against the wire load, which is why the cell runs at three times the
gm that its delay alone would need. Putting the binary groups on fewer, larger capacitors was tried and
rejected, because one node's share of the phase delay changes over the code and the steps then drift.

2. Ports
========

The ports follow the architecture's table.

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
inp, inn    in         differential input at the trip point, at most 0.3 Vppd
outp, outn  out        differential output, drives the next cell and one tap input
k0 .. k5    in         delay code, static CMOS levels, k5 most significant
ibias       in         bias current sourced into the pin, 20 µA at tt
vdd, vss    supply     0.7 V
==========  =========  ==================================================================

3. Sizes
========

The device groups and their sizes are listed below. Every device has l = 20 nm, and each size is also
given beside its device in the schematic.

======================  =====================  ===========================================
Group                   Size                   Reason
======================  =====================  ===========================================
first-order stages      T 48 fins, D 42 fins   stage gain near 1 with its pole at the node
section input T1        60 fins                section DC gain, cell DC gain near 0 dB
section loop TF, T2     48 fins                section ω0 with the node capacitance
X load DX, CX           48 fins, 36 fins       residual conductance sets the Q
Y load DY, CY           48 fins, 12 fins       residual conductance sets the Q
bias diode, footer      8 fins, 480 fins       60:1 mirror onto the starved rail
fixed capacitor         3.3 fF, 1.65 fF        delay at code 0, stage and section nodes
segment capacitor       4.0 fF, 2.0 fF         8 LSB, stage and section nodes
segment switch          48 fins                bottom-plate RC far above 8 GHz
k0, k1, k2 capacitor    0.63, 1.12, 2.09 fF    1, 2, 4 LSB with plate wire, stage nodes
decode gates            1 fin                  static logic
======================  =====================  ===========================================

4. Bias
=======

The delay only holds over PVT when ibias keeps the cell's gm in proportion to the ideal capacitors, as
the constant-gm bias with a switched-capacitor resistor does. With a fixed 20 µA/rscale an earlier sizing of
the cell was 2.0 times slower at ss and 110 °C than at ff and −10 °C, and no 6-bit code can then cover 50
to 75 ps in 1.5 ps steps.

Until the bias cell exists, the delay benches drive ibias from an ideal source at the current where a
replica pair of the cell's inverters, at the cell's own current density, reaches a differential
conductance of 315.1 µS per 8 fins times cscale. The currents this gives, which the bias block must
deliver to each cell, are listed below.

==========  ===========  ===========  ===========  ==================
Corner      −10 °C (µA)  25 °C (µA)   110 °C (µA)  gm per 8 fins (µS)
==========  ===========  ===========  ===========  ==================
tt          17.9         20.0         25.0         315
ss          24.8         27.5         34.3         347
ff          14.0         15.6         19.3         284
==========  ===========  ===========  ===========  ==================

Note that the replica's gm flattens at high current because the footer runs out of headroom. At ss and
110 °C it reaches about 570 µS per 8 fins at 200 µA, so the loop has margin above the 34 µA it needs.

5. Results
==========

The delay bench drives a line of four cells through 200 Ω and a coupling capacitor, with the first input
held at the replica trip point through 100 kΩ. Each cell output carries 1 fF of wire and a 2 fF stand-in
for the tap input, and the fourth cell drives a copy of the cell's input stage. The phase delay is taken
from an AC sweep at every code and divided by four.

The delay bench figures, from schematic simulation with the bias stand-in of section 4, are listed
below. Delays are the phase delay of one cell at 4 GHz, steps are between adjacent codes, the near step
is the largest within 3 ps of 62.5 ps, the spread is the largest distance of the 2 and 8 GHz phase delay
from the 4 GHz one over the codes between 50 and 75 ps, and the power is that of one cell with its bias
current.

======  =========  ======  ===========  ============  =============  =============  ==============  ===========  ============  ==========
Corner  Temp (°C)  dlwire  Code 0 (ps)  Code 63 (ps)  Step max (ps)  Step min (ps)  Near step (ps)  Spread (ps)  DC gain (dB)  Power (mW)
======  =========  ======  ===========  ============  =============  =============  ==============  ===========  ============  ==========
tt      -10        1       39.46        79.52         0.74           0.41           0.70            1.43         1.00          0.71
tt      25         1       39.66        79.75         0.75           0.41           0.70            1.42         0.80          0.81
tt      110        1       40.37        80.56         0.74           0.41           0.70            1.29         -0.12         1.05
ss      -10        1       35.54        76.42         0.76           0.43           0.70            1.83         1.19          0.84
ss      25         1       35.74        76.64         0.76           0.43           0.70            1.82         0.96          0.96
ss      110        1       36.40        77.41         0.76           0.43           0.70            1.74         0.03          1.25
ff      -10        1       44.16        83.27         0.73           0.37           0.70            1.71         0.78          0.61
ff      25         1       44.37        83.50         0.73           0.38           0.70            1.70         0.58          0.70
ff      110        1       45.16        84.37         0.73           0.38           0.70            1.57         -0.35         0.90
tt      -10        2       41.65        79.81         0.72           0.54           0.69            1.39         1.00          0.71
tt      25         2       41.85        80.03         0.72           0.54           0.69            1.38         0.80          0.81
tt      110        2       42.57        80.84         0.72           0.54           0.69            1.26         -0.12         1.05
ss      -10        2       37.80        76.69         0.75           0.54           0.71            1.79         1.19          0.84
ss      25         2       38.00        76.92         0.76           0.54           0.71            1.79         0.96          0.96
ss      110        2       38.68        77.69         0.76           0.54           0.71            1.70         0.03          1.25
ff      -10        2       46.27        83.55         0.68           0.53           0.66            1.84         0.78          0.61
ff      25         2       46.48        83.78         0.68           0.53           0.66            1.85         0.58          0.70
ff      110        2       47.26        84.66         0.68           0.54           0.66            1.71         -0.35         0.90
======  =========  ======  ===========  ============  =============  =============  ==============  ===========  ============  ==========

The review benches give the figures below. At codes 0, 32 and 63 the slow corner (ss, 110 °C, dlwire 2)
is 0.88, 0.92 and 0.93 times the delay of the fast corner (ff, −10 °C, dlwire 1), so the spread at a
fixed code is 1.14:1. The largest step is 1.22 (slow) and 1.18 (fast) times the mean step, above the 1.15
target, because the binary groups lose a different share of their swing to the plate wire than the
segments do.

=============  ======  ==================  ==================  ==================  ============
Corner         dlwire  50 ps code          62.5 ps code        75 ps code          Current
                       8 GHz gain (dB)     8 GHz gain (dB)     8 GHz gain (dB)     (mA)
=============  ======  ==================  ==================  ==================  ============
ss, 110 °C     1       −1.88               −3.72               −5.88               1.88
ss, 110 °C     2       −1.75               −3.62               −5.84               1.88
ff, −10 °C     1       −0.91               −2.64               −4.91               0.84
ff, −10 °C     2       −0.82               −2.60               −4.93               0.84
=============  ======  ==================  ==================  ==================  ============

The phase delay at 2 and 8 GHz stays within 2 ps of the 4 GHz value at all three codes. The response
falls more than 3 dB by 8 GHz at the 62.5 ps code at ss and at the 75 ps code everywhere, which the
architecture's target of 3 dB does not allow. A lowpass with this phase delay loses about 2 dB at 8 GHz
even with ideal poles, and the source of the cell's further 0.7 to 1.8 dB has not been traced.

6. Known issues
===============

From ngspice's own starting guess the operating point at some codes (tt, −10 °C, codes 48 to 55)
settled in a second solution in which one section's X node sits near vdd and the line loses about 4 dB a
cell. The benches now start every operating point at the trip point with .nodeset, and they reject a run
whose DC gain moves by more than 1 dB over the code. Whether the second solution is stable, and so
whether the cell can power up latched, has not been checked with a transient start-up run.

The operating point does not converge by plain Newton iteration, so ngspice falls back on gmin stepping at
every code. A run of 64 codes takes about three minutes on one thread at 25 °C and 110 °C and about seven
at −10 °C. A failed operating point can also come back without an error as a nonsense solution, so the
benches check that every replica point lies between the rails and that the phase at the lowest
frequency is near zero.

The output common mode is the trip point of the starved inverters, 0.38 to 0.50 V over the corners and
temperatures, above the 0.35 V of the level table. The tap input must be designed for it, or the starving must move to the
PMOS side.

The supply sensitivity of the delay (at most 0.15 ps per 1 % of VDD) has not been measured yet.

The CI run at revision ab50857 (whole make test on a clean clone) gave no delay figures at tt −10 °C, with and
without doubled wire loads: the delay bench ran past its 10-minute allowance there, while its other runs took 3
to 9 minutes beside the four lane runs. Cause: an allowance set on an idle machine. Fix: the delay bench and the
two delay-cell review benches are allowed 30 minutes; the bench itself is unchanged.
