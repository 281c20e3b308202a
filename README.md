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

Every figure below comes from the schematic: xschem leaf cells on the ASAP7 models, with ideal resistors and
capacitors scaled by corner and estimated wire loads. None comes from the link model, which is not written yet,
and nothing is drawn, so none comes from an extracted layout. The lane figures are from a whole `make test` on a
clean clone of revision ab50857 with an empty HOME (marked CI, 92 minutes), which met every lane row at every
corner and ended in SIGNOFF FAIL only because the delay bench ran past its 10-minute allowance at tt −10 °C
beside the lane runs; the allowance is now 30 minutes, and no whole run has been made since. The block figures
are from the same command at revision d26653b.

The lane carries PRBS7 at 16 Gb/s through the 14 dB channel and pads and every block of the slice on
transistors. The table gives its figures; doc/plots/eye_tt.png (drawn by `make lane` from a run with the same
figures) shows the eye at tt, and doc/plots/eye_ss.png the eye at ss from the CI run at d26653b.

| lane figure (CI) | tt | ss | ff | ss, wire loads doubled | limit |
|---|---|---|---|---|---|
| bit errors over 127 checked bits (207 simulated) | 0 | 0 | 0 | 0 | 0 |
| eye height at the slicer input (mV) | 179.05 | 140.67 | 204.26 | 130.53 | ≥ 60 at ss |
| eye width at the slicer input (UI) | 0.709 | 0.785 | 0.629 | 0.829 | ≥ 0.35 at ss |
| offset at the first checked bit (mV) | −0.43 | −0.89 | +0.23 | | |
| energy (pJ/bit) | 0.590 | 0.574 | 0.649 | | ≤ 1.6 at tt |
| CTLE, FFE with TIA, replica power (mW) | 1.47, 4.98, 2.18 | 1.21, 4.99, 2.26 | 1.90, 5.35, 2.15 | | |
| tap codes, pre-cursor to fourth post-cursor | −3, 15, −4, 3, −2 | −4, 15, 0, 0, 1 | −2, 15, −5, 3, −2 | | |
| bench run time under the load of CI (minutes) | 66.5 | 59.8 | 78.8 | 57.3 | |

The table below gives the main block figures at each corner, from the CI run at d26653b.

| block figure | tt | ss | ff | limit |
|---|---|---|---|---|
| channel SDD21 loss at 8 GHz, pads excluded (dB) | 14.002 | | | 13.9 to 14.1 |
| CTLE peaking at 8 GHz, code 7 (dB) | 8.94 | 8.57 | 8.39 | ≥ 8 |
| CTLE DC gain (dB) | −6.98 | −7.30 | −6.81 | −8 to −6 |
| CTLE least V_ds − V_dsat at 0.65 Vppd in (mV) | −14.1 | −22.9 | +3.8 | ≥ 50, unmet |
| CTLE and FFE boost at 8 GHz, maximum codes (dB) | | 17.55 | | ≥ 12 |
| tap delay at code 0, worst temperature and wire load (ps) | 42.6 | 38.7 | 47.3 | ≤ 50 |
| tap delay at code 63, worst temperature and wire load (ps) | 79.5 | 76.4 | 83.3 | ≥ 75 |
| largest tap delay step (ps) | 0.75 | 0.76 | 0.73 | ≤ 1.5 |
| TIA bandwidth with five taps (GHz) | 23.2 | 18.3 | 28.1 | > 10 |
| slicer offset σ, 100 fixed seeds (mV) | 2.40 | 2.22 | 2.29 | ≤ 6 |
| slicer resolve time, 5 mV (ps) | 26.8 | 32.4 | 21.8 | ≤ 40 at ss |
| edac threshold full scale (mV) | 544 | 448 | 637 | ≥ 390 |
| demultiplexer valid window (ps) | 496 | 494 | 497 | ≥ 150 |
| bias settling from zero current (ns) | 105 | 117 | 72 | ≤ 1000 |
| replica lock error (ps) | −9.75 | no lock | −11.0 | ±1.3, unmet |

The delay benches bias the cells from an ideal constant-gm stand-in rather than the bias cell, and several
block benches load their outputs with capacitors standing in for the next cell. Both are listed in
signoff/pending with every other unmet row and unbuilt part. The logic, the link model, the drift runs, the
OpenROAD flow and the four planted faults are not built yet. Until the logic and the model exist, the lane bench
finds its own delay code, tap codes and clock phase from runs of its own at the corner, as the lane note
(Transistor lane bench and slice assembly, section 2) describes. A lane run of 207 bits proves no low error rate.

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
bench reads (tests/cases/model_*.json), and `make corners-crossed` runs the block benches at the crossed corners
outside CI (doc/corners.rst). CI runs .ci/run, which checks the tools and calls `make test`.

## 4. Tools

The project needs the machine's ngspice 45 with the ASAP7 BSIM-CMG models under $PDK_ROOT/asap7, xschem, Icarus
Verilog 13, Yosys with read_slang, Python 3 with NumPy, SciPy, scikit-rf, matplotlib, pytest and cocotb 2
(installed by `make deps`), and `signoff`, the sign-off command. `signoff run signoff/freda.toml` runs every bench of the project at the typical, slow and fast corners
and holds each figure to the locked limits in signoff/freda.limits.toml. Its last line decides: only SIGNOFF PASS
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
| tb/ | the cocotb logic bench, its bring-up runner and the Icarus reset test |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, with tests/cases (inputs written here, the model tables among them), tests/fixtures (inputs taken from elsewhere) and tests/faults (planted faults) |
| doc/ | datasheet notes, the design review table, design failure notes and plots |
