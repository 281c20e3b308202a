# ---------------------------------------------------------------------------
# Makefile : FREDA build, lane and test entry points
# ---------------------------------------------------------------------------
SHELL       := /bin/bash
VENV        := build/venv
PY          := $(VENV)/bin/python
CELLS       := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.sch)))))
NETLISTS    := $(foreach cell,$(CELLS),build/xschem/$(cell).spice)
XSCHEM      := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

export TMPDIR ?= /tmp

.PHONY: all deps netlist spiceinit lane lane-dlwire2 lane-behavioural lane-cost model-tables lane-tables logic reset flow corners-crossed crossed dcell-startup-sweep unit test signoff cpu-table clean
all: netlist

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------
deps: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@# project root on the venv path, so bench scripts import freda, channel and model from any folder
	$(PY) -c 'import site, sys; open(site.getsitepackages()[0] + "/freda-root.pth", "w").write(sys.argv[1] + "\n")' "$(CURDIR)"
	touch $@

# ---------------------------------------------------------------------------
# Leaf cells from xschem
# ---------------------------------------------------------------------------
netlist: $(NETLISTS) spiceinit

define netlist_rule
build/xschem/$(1).spice: cells/$(1)/$(1).sch $(wildcard cells/$(1)/*.sch cells/$(1)/*.sym) xschemrc $(wildcard cells/asap7/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $$<
	@test -s $$@ || { echo "xschem wrote no netlist for $(1)"; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call netlist_rule,$(cell))))

spiceinit: build/spice/.spiceinit
build/spice/.spiceinit:
	@mkdir -p build/spice
	printf 'set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$(PDK_ROOT)" > $@

# ---------------------------------------------------------------------------
# Lane runs
# ---------------------------------------------------------------------------
# The eye plot is generated from the run's own waveform by benches/plot_lane_eye.py. signoff sim exits
# non-zero while a row of the bench is unmeasured (model_agreement waits for the model), so the plot is drawn
# from any run that left its waveform, and the target then exits with signoff's own status.
lane: deps netlist
	status=0; signoff sim signoff/freda.toml lane --corner tt --at dlwire=1 || status=$$?; \
	$(PY) benches/plot_lane_eye.py build/signoff/freda.sim.lane/spec/lane/tt_dlwire_1.0 tt doc/plots/eye_tt.png \
	  && exit $$status

# The lane alone at ss with the delay line's wire loads doubled, which CI also runs for the reported rows there.
lane-dlwire2: deps netlist
	signoff sim signoff/freda.toml lane --corner ss --at dlwire=2

lane-behavioural: deps
	$(PY) benches/lane_behavioural.py

# CPU a simulated UI of the lane at tt, split into operating point, front path, demultiplexers and replica.
lane-cost: deps netlist
	signoff sim --out build/signoff/lane_cost signoff/freda.toml lane_cost --corner tt
	@mkdir -p build/lane_cost
	cp build/signoff/lane_cost/spec/lane_cost/tt/lane_cost.json build/lane_cost/lane_cost.json

# The logic bench reads the model's tables from tests/cases, each written by the model bench in its run
# folder. signoff sim exits non-zero while a model row is unmeasured, so the copy decides the status.
# The three corners run side by side, because under signoff each bench runs its ngspice runs one at a time.
model-tables: deps netlist
	for corner in tt ss ff; do \
	  signoff sim --out build/signoff/model_$$corner signoff/freda.toml model --corner $$corner & \
	done; wait
	for corner in tt ss ff; do \
	  cp build/signoff/model_$$corner/spec/model/$$corner/model_$$corner.json tests/cases/ || exit 1; \
	done

# The lane at tt, ss and ff trains the logic on these tables, and the model bench's row model_table_current
# holds each to that run's own fit, so they are written again whenever a block or the model changes.
lane-tables: deps netlist
	for corner in tt ss ff; do \
	  signoff sim --out build/signoff/model_$$corner signoff/freda.toml model --corner $$corner & \
	done; wait
	@mkdir -p tests/cases/lane
	for corner in tt ss ff; do \
	  cp build/signoff/model_$$corner/spec/model/$$corner/model_$$corner.json tests/cases/lane/ || exit 1; \
	done

# ---------------------------------------------------------------------------
# Logic bench and reset test
# ---------------------------------------------------------------------------
logic: deps
	signoff sim signoff/freda.toml logic --corner tt

reset: deps
	signoff sim signoff/freda.toml reset --corner tt

# ---------------------------------------------------------------------------
# Stock OpenROAD flow
# ---------------------------------------------------------------------------
# The routed logic at the slow and fast Liberty corners, one thread, as sign-off runs it. The run also
# draws doc/plots/flow_layout.png from its GDS.
flow: deps
	signoff sim signoff/freda.toml flow --corner tt

# ---------------------------------------------------------------------------
# Crossed corners
# ---------------------------------------------------------------------------
# Block benches at the crossed corners, outside CI. Results go to build/corners/results.csv and are
# recorded in doc/corners.rst. Two ngspice runs at a time.
corners-crossed: deps netlist
	$(PY) benches/corners_crossed.py --jobs 2

# The short benches that failed at a crossing, with their rows, as CI runs them after the locked corners.
crossed: deps netlist
	signoff run signoff/crossed.toml

# ---------------------------------------------------------------------------
# Delay line power-up sweep
# ---------------------------------------------------------------------------
# Power-up from 0 V at codes 0, 32 and 63 at every corner, both temperature ends and both wire loads, over
# 10 seeds and a 3 sigma skew, outside CI (about 400 transients, 6 CPU hours). CI holds ss and ff at
# -10 C with doubled wire loads at code 48. Results are recorded in doc/dcell.rst.
dcell-startup-sweep: deps netlist
	DCELL_STARTUP_CODES=0,32,63 signoff sim -j 2 --out build/signoff/dcell_startup_sweep signoff/freda.toml \
	  dcell_startup --corner tt,ss,ff --at temp=-10,110 --at dlwire=1,2

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
unit: deps netlist
	$(PY) -m pytest -q tests

signoff: deps netlist
	signoff run signoff/freda.toml
	signoff run signoff/crossed.toml

# CPU table of the last whole sign-off run in doc/cpu.rst, with the split of a lane UI from the last
# make lane-cost where it has been run.
LANE_COST ?= build/lane_cost/lane_cost.json
cpu-table: deps
	$(PY) benches/cpu_table.py build/signoff/freda --out doc/cpu.rst $(if $(wildcard $(LANE_COST)),--lane-cost $(LANE_COST))

# The crossed configuration runs beside the locked one on two cores. It keeps the normal priority, because
# its benches' allowances are wall minutes, which a starved run at the lowest priority would overrun while
# the locked run holds every core. Its report is printed after the locked run's, so the last line is still
# a verdict.
CROSSED_LOG := build/signoff-crossed.log
test: deps netlist
	$(PY) -m pytest -q tests
	cat signoff/pending
	@mkdir -p build
	signoff run signoff/crossed.toml -j 2 > $(CROSSED_LOG) 2>&1 & crossed=$$!; \
	status=0; signoff run signoff/freda.toml || status=$$?; \
	crossed_status=0; wait $$crossed || crossed_status=$$?; \
	echo "---- signoff run signoff/crossed.toml (beside the locked run) ----"; cat $(CROSSED_LOG); \
	[ $$status -eq 0 ] && [ $$crossed_status -eq 0 ]

clean:
	rm -rf build
