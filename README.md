# FREDA

FREDA is a 16 Gb/s NRZ receive slice for the host-facing electrical input of an optical module, on ASAP7
low-threshold FinFETs at 0.7 V ±5 % over −10 to 110 °C. It serves the module side of a chip-to-module link with no
back channel: the host transmitter keeps a fixed 2 dB de-emphasis and the slice equalises on its own with one
source-degenerated CTLE and a five-tap inductor-less analog FFE. The FFE delay line is made of inverter
transconductors tuned by switched capacitors and current starving, and the tap currents are summed in an inverter
TIA. Two StrongARM data slicers and two error slicers sample at half rate, two transistor 1:4 demultiplexers bring
the bits to 2 GHz, and a replica of two delay cells with a sampling phase detector sets the tap delay.

## 1. Block diagram

```
 bench TX  PRBS7, 2 dB de-emphasis      host trace + connector
 [source]--+--[RLGC ladder, 14 dB @ 8 GHz]--+--[rx_term]--[ctle]--||--+----------------- tap0 (pre) --+
         150 fF                           150 fF  100 ohm, AC  3-bit     +-[dcell]-+-- tap1 (main) ---+
                                                                        +-[dcell]-+-- tap2 ----------+--[tia]--> y
 bench 8 GHz clock --[clkbuf]-- ck0, ck180 --[div]-- ck4, ck2g          +-[dcell]-+-- tap3 ----------+
                                                                        +-[dcell]---- tap4 ----------+
 replica   ck4 --[rep_in]--[dcell]--[dcell]--[PD on ck4 edges]--> vote
 bias      constant-gm loop with a switched-capacitor resistor on ck2g --> delay line and replica
 y --> 2 data + 2 error slicers on ck0, ck180 (threshold from edac) --> 2 x demux4 --> 8 + 8 bits at 2 GHz
```

## 2. Results

The transistor figures below come from the schematic: xschem leaf cells on the ASAP7 models, with ideal resistors
and capacitors scaled by corner and estimated wire loads. Nothing is drawn, so none comes from an extracted layout.
The model figures come from the NumPy link model, fitted at each corner from block runs of the same bench, and are
marked as such. The lane, model and block tables come from one whole `.ci/run` on a clean clone of revision
cdaf2b7 with an empty HOME (marked CI cdaf2b7), which took 38.6 minutes and 241.1 CPU minutes on 8 cores and
ended in SIGNOFF OPEN (section 2.2).

The lane carries PRBS7 at 16 Gb/s through the 14 dB channel and pads and every block of the slice on
transistors, on the codes that the logic found when it brought the model up at the same corner. The table gives
its figures.

| lane figure (CI cdaf2b7, schematic) | tt | ss | ff | ss, doubled wire loads | limit |
|---|---|---|---|---|---|
| bit errors over 127 checked bits (183 simulated) | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | 257.26 | 131.75 | 298.16 | 153.67 | ≥ 60 at ss |
| eye width at the slicer input (UI) | 0.797 | 0.835 | 0.718 | 0.826 | ≥ 0.35 at ss |
| model eye at the same codes (mV, model) | 264.14 | 137.21 | 294.92 | 158.68 | |
| model_error_pct | 2.7 | 4.1 | 1.1 | 3.3 | ≤ 20 |
| eye centre less the model's (ps) | 7.81 | 16.48 | 6.23 | 9.77 | |
| delay a cell of the data on the line, data_delay_ps (ps) | 59.12 | 58.45 | 58.64 | 58.51 | |
| line swing at the line input and the cell 1 output (mVppd) | 315.6, 270.5 | 323.3, 231.9 | 288.4, 268.3 | 323.1, 233.4 | |
| offset at the first checked bit (mV) | −4.66 | −2.69 | −5.74 | −2.49 | |
| slicer kickback at the TIA output, at the sampling instants and at its peak (mV) | 0.92, 17.00 | 0.06, 9.24 | 2.30, 29.29 | 0.07, 9.66 | |
| energy (pJ/bit) | 0.593 | 0.627 | 0.659 | 0.627 | ≤ 1.6 at tt |
| CTLE, FFE with TIA, replica power (mW) | 1.18, 5.19, 2.26 | 0.97, 5.68, 2.61 | 1.51, 5.72, 2.29 | 0.97, 5.68, 2.61 | |
| CTLE code, delay code, tap codes 0 to 4, error threshold code | 5, 20, (−2, 15, −1, 1, 0), 8 | 5, 20, (−3, 15, −2, 0, 2), 7 | 5, 18, (−2, 15, 0, 1, 1), 8 | 5, 17, (−2, 15, −2, 0, 1), 8 | |
| bench run time in the whole run, one ngspice run at a time (minutes) | 24.9 | 24.5 | 27.1 | 23.3 | |

