..
   -------------------------------------------------------------------------
   clocks.rst : clock buffers, divider and demultiplexer design note
   -------------------------------------------------------------------------

1. Design
=========

clkbuf turns the differential 8 GHz bench clock into the two slicer clocks. Each side is a chain of four
inverters (2, 4, 8 and 16 fins of NMOS, with 18 fins of PMOS in the last stage), so ck0 follows ckp and ck180
follows ckn. Cross-coupled inverter pairs after stages 2 and 3 hold the two chains complementary. The last stage
drives the two slicers of its phase (one data and one error slicer) and the divider or one demultiplexer. rep_in
and the PD take ck4 and ck4b, not the slicer clocks. The last stage was sized for a further slicer-sized load on
each phase, and its wider PMOS centred the duty cycle on that load. On the lane's own loads the high phase is
about 1 to 1.3 ps long at every corner, within the 2.5 ps row.

div is a synchronous two-bit counter of static master-slave flip-flops on the rising edge of ck0. ck4 toggles on
every edge, and ck2g toggles on the edges where ck4 falls, so every ck2g edge comes with a falling edge of ck4.
rstb passes through two synchronizer flip-flops on ck0. While their output is low both counter flip-flops are
cleared on every ck0 edge, so the counter starts from a known state on a known ck0 edge after rstb rises, and the
bit order and the word boundary are the same after every power-up (design review R7). The complements ck4b and
ck2gb are appended to the architecture's ports for the replica and the logic.

demux4 is the same cell for both phases. Its clock input ck is the phase that launches its slicers (ck0 for the
even cell, ck180 for the odd one). The slicer output passes two small inverters and is captured by a front
flip-flop on the next rising edge of ck, so it has nearly a whole period of setup and the slicer's clock-to-output
delay plus the two inverters as hold. Inside each cell, ck4 and ck2g are retimed by flip-flops on the falling edge
of ck into local 4 GHz and 2 GHz clocks, which puts every stage of the tree at a fixed phase of its own clock. This
is needed because the even and odd slicer outputs change 62.5 ps apart while every divider edge follows a rising
edge of ck0, so a tree clocked straight from ck4 would sample one of the two phases during its transition. The tree
is a 1:2 stage on both edges of the local ck4 (five latches) followed by a 1:2 stage on both edges of the local
ck2g, whose four outputs all change on the rising edge of the local ck2g. Output latches, open while ck2g is low,
retime the four bits of both cells to the same falling edge of ck2g. The odd tree runs 62.5 ps behind the even one
and both reach the output latches well inside the low phase of ck2g.

The latches are static (pass gate, storage inverter, clocked keeper and output inverter, 10 devices), and the data
and error paths of one cell are identical.

2. Timing and bit order
=======================

The word bits change shortly after each falling edge of ck2g and the logic captures them on the next rising edge
of ck2g, 250 ps later. In each cell q0 is the earliest bit of its phase and q3 the latest. The lane's bit order
follows from the two cells as listed below, with din0 the earliest bit of the 2 GHz cycle.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Word bit
     - Source
     - Assembly port
   * - din[2i]
     - even demux4 q_i (ck0 slicers)
     - din0, din2, din4, din6
   * - din[2i+1]
     - odd demux4 q_i (ck180 slicers)
     - din1, din3, din5, din7
   * - err[2i], err[2i+1]
     - eq_i of the even and odd cells
     - err0 to err7

The retiming flip-flops set the one timing condition inside the block. The delay from a rising edge of ck0 to ck4
and ck2g at the demux4 inputs, less the cell's own clock buffer, must lie between the flip-flop's hold time and
62.5 ps less its setup time. In separate runs it was 33 ps at ff and 57 ps at ss from port to port, which leaves
at least 21 ps on either side of the window at both corners (even cell setup at ss, odd cell hold at ff).

The front flip-flop sets the limits on the slicer. The slicer cell's clock-to-output delay is about 15 ps at ff
and 20 ps at ss with 10 mV at its input. Runs from divider state 00 with the data source moved found the right
order at ff with the slicer output changing 0 ps after its clock edge and at ss with it changing 100 ps after,
so the slicer may take from 0 to 100 ps.

3. Ports
========

The ports of the leaf cells follow the architecture's block table, with the two divider complements appended.

