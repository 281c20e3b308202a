..
   -------------------------------------------------------------------------
   slicer.rst : StrongARM slicer and error threshold DAC
   -------------------------------------------------------------------------

1. Design
=========

The slicer is a StrongARM latch. The input pair (NM2, NM3, 80 fins each) sits on one clocked tail (NM1, 22
fins), and its drains xa and xb feed the cross-coupled NMOS (NM6, NM7) and PMOS (NM8, NM9). Four PMOS devices
precharge xa, xb, outa and outb while ck is low. Each of xa and xb carries 800 aF besides its devices, which
lengthens the integration phase and brings the noise estimate to 1 mV at ss. The slicer evaluates on the rising edge
of ck, and outa falls when inp is above inn by more than the threshold.

The outputs outa and outb drive two small inverters (ya, yb) and nothing else, so the latch sees the same load
whatever the previous decision was. q is set by a PMOS on outa and cleared by an NMOS on yb, and qb is driven in
the mirror image. Two weak cross-coupled inverters hold q and qb through the precharge phase, so both are
full-swing CMOS levels for the whole 125 ps cycle. q is high when inp was above inn at the last rising edge.

The threshold pair (NM4, NM5, 40 fins each) shares the tail and the drains of the input pair, with thn on the xa
side and thp on the xb side. For small codes it moves the decision point by the ratio of the two pairs' gm times
thp minus thn. For large codes the shared source node lets the highest gate take the tail current, so the
decision flips where inp reaches thp. A data slicer ties thp and thn to vss, which turns
the pair off and leaves only its drain capacitance, identical in both kinds of slicer.

The edac converts a 5-bit code into the differential voltage thp minus thn. The reference current (20 µA/rscale
into iref) ends in a stacked NMOS diode of 5 fins, and every unit sink is a stacked pair of 1-fin devices
carrying 4 µA. Bits b0 to b2 are binary (1, 2 and 4 units), and b3 and b4 drive three thermometer segments of 8
units, decoded by one NOR and one NAND. Every element is steered to thn when its bit is set and to thp otherwise,
and a fixed block of 31 units always sinks from thn. Both outputs hang from 2 kΩ resistors under a common 375 Ω
resistor from vdd, so code k gives 2·k·I_u·R across thp and thn (16 mV a step nominally) at a common mode of
vdd − 0.34 V that does not move with the code. The unit current follows 1/rscale and the resistors follow
rscale, so the voltage step holds over corners. Each output has 50 fF to vss.

2. Ports
========

The ports are listed below in netlist order, as in the block table of the FREDA architecture (section 3).

.. list-table::
   :header-rows: 1
   :widths: 12 16 60

   * - Cell
     - Port
     - Function
   * - slicer
     - inp, inn
     - TIA outputs, 0.30 to 0.40 V common mode, about 3.3 fF of gate each
   * - slicer
     - ck
     - full-swing 8 GHz clock (ck0 or ck180), evaluates on the rising edge, about 1.2 fF of gate
   * - slicer
     - q, qb
     - decision, held for the whole cycle, q high for inp above inn
   * - slicer
     - thp, thn
     - threshold voltages from the edac, both tied to vss in a data slicer
   * - edac
     - b0 … b4
     - threshold code, static CMOS levels, b4 the most significant bit
   * - edac
     - iref
     - 20 µA nominal sourced into the pin
   * - edac
     - thp, thn
     - threshold voltages to one error slicer
   * - both
     - vdd, vss
     - supply

3. Benches
==========

Both benches are command benches on the schematic netlists. The clock is an ideal 8 GHz square behind 50 Ω with
15 ps edges, buffered by two inverters of 3/2 and 8/5 fins (PMOS/NMOS) with 1 fF on ck. Inputs come through
500 Ω·rscale a side with 1 fF, and q and qb each drive 1 fF and a 2-fin inverter.

The slicer bench (benches/slicer.py) runs these measurements:

- Resolve time. The input alternates between +5 and −5 mV at the falling clock edges, so q toggles every cycle.
  The figure is the worst delay from the rising edge of ck (at vdd/2) to the later of the q and qb edges over 7
  cycles, and every decision is checked against the input.
- Power. The mean current of the slicer's own supply over the same 8 cycles, times vdd.
- Kickback. With a static +2 mV input, the largest departure of the differential input from its source after
  4 cycles. The same is printed for the common mode and for a static 150 mV input.
- Noise. Transient runs carry no device noise, so the figure is an estimate of the integration phase,
  σ² = 4kTγ/(g_m·T_int) with γ = 1. g_m is that of one input device with its source at the tail voltage 5 ps
  after the clock edge, and T_int is the measured time from the clock edge until xa has fallen by the device's
  threshold. Noise added after that point is ignored.
- Edac transfer. 32 copies of the edac, one per code, settle from zero for 20 ns, and the last value of thp
  minus thn must hold within 0.1 mV of its value at 15 ns.