Against the whole run of revision 9ada320 on the same machine, the logic's tap codes at tt and ff moved by one
step, because the sign-sign loops end between neighbouring codes and the model's tables moved by hundredths of a
millivolt when the line data runs took their sources without breakpoints (lane note, section 1). The transistor
eye at tt went from 246.82 mV and 0.843 UI to the figures above, and at ff from 278.51 mV to 298.16 mV.
The model now passes the data through the CTLE's and the cells' saturations fitted from block runs (model note,
sections 1.2 and 5), and the logic chose CTLE code 5 at every corner on it, where it chose 7, 6 and 7 on the linear
model; the transistor eye went from 155.5, 89.1 and 291.1 mV (CI at 548a79e) to the figures above, and the model
stays within 4.3 % of it. The line's transients now run at a 2 ps largest step, which moved the model's fitted
delays by hundredths of a picosecond; that alone moved the logic's delay code at tt and with doubled wire loads,
and some tap codes, by one step against the CI run at c0fe02c, because the bang-bang loops end between
neighbouring codes. The delay loop locks the replica at its own stimulus, whose excess delay is about twice the
data's, so the data see 58.4 to 59.1 ps a cell at the locked code (replica_lock, pending). The kickback figure
at its peak is above the slicer's 5 mV budget (lane_kickback_budget, pending).

The model bench fits the model at each corner and closes the logic on it. Its figures are estimates that assume
the noise from .noise of the chain at the adapted codes and 10 mUI rms of random jitter, with the slicer's and the
taps' offsets at ±3σ from 12 fixed seeds each.

| model figure (CI cdaf2b7, model) | tt | ss | ff | limit |
|---|---|---|---|---|
| margin at 1e-12 (mV) | 179.0 | 68.7 | 198.3 | ≥ 25, stretch |
| margin at 1e-12 (UI) | 0.616 | 0.514 | 0.618 | ≥ 0.2, stretch |
| bring-up to READY with the logic (µs) | 9.60 | 7.52 | 7.44 | ≤ 100, stretch |
| deterministic PRBS7 eye (mV, UI) | 264.1, 0.816 | 137.2, 0.793 | 294.9, 0.849 | ≥ 90, ≥ 0.40 at ss |
| worst tap peak time against k × 62.5 ps (UI) | 0.375 | 0.528 | 0.347 | |
| slicer offset σ, taps' offset σ (mV) | 2.20, 5.70 | 2.43, 4.61 | 2.35, 7.04 | |