.. list-table::
   :header-rows: 1
   :widths: 12 20 60

   * - Cell
     - Port
     - Function
   * - clkbuf
     - ckp, ckn
     - 8 GHz differential clock, full swing
   * - clkbuf
     - ck0, ck180
     - slicer clocks, ck0 in phase with ckp
   * - div
     - ck0
     - counter clock, one 4-fin inverter of load
   * - div
     - rstb
     - reset, low clears the counter, synchronized to ck0
   * - div
     - ck4, ck2g
     - 4 GHz and 2 GHz clocks, changing on the same ck0 edge
   * - div
     - ck4b, ck2gb
     - their complements, appended
   * - demux4
     - d, e
     - data and error bit of the phase's slicers
   * - demux4
     - ck
     - the phase clock (ck0 or ck180)
   * - demux4
     - ck4, ck2g
     - from div, shared by both cells
   * - demux4
     - q0 to q3, eq0 to eq3
     - data and error words, q0 earliest
   * - all
     - vdd, vss
     - supply

The assembly spice/clocks.sp (subcircuit clocks) holds clkbuf, div and both demux4 cells with 1 fF of wire on
every net between blocks. Its ports are listed in its head. The separate supply pins (vddck, vdddiv, vddeven,
vddodd) let the bench measure each block and are tied to vdd in the lane.

4. Results
==========

4.1 Testbenches
---------------