- Threshold. An error slicer with its own edac at codes 0, 16 and 31 is driven by a tracking loop. The
  decision on q and qb is integrated once a cycle into the differential input with a step that starts at
  100 mV and shrinks by 0.8 a cycle to a floor of 1 mV. The threshold is the mean input over the last 8 of 40
  cycles, and the decisions of the last 20 cycles must include both values. Full scale is the threshold at code
  31 less that at code 0. The flag monotonic is 1 when every edac step is positive and the three thresholds
  rise.

The offset bench (benches/offset.py) copies the slicer subcircuit 100 times and appends to every device a
delvtrand drawn from N(0, 12 mV/√nfin), with numpy's default_rng seeded by the sample index. Each copy is driven
as in the lane, from the output of its own TIA, which sums the current of tap 1 at +15. The tap's bias comes
from a bias cell in its 1/(f C) view, one for every five copies. The tap's code logic (the sign inverter and
the NOR gates and inverters of each bit) switches only when the code changes, so the bench ties each of its
outputs to the rail that it settles at for +15. The switches that +15 holds off (the negative output switches
and the dump switches) carry no signal and are left out. This keeps 37 of the tap's 127 devices: the
transconductors, the positive output switches, the bias diode, the dump and trip diodes, and every capacitor
and resistor. A tracking loop (first step 8 mV, ratio 0.7, floor 0.1 mV, 14 cycles) drives the tap's input
through 500 Ω a side about the trip point of a self-biased inverter. Each copy has its own clock buffer, and
the copies run in four decks of 25. The offset of a sample is the TIA's differential output at the slicer's
rising clock edge, averaged over the last 4 edges, and the decisions of the last 7 cycles must include both
values. sigma_mv is the sample standard deviation. Only the slicers carry mismatch. Note that a positive
delvtrand lowers a device's threshold, so a stronger inp device gives a negative offset.

4. Results
==========

The figures below are from the schematic at the three corners. The offset sigma comes from the offset bench at
revision 973ae4f, each corner run alone with signoff sim.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 16

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - resolve time, 5 mV (ps)
     - 26.8
     - 32.4
     - 21.8
     - at most 40 at ss
   * - kickback, +2 mV input (mV)
     - 3.00
     - 2.62
     - 3.58
     - at most 5
   * - kickback, 150 mV input (mV)
     - 38.2
     - 30.5
     - 42.7
     - not a row
   * - slicer power (mW)
     - 0.040
     - 0.035
     - 0.045
     - at most 0.15 at tt
   * - noise estimate (mV rms)
     - 0.70
     - 0.99
     - 0.60
     - below 1
   * - offset sigma, 100 seeds (mV)
     - 2.26
     - 2.33
     - 2.24
     - at most 6
   * - threshold at code 0 (mV)
     - 0.2
     - 1.3
     - −0.4
     - not a row
   * - threshold at code 16 (mV)
     - 290
     - 197
     - 380
     - not a row
   * - threshold at code 31 (mV)
     - 544
     - 450
     - 636
     - not a row
   * - edac full scale (mV)
     - 544
     - 448
     - 637
     - at least 390
   * - least edac step (mV)
     - 12.1
     - 11.3
     - 13.1
     - above 0
   * - edac power (mW)
     - 0.164
     - 0.131
     - 0.207
     - not a row

Behind 500 Ω a side, as the offset bench of revision ccc4b94 drove the slicers, the same seeds gave 2.40, 2.22
and 2.29 mV in 179, 161 and 171 CPU s on the same machine. Behind the tap and the TIA, with the tap's code
logic held and its off switches left out (section 3), the bench took 525, 517 and 625 CPU s at tt, ss and ff
(signoff sim of the offset bench at revision 973ae4f on the schematic, each corner alone, 8-core machine shared
with other runs). The unchanged decks of revision c40905a took 1,071 CPU s at tt, run in ngspice beside the tt
run of 973ae4f, with the same offsets as in that revision's whole run, where they took 1,258, 1,383 and
1,230 CPU s at tt, ss and ff. At ff the operating point of the deck of seeds 0 to 24 needed source stepping
after both forms of gmin stepping failed, so that deck took 199 CPU s against 133 to 153 for the other three.

Against the unchanged decks, sigma moved from 2.256, 2.351 and 2.233 mV to 2.257, 2.332 and 2.243 mV at tt, ss
and ff, and the seeds' offsets moved by 0.09, 0.15 and 0.07 mV rms. The worst sample stays at 6.7, 7.3 and
6.5 mV. At ss, seed 49 makes up nearly all of the move, by 1.45 mV, while the other seeds moved by 0.01 mV rms.
Its third decision, at −0.7 mV, went the other way, and the tracker then settled with alternating decisions
about −2.05 mV, where the unchanged deck settled about −3.5 mV. Such a seed holds alternating decisions over a
band of about 1.5 mV, and the bench reports one point of that band.

The table holds the input common mode at 0.35 V. At ss the resolve time is 37.6 ps at 0.30 V and 30.1 ps at
0.40 V, with noise estimates of 1.03 and 0.98 mV.

