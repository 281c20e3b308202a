..
   -------------------------------------------------------------------------
   clocks.rst : clock buffers, divider and demultiplexer design note
   -------------------------------------------------------------------------

1. Design
=========

clkbuf turns the differential 8 GHz bench clock into the two slicer clocks. Each side is a chain of four
inverters (2, 4, 8 and 16 fins of NMOS, with 18 fins of PMOS in the last stage), so ck0 follows ckp and ck180
follows ckn. Cross-coupled inverter pairs after stages 2 and 3 hold the two chains complementary. The last stage
drives two slicer clock tails per phase, the divider or one demultiplexer, and one further slicer-sized load on
each phase that the clock budget holds for rep_in and the PD clock path. The wider PMOS of the last stage centres the duty cycle over the
three corners.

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

The figures below come from the schematic through the clocks and demux benches. The clock enters from an ideal
differential source of 0 V to vdd with 15 ps edges behind 50 Ω per side. Each phase carries two 3 fF capacitors as
slicer clock tails and one more for rep_in or the PD path. The slicer cell as it stands draws about 0.87 fC from
its clock on each edge at tt (1.2 fF), so the stand-ins are on the heavy side. Every word bit drives a 2-fin
inverter as the logic input. ck4 and ck4b each drive two inverters the size of rep_in's clock input (rep_in and its
copy in the PD path), and ck2g drives a stand-in for the bias block's clock input and a 4-fin inverter for the
logic. In the demux bench the slicer outputs come from ideal PRBS7 sources behind a 2-fin inverter and change 20 ps
(data) and 50 ps (error) after their clock edge at the slicer.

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
     - 0.39
     - 0.08
     - 0.47
     - ps
   * - skew of ck180 from half a period
     - at most 2
     - 0.20
     - 0.27
     - 0.17
     - ps
   * - clkbuf power
     - at most 1.5 (tt)
     - 0.143
     - 0.132
     - 0.159
     - mW
   * - div power
     -
     - 0.042
     - 0.037
     - 0.049
     - mW
   * - demux4 power, busier cell
     - at most 0.8 (tt)
     - 0.072
     - 0.065
     - 0.086
     - mW
   * - valid window around the capture edge, worst run
     - at least 150
     - 496
     - 494
     - 497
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

The demux bench starts the divider in each of its four states with .ic on its flip-flops, and once more from
rstb released 0.46 ns into the run. Every run finds the right din order. The four states give word offsets of
8, 6, 4 and 2 bits against the sent pattern, because each state is the counter one ck0 period further on, and the
run from rstb lands on offset 20 at every corner. The runs take a largest time step of 2 ps; at tt the window,
setup and hold moved by 0.4 ps at most against the 1 ps runs of the CI run at c0fe02c (signoff sim of the demux
bench at tt, schematic, revision 7a94a8e).

5. Notes
========

The error outputs of demux4 are named eq0 to eq3. They netlist as ordinary ports and the assembly connects them
to err0 to err7, so no net named eq appears anywhere, and a deck that probes eq0 to eq3 directly simulates
without trouble.

The slicer clock tails are capacitors in both benches. The slicer cell can replace them once its ports are
stable, at the cost of biasing its inputs in the bench.
