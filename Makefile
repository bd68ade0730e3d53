SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
ROOT := $(CURDIR)
XSCHEMRC := $(ROOT)/xschem/xschemrc
TCLSH ?= tclsh
CORNER ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout extract layout-png venv test check-pump loop osc model noise main typical-params icp-table crossings clean

all: netlists

# NETLISTS
# xschem comments out the top cell's .subckt lines, so they are restored here
# to let a plain deck include the file.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(ROOT)/build/xschem --netlist_filename $*.spice.tmp $< >/dev/null
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*.spice.tmp > $@
	rm -f build/xschem/$*.spice.tmp
	grep -q '^\.subckt $* ' $@

# ring_core places delay_cell
build/xschem/ring_core.spice: xschem/delay_cell.sch xschem/delay_cell.sym

# LAYOUT
# Each script runs in Magic with its log beside its output, which must end its DRC at zero.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
define magic_layout
magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl > build/layout/$(1).log 2>&1 \
  || { tail -n 20 build/layout/$(1).log; exit 1; }
grep -q '^drc 0$$' build/layout/$(1).log || { grep -A20 '^drc' build/layout/$(1).log; exit 1; }
endef

layout: build/layout/delay_cell.mag build/xschem/ring_core.spice

build/layout/delay_cell.mag: layout/delay_cell.tcl
	@mkdir -p build/layout
	$(call magic_layout,delay_cell)

# The ring core reads the cell's GDS and writes its own GDS and .mag beside it.
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl build/layout/delay_cell.mag
	$(call magic_layout,ring_core)

# EXTRACTION
# signoff's extraction of the ring core keeps every finger and unit as a device of its own (about
# 3,000), which slows each simulation several times over, so parallel devices are merged into one
# of m units before the benches read it. Resistors pass as extracted, and so do capacitors but
# for those under 0.1 fF; dummies tied off to one rail are left out (scripts/merge_parallel.tcl).
extract: build/extracted/ring_core_merged.spice

build/extracted/ring_core_merged.spice: build/layout/ring_core.gds build/xschem/ring_core.spice layout/extract.toml scripts/merge_parallel.tcl
	signoff extract layout/extract.toml ring_core
	$(TCLSH) scripts/merge_parallel.tcl build/extracted/ring_core.spice $@

# The layout picture is drawn from the GDS with KLayout's Python module ($(PYTHON_EXE)).
layout-png: doc/plots/ring_core_layout.png

doc/plots/ring_core_layout.png: scripts/layout_png.py build/layout/ring_core.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ring_core.gds $@

# PYTHON
# The model, the logic bench and the plots run in a virtual environment under build/, made from
# requirements.txt, so that nothing is installed for the user.
VENV := build/venv
PYTHON := $(ROOT)/$(VENV)/bin/python

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# BENCHES
# signoff/pll.toml names the ring core's merged extraction, so every bench needs the layout too.
BENCH_INPUTS := netlists extract

loop: $(BENCH_INPUTS)
	signoff sim signoff/pll.toml loop --corner $(CORNER)

osc: $(BENCH_INPUTS)
	signoff sim signoff/pll.toml osc --corner $(CORNER)

# The tuning curves, the lock transient, the model against it and the phase noise at typical, drawn
# from the osc, loop and noise benches' run folders. The benches run side by side, as many at once
# as the cores that nproc sees (at most three), and the plots wait for all of them. signoff sim
# exits 1 when a row is missed, which must not stop the plots, so its status is printed. A bench
# that printed no figure at all stops the job with its log, before the plots.
SIM := build/signoff
MAIN_BENCHES := osc loop noise
MAIN_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 3 ? n : 3 )))
.PHONY: $(addprefix main-,$(MAIN_BENCHES))

main: $(BENCH_INPUTS) venv
	$(MAKE) --no-print-directory -j$(MAIN_JOBS) $(addprefix main-,$(MAIN_BENCHES))
	$(PYTHON) scripts/plots.py $(SIM)/pll.sim.osc/spec/osc/tt $(SIM)/pll.sim.loop/spec/loop/tt doc/plots
	$(PYTHON) scripts/plots.py phase-noise $(SIM)/pll.sim.noise/spec/noise/tt doc/plots/phase_noise.png

# Each bench's output goes to its own log, printed once the bench ends, so that runs side by side do
# not interleave.
$(addprefix main-,$(MAIN_BENCHES)): main-%:
	@mkdir -p $(SIM)
	@echo "$* bench at tt started, log in $(SIM)/main-$*.log"
	@signoff sim signoff/pll.toml $* --corner tt > $(SIM)/main-$*.log 2>&1 \
	  || echo "$* bench: a row is missed or open" >> $(SIM)/main-$*.log
	@cat $(SIM)/main-$*.log
	@run=$(SIM)/pll.sim.$*/spec/$*/tt; \
	  grep -Eq '^[A-Za-z0-9_]+ = [-+]?[0-9.]' $$run/command.log 2>/dev/null || { \
	    echo "$* bench gave no figure, so the main job stops here (log: $$run/command.log):" >&2; \
	    tail -n 20 $$run/command.log >&2 2>/dev/null || echo "no log at $$run/command.log" >&2; \
	    exit 1; }

model: $(BENCH_INPUTS) venv
	signoff sim signoff/pll.toml model --corner $(CORNER)

noise: $(BENCH_INPUTS) venv
	signoff sim signoff/pll.toml noise --corner $(CORNER)

# The logic bench runs around the typical model, whose parameters come from the model bench at tt
typical-params: $(BENCH_INPUTS) venv
	signoff sim signoff/pll.toml model --corner tt || echo "model bench: a row is missed or open"
	$(PYTHON) scripts/typical_params.py $(SIM)/pll.sim.model/spec/model/tt model/typical_params.json

# PUMP TABLE
# pll_icp's gain rows from the osc bench's tuning table at tt. The table must come from the ring as
# it will be built, so retake it whenever the ring or its extraction changes.
icp-table: $(BENCH_INPUTS)
	signoff sim signoff/pll.toml osc --corner tt || echo "osc bench: a row is missed or open"
	$(TCLSH) scripts/icp_table.tcl $(SIM)/pll.sim.osc/spec/osc/tt rtl/pll_icp.sv

block-%: $(BENCH_INPUTS)
	signoff sim signoff/pll.toml $* --corner $(CORNER)

# CROSSINGS
# Each block bench and the osc, loop, pump and model benches once at the crossings of the specification's
# ranges, outside CI, from the typical run that signoff writes. ONLY narrows the run to some
# benches or corners, and JOBS runs that many at once (one by default).
crossings: $(BENCH_INPUTS) venv
	$(TCLSH) scripts/crossings.tcl $(if $(JOBS),-jobs $(JOBS)) $(ONLY)

# PUMP STEERING
# Every branch of the pump's schematic at tt, idle and with UP or DN held. Prints "pump steering
# fails" for a branch that leaks or misses its units, and exits 2 when it cannot run.
check-pump: netlists
	$(TCLSH) scripts/pump_check.tcl build/xschem/cp.spice build/pump_check

# TESTS
# The tests run the pump check on the built schematics.
test: venv netlists
	$(TCLSH) tests/all.tcl

clean:
	rm -rf build