Both benches load the assembly as the lane does. The clock enters from a differential source of 0 V to vdd with
15 ps edges behind 50 Ω per side. Each phase clocks the lane's two slicer cells, a data slicer with its threshold
pair off and an error slicer whose thp and thn sit at vdd − 0.34 V ± 32 mV behind 2 kΩ and 50 fF, as the edac
drives them at code 4. The slicers share one TIA output, a PRBS7 stream at 16 Gb/s from a source at 0.33 V common
mode behind 500 Ω per side with 20 ps edges. The sign of each bit carries the data, and its size (0.4 or 0.04 Vppd)
carries a second PRBS7. The error threshold at code 4 (about 50 to 95 mV over the corners, scaled from the
slicer bench's figures at code 16) lies between the two sizes, so the error slicers decide 1 only on the large ones and
the error words differ from the data words. Every word bit drives a 2-fin inverter as the logic input. ck4 and
ck4b clock rep_in and the PD as in the replica (rep_in biased through 20 kΩ from vdd, the PD inputs held 20 mV
apart), and ck2g drives a stand-in for the bias block's clock input and a 4-fin inverter for the logic.

Both benches start the part from power-up (section 5). Every supply and bench level rises from 0 V over 400 ps,
both clock inputs stay low until 550 ps, and rstb is released 3.4 periods after the first clock edge. The clocks
bench averages duty and skew over the cycles from the ninth clock edge on, and power over the last 16 periods.
At the crossed corners, where no row reads power, it runs as ``clocks.py --timing``, which prints no power and
ends after 16 clock cycles, so duty and skew are averaged over eight. At ss_cold that moved the duty error from
1.175 to 1.172 ps and the skew from 0.242 to 0.240 ps, and took the run from 205.5 to 128.0 CPU s (signoff sim at
ss_cold, schematic, revisions a096895 and 3e28af7).

The clocks bench runs at a largest time step of 1.5 ps. Against 0.5 ps at tt that moved the duty error from 1.056
to 0.997 ps, the skew from 0.217 to 0.206 ps and the clkbuf, div and busier demux4 powers from 0.0953, 0.0443 and
0.0749 mW to 0.0957, 0.0444 and 0.0751 mW, and took the run from 156.3 to 73.2 CPU s (signoff sim at tt side by
side, schematic, revisions 8e3fc0b and ff8507b). In development runs of the same deck at tt a 1 ps step moved the
duty error by 0.03 ps and a 2 ps step by 0.09 ps. At ss, ff and the four crossed corners the 1.5 ps step moved the
duty error by 0.03 to 0.08 ps and the skew by at most 0.02 ps against the whole run of revision c40905a, and each
run took 46 to 81 CPU s, where that whole run took 142 to 240 (signoff sim one corner at a time, schematic,
revision ff8507b).

The demux bench places the centre of bit k on the k-th sampling edge, using the clock insertion delay of a short
run of clkbuf on the same slicer loads (30.3 ps at tt, 36.7 ps at ss, 26.5 ps at ff). It makes four runs, each
releasing rstb one ck0 period later than the one before, so the divider meets the data in each of its four
states. The first run gives the order after reset. Words are read at the three ck2g captures from 1.25 ns
after the release on, and each run ends 2.8 ns after it, at a largest time step of 2 ps. At ss_cold the capture
1.03 ns after the release still held a reset word and the one at 1.53 ns was in order in all four runs (signoff
sim at revision a096895, schematic). The four runs give word offsets of 12, 14, 16 and 18 bits against the sent
pattern at ss_cold and tt (signoff sim at revision caeb62b, schematic), and four distinct offsets are required.
Against the reading from 1.6 ns (offsets 20 to 26) the window at ss_cold stayed at 495.0 ps with the same setup and
hold, and the bench took 256.8 against 318.4 CPU s. At tt the window is 496.1 ps in 263.0 CPU s. The window
figures of section 4.2 are those of the earlier reading.

One run with the four releases in sequence, 21 periods apart with rstb low for 1.6 periods before each later
release and the data of each release shifted to those of its own run, gave the same offsets, flags and word counts
and moved no window, setup or hold by more than 0.4 ps at tt and ss_cold, in 34 % and 39 % less CPU on
breakpoint-free B-source tables. At ff it stopped at 8.0 ns with the time step too small at the clock buffer's
input stage (xclk.xclkbuf.p1) at a 2 ps largest step (signoff sim, schematic, revision 8243cb8), where the four
separate runs pass, so the bench keeps them. At 2.5 ps the same run stopped the same way at ff with gear (revision
8d7fbd0) and at tt with the trapezoidal rule (development run). The same single run on the four runs' own PULSE
and PWL sources passed at ff at 2 ps in 232.2 CPU s and 7,671 time points, with every figure within 0.3 ps of the
separate runs' (development run, schematic, on the cells of revision 8e3fc0b). It was run at no other corner.

4.2 Figures
-----------

The figures below come from the schematic through signoff sim of the clocks and demux benches at revision 0ab9ed3.

.. list-table::
   :header-rows: 1
   :widths: 40 16 12 12 12 10

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Unit
   * - duty error, worse phase
     - at most 2.5
     - 1.06
     - 1.34
     - 0.96
     - ps
   * - skew of ck180 from half a period
     - at most 2
     - 0.22
     - 0.28
     - 0.20
     - ps
   * - clkbuf power
     - at most 1.5 (tt)
     - 0.095
     - 0.080
     - 0.120
     - mW
   * - div power
     -
     - 0.044
     - 0.039
     - 0.053
     - mW
   * - demux4 power, busier cell
     - at most 0.8 (tt)
     - 0.075
     - 0.067
     - 0.089
     - mW
   * - valid window around the capture edge, worst run
     - at least 150
     - 496.1
     - 494.2
     - 497.2
     - ps
   * - setup and hold of that window
     -
     - 219, 277
     - 208, 286
     - 226, 271
     - ps
   * - din order after rstb
     - right
     - right
     - right
     - right
     -
   * - din order from each divider state
     - right
     - right
     - right
     - right
     -

Both benches also run at the four crossed corners (signoff sim of the crossed configuration, same revision). The
rows hold there as at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_fast_rc
     - ff_slow_rc
     - Unit
   * - duty error, worse phase
     - 1.18
     - 1.10
     - 1.34
     - 0.96
     - ps
   * - skew of ck180 from half a period
     - 0.24
     - 0.23
     - 0.28
     - 0.19
     - ps
   * - clkbuf power
     - 0.076
     - 0.098
     - 0.078
     - 0.122
     - mW
   * - valid window around the capture edge, worst run
     - 495.0
     - 496.3
     - 494.5
     - 497.0
     - ps
   * - din order after rstb and from each divider state
     - right
     - right
     - right
     - right
     -

5. Start-up
===========

At ss, −10 °C, 0.665 V (rscale 1.15, cscale 1.10) ngspice finds no operating point for the assembly at full
supply ("time step too small"). Dynamic and true gmin stepping and source stepping all fail, every node ends as
NaN, and the node that the log names (xclk.xclkbuf.p1) is only the first in its list. Setting the divider states
with .ic at full supply fails the same way. The circuit is not at fault. clkbuf with its loads, div and one demux4
each reach their operating points alone at that corner, the whole deck reaches its own with gmin raised to
1e-10 S (and itl1 2000), and a transient from 0 V on every supply with no .nodeset or .ic runs through. In that
power-up run the clock buffer toggles from the first clock edge and the divider leaves reset and counts.

The clocks and demux benches therefore start the way the part does at every corner, from a supply ramp, and
take no operating point other than the unpowered one.

6. Notes
========

The error outputs of demux4 are named eq0 to eq3. They netlist as ordinary ports and the assembly connects them
to err0 to err7, so no net named eq appears anywhere, and a deck that probes eq0 to eq3 directly simulates
without trouble.