The tap peak times move with the locked data delay, which in the CI run at 8fe43b2 lay 5.0 to 7.9 ps a cell short
of 62.5 ps in the model (its line data run at the delay bench's 0.27 Vppd) and 3.4 to 4.1 ps short on the schematic,
so drift_delay (pending) already fails at a fixed supply and temperature.

The logic bench runs 16 cases of the RTL in cocotb on Icarus around the model's word-level plant, on the tables in
tests/cases, and all pass (CI cdaf2b7). The reset test finds no unknown bit among 700 output bits checked after
reset (CI cdaf2b7).

The table below gives the main block figures at each corner from the same CI run.

| block figure (CI cdaf2b7, schematic) | tt | ss | ff | limit |
|---|---|---|---|---|
| channel SDD21 loss at 8 GHz, pads excluded (dB) | 14.002 | | | 13.9 to 14.1 |
| CTLE peaking at 8 GHz, code 7 (dB) | 10.49 | 9.48 | 10.73 | ≥ 8 |
| CTLE DC gain (dB) | −6.89 | −7.41 | −6.62 | −8 to −6 |
| CTLE least V_ds − V_dsat at 0.65 Vppd in (mV) | 95.0 | 73.1 | 116.8 | ≥ 50 |
| CTLE and FFE boost at 8 GHz, maximum codes (dB) | | 17.11 | | ≥ 12 |
| tap delay at code 0, worst temperature and wire load (ps) | 48.28 | 47.13 | 48.85 | ≤ 50 |
| tap delay at code 63, worst temperature and wire load (ps) | 78.34 | 80.75 | 76.57 | ≥ 75 |
| largest tap delay step (ps) | 0.72 | 0.79 | 0.66 | ≤ 1.5 |
| slicer offset σ, 100 fixed seeds (mV) | 2.40 | 2.22 | 2.29 | ≤ 6 |
| replica lock error against the data's delay (ps a cell) | 1.79 | 0.49 | 4.47 | within ±0.5 |
| TIA bandwidth, least over corners (GHz) | | 18.3 | | ≥ 10 |

The delay figures take the small-signal delay plus the excess at the line's data swing, interpolated from
transients at codes 0, 32 and 63, with the cells fed from the bias cell. In the slice, fed by the CTLE from the
channel, the longest cell at code 0 and −10 °C (cell 1) takes 52.74, 50.41 and 54.75 ps at tt, ss and ff, so
delay_low is missed there (dcell_slice_low, pending), and the shortest cell at code 63 and 110 °C takes 80.81,
86.53 and 77.38 ps (signoff sim of the slice delay benches at 6c63fa0, schematic; delay cell note, section 5). The other block figures (TIA, slicer,
clocks, demultiplexer, bias, replica) are in the notes of their blocks. A lane run of 183 bits proves no low error
rate. Every unmet row and unbuilt part is listed in signoff/pending.

Four crossed corners separate process, supply, temperature and passives (corners note). The benches that once
failed at one of them (clocks and demux at slow and cold with low supply, the boost search there and at fast with
slow passives, the replica's start at fast and hot with low supply) run at all four in CI in signoff/crossed.toml,
and hold their rows there on the schematic (corners note, section 2). Each failure was the solver's or the
bench's, shown by a power-up run from 0 V, and each bench now starts from a power-up or bounds its search by count
(corners note, section 3).

### 2.1 The logic on the kit

The logic goes through the stock OpenROAD flow for asap7 (flow/, `make flow`) and is timed with a 5 % derate
at the kit's slow and fast Liberty corners, each loaded alone. The figures below come from the flow bench in the
whole CI run of revision c40905a (ORFS and timing on one thread, the kit's DRC in four parts, flow note
section 6), from the routed layout. They equal those of the run of f3bff0c, figure for figure.

| routed logic (CI c40905a, routed layout) | slow corner | fast corner | limit |
|---|---|---|---|
| worst setup slack (ps) | 8.5 | 260 | ≥ 0 |
| worst hold slack (ps) | 18.5 | 17.2 | ≥ 0 |
| total power, OpenSTA's default activity (mW) | 2.97 | 5.44 | |
| clocks as constrained (MHz) | 2000 and 500 | 2000 and 500 | ≥ 2000 and ≥ 500 |

The block has 1100 um² of cells in 8737 logic cells. The detailed router and the antenna check end with no
violation, but the kit's KLayout deck in flat mode reports 15,428: 8,236 inside kit cells (9 in each instance
of the register with asynchronous set and reset), 6,999 at the stock power grid's via stacks, and 193 at pin
access and short M4 jogs, so the row flow_violations is missed and listed. The deck's checks run as four
concurrent KLayout processes, each with the deck's whole layer set-up and a share of its rules, split from
the kit's own deck at run time and merged into one report. The bench took 54.0 minutes in the whole run,
26.1 of them in detailed routing and 16.8 in the DRC (34.9 when the deck ran whole in the run of f3bff0c).
The picture below was drawn by that bench in that run, and its title names the revision.

![routed logic](doc/plots/flow_layout.png)

### 2.2 Run time and CPU

Every whole run below was made on a clean clone with an empty HOME on an 8-core machine, and the time command's
user figure for .ci/run gives its CPU. The table introduces them in order.

| whole `.ci/run` | wall (min) | CPU (min) | verdict |
|---|---|---|---|
| revision 9ada320 | 49.1 | 305.0 | SIGNOFF OPEN |
| revision cdaf2b7 | 38.6 | 241.1 | SIGNOFF OPEN |
| revision f3bff0c, with the flow bench | 78.6 | 290.4 | SIGNOFF OPEN |
| revision 0541217, with the crossed configuration | 97.1 | 423.8 | SIGNOFF OPEN, crossed SIGNOFF PASS |
| revision c40905a | 84.5 | 543.2 | SIGNOFF OPEN, crossed SIGNOFF PASS |

In the run of c40905a the flow bench started with the lane's three corners at the sign-off's first minute
(27 minutes into the run of 0541217), the crossed configuration ran beside the locked one on two cores and
ended after 28 minutes, and the specification check took 71.6 minutes and the four faults 11.6 after it.
The benches took 488.7 CPU minutes (CPU note, doc/cpu.rst, written by `make cpu-table` from that run).

The two runs are not a side-by-side comparison, and the CPU of c40905a does not show the cuts. Decks that did
not change cost more CPU in the run of c40905a than in the run of 0541217: the lane transient at tt took
919 CPU s against 735, the kickback pair 170 against 128. The run of c40905a held up to fourteen processes on
eight cores for its first half hour (the eight sign-off runs, the four DRC parts and the crossed configuration's
two), and single benches of the same code run beside fewer others took 8 to 16 % less (the lane at tt 1,658
CPU s against 1,968, the model at tt 733 to 748 against 813). At one corner each, with the unchanged code run
beside the changed one, the cuts took the replica bench at tt from 722 to 408 CPU s, the delay bench's six tt
points from 1,061 to 786, the two delay review benches from 501 to 215, the power-up bench at ss from 782 to
549, the crossed clocks, demux and replica start at ss_cold from 666 to 463, and the model bench at tt from 920
to 733, each with the same rows. The offset bench keeps 100 slicers each behind its own tap and TIA, because
two forms with shared TIAs were tried and failed (slicer note), and at 1,230 to 1,383 CPU s a corner it is the
largest bench after the lane and the flow. The specification's aim of 30 minutes is not met (signoff/pending,
ci_time).