The threshold in mV is not thp minus thn. Kickback through the 500 Ω source pulls the stronger input down
during integration, and at large codes the shared tail compares inp with thp directly, so the threshold at code
31 spreads from 450 to 636 mV over corners. The main cursor spreads the same way (about 150 mV at ss and up to
300 mV at ff), so the data-1 level sits near code 12 at every corner, well inside the range.

5. Notes for integration
========================

- Data slicers must tie thp and thn to vss. Any level above the NMOS threshold on either pin turns on the
  threshold pair and shifts the decision.
- Each input of a slicer loads the TIA with about 3.3 fF of gate. A decision on a 150 mV input kicks the
  shared TIA output by up to 43 mV for a few picoseconds, which the error slicer on the same phase sees during
  its integration. Its threshold in the lane can therefore differ from the bench figure, and the dlev loop
  absorbs the difference.
- At code 31 the threshold remembers the last few decisions by about ±5 mV, because the threshold pair kicks
  thp and thn through the edac's 2 kΩ output resistance. The memory was ±20 mV with 1 µA units and 8 kΩ.
- An operating point of many edac copies can stop on a singular matrix in the first iteration, which the
  run checker counts as a failure. The slicer bench settles the edacs from zero in a transient for this reason.
  A lane deck that meets the same warning can set a .nodeset on the edac's nodes.

6. Design failures met
======================

The failures below were met while sizing the cells, with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Failure
     - Fix
   * - A NAND SR latch on outa and outb loaded them by a capacitance that depends on the stored bit. With 4-fin
       gates the hysteresis exceeded 5 mV, and an input alternating by ±5 mV was decided the same way every
       cycle.
     - Inverters isolate outa and outb, and a one-stage set and clear output with keepers follows them. This
       also cut the slower output edge at ss from 60 to 32 ps.
   * - A threshold pair on its own tail, scaled 1.5 times, drew more current at full imbalance than the input
       pair could, so no input reached the threshold at code 16 and above.
     - The threshold pair shares the input pair's tail and is half its size.
   * - An edac of PMOS sources into resistors to vss, at a fixed 0.35 V common mode, could not lift thp far
       enough at ss for the sources' headroom, and full scale at ss was 340 mV.
     - NMOS sinks under resistors hung from vdd place thp at code 31 near vdd − 0.1 V, because at large codes
       only the level of thp matters.
   * - The tracking loop started while the edac was still charging, after a transient with uic.
     - The threshold deck starts from the operating point with the loop node set by .ic.
   * - The offset decks with each slicer behind its own tap and TIA stopped at 1.8 ns with the time step too
       small at q0 when run at a 2 ps largest step. The deck of seeds 0 to 24 at tt of revision c40905a,
       run in ngspice alone, stopped the same way at 1.802 ns with a 2 ps step (after 247 CPU s) and at
       46 ps with a 3 ps step.
     - They run at 1 ps, and the search stops after 14 cycles instead of 20, which moved the offsets of 12
       seeds at tt by 0.05 mV at most.
   * - Four slicers on one tap and TIA, two on ck0 and two on ck180, each with its own tracker acting
       through ideal sources in series with the shared TIA output, cut the offset bench at tt from 1218
       CPU s (revision a096895) to 408 CPU s (revision 107e9d5), both with signoff sim on the schematic.
       The trackers then locked one another. A decision kicks the shared output by 1 to 2 mV about 20 ps
       after the next clock edge, so the four decisions kept one sign together while the inputs moved at
       the 0.1 mV floor. At ff seed 52 kept one decision over the last 7 of 14 cycles, and a run of 20
       cycles at tt held one sign for up to 10. At ss the seeds' offsets moved by 1.26 mV rms (3.9 mV at
       most) against one slicer on each TIA, against 0.36 mV rms at tt.
     - Each slicer keeps its own tap and TIA. A shared deck needs a search that crosses a band of about
       1 mV in a few cycles and still ends on a step of 0.1 mV or less.
   * - Two slicers on one tap and TIA, one on ck0 and one on ck180 as the slice's two data slicers share
       it, each with its own tracker as above, cut the offset bench to 577 CPU s at tt, 609 at ss and 576
       at ff (revision 862fe67, signoff sim on the schematic, against 1218 and 1115 CPU s at tt and ss for
       one slicer on each TIA at revision a096895). Every corner passed its rows, and sigma came out
       2.26 mV at tt and 2.39 mV at ss against 2.26 and 2.35 mV. At ss the ck180 seeds' offsets moved by
       1.65 mV rms against one slicer on each TIA, and the ck0 seeds' by 0.36 mV rms (1.19 mV rms over all
       seeds, 2.9 mV at most), while at tt all seeds moved by 0.23 mV rms. Over the last 7 of 14 cycles
       53 seeds at ff and 15 at tt changed their decision only once, where one slicer on each TIA changes
       it 5 or 6 times at tt. The ck180 edge falls on the reset of its ck0 neighbour, whose kick on the
       shared TIA output is the likely cause. It was not traced.
     - Each slicer keeps its own tap and TIA.