Under signoff every bench runs its ngspice runs one at a time, the line sweeps chain each code's operating
point from the code before, and the lane's sources play their corners without breakpoints. The four lane runs
took 38.7 to 43.2 minutes each in the run of c40905a. The split of a lane UI comes from `make lane-cost` at
cdaf2b7 (tt, 32 bits), run while OpenROAD runs of up to four threads shared the machine: 2.53 CPU s a UI for
the whole slice, of which 1.35 for the front path, 0.47 for the demultiplexers and 0.46 for the replica.

## 3. Set-up and use

Two commands do all set-up on a fresh machine. The first runs the lane at the typical corner and prints its
figures, the second builds everything from source, runs the unit tests and then the whole sign-off:

```
make lane
make test
```

`make deps` makes a virtual environment in build/venv with the Python packages in requirements.txt, and
`make netlist` netlists every leaf cell with xschem. `make lane-behavioural` runs the lane on the behavioural
views in spice/behavioural/, which is the fast view of the IP. `make logic` and `make reset` run the logic bench
and the reset test, `make model-tables` refits the model at tt, ss and ff and writes the tables that the logic
bench reads (tests/cases/model_*.json), `make lane-tables` writes those that the lane reads at tt, ss and ff
(tests/cases/lane, held to the run's own fit by the row model_table_current), `make lane-dlwire2` runs the lane alone at ss with the delay line's wire
loads doubled (CI runs it too, for the specification's reported rows at that point), and `make crossed`
runs the crossed configuration alone, `make corners-crossed` runs every block bench at the crossed corners outside
CI (doc/lane.rst, doc/corners.rst), and `make dcell-startup-sweep` powers the delay line up from 0 V over codes,
corners, temperatures, wire loads and seeds (doc/dcell.rst). `make lane-cost`
measures the lane's CPU a simulated UI at tt, split into its operating point, front path, demultiplexers and
replica, and `make cpu-table` writes the CPU note (doc/cpu.rst) from the last whole sign-off run and the last
lane-cost run. CI runs .ci/run, which checks the tools and calls `make test`.

Under signoff every bench runs its ngspice runs one at a time, because signoff gives each bench one core and
runs as many benches as there are cores, so a whole run never holds more ngspice runs than cores. Every bench
prints its CPU seconds (cpu_s) and those of its ngspice runs when it exits, and each run folder keeps a cpu.tsv
line a run. Outside signoff (make corners-crossed) the benches may use the machine.

## 4. Tools

The project needs the machine's ngspice 45 with the ASAP7 BSIM-CMG models under $PDK_ROOT/asap7, xschem, Icarus
Verilog 13, Yosys with read_slang, Python 3 with NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb 2
(installed by `make deps`), OpenROAD with the OpenROAD flow scripts for asap7 under $FLOW_HOME, KLayout with
the Python module of $PYTHON_EXE, Tcl, and `signoff`, the sign-off command. `signoff run signoff/freda.toml` runs every bench of the project at the typical, slow and fast corners
and holds each figure to the locked limits in signoff/freda.limits.toml, and `signoff run signoff/crossed.toml`
holds the benches of the crossed corners to their rows. `make test` runs both at once, the crossed one on two
cores with its report printed after the locked one's. Each ends in its own verdict line, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI
prints and which holds every row, cell and fault not yet built or met, with its reason.

## 5. Repository

The repository is laid out as follows.

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one folder each, and the project's ASAP7 device symbols (cells/asap7) |
| spice/ | SPICE assemblies above the leaf cells, and the behavioural views |
| channel/ | the host channel as an RLGC model, a scikit-rf network and an ngspice ladder |
| freda/ | the shared package of ngspice runs, measurements, deck views and the bench transmitter |
| model/ | the NumPy link model: block fits, pulse responses, statistical eye and the word-level plant |
| benches/ | ngspice benches and their Python scripts, and the model bench |
| rtl/ | the SystemVerilog logic, one module a file |
| flow/ | the logic through the stock OpenROAD flow: config.mk, constraint.sdc, the flow script and its steps |
| tb/ | the cocotb logic bench, its bring-up runner and the Icarus reset test |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with tests/cases (inputs written here, the model tables among them), tests/fixtures (inputs taken from elsewhere) and tests/faults (planted faults) |
| doc/ | datasheet notes, the design review table, design failure notes and plots |
