SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS) --no-print-directory

export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/src
VENV := .venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

# the lists come from the package, read with the system python before the venv exists
NAMES := PYTHONPATH=src python3 -m fanlight.names
TABLE_NAMES := $(shell $(NAMES) tables)
BLOCKS := $(shell $(NAMES) blocks)
LAID_OUT := $(shell $(NAMES) laid-out)
SIZED := $(shell $(NAMES) sized)
$(if $(and $(TABLE_NAMES),$(BLOCKS),$(LAID_OUT),$(SIZED)),,$(error make: python3 -m fanlight.names did not list the tables and blocks))
leaf_gds = $(patsubst %,build/gds/cells/%.gds,$(shell $(NAMES) cells $(1)))

SETTINGS := inputs/settings.toml
RESONATOR := inputs/resonator.toml
GMID ?= build/gmid
TABLES := $(TABLE_NAMES:%=$(GMID)/%.npz)
SOURCES := $(shell find src/fanlight -name '*.py' -o -name '*.j2')
# what a sizer reads, so that a change elsewhere, a template say, does not search again
SIZER_SOURCES := $(addprefix src/fanlight/,gmid/lookup.py gmid/tables.py kit.py limits.py calibrate.py inputs.py \
    resonator.py names.py errors.py files.py ngspice.py network.py feedback_bank/plan.py)
sizer_sources = $(filter-out %/netlist.py %/search_rate.py %/devices.py,$(wildcard src/fanlight/$(1)/*.py)) $(SIZER_SOURCES)
LIMITS := signoff/frontend.limits.toml
PARASITICS := inputs/parasitics.toml
SIZES := $(SIZED:%=build/sizing/%.json)
BENCH_BIAS := $(SIZED:%=build/benches/%.inc)
NETLISTS := $(foreach block,$(BLOCKS),build/netlist/$(block).spice build/netlist/$(block).cdl)
# leaf cells that are signed off on their own before their block is assembled
SIGNED := integrator_amp
LEFS := $(LAID_OUT:%=build/lef/%.lef) $(SIGNED:%=build/lef/%.lef)
GDS := $(LAID_OUT:%=build/gds/%.gds)
SIZED_CELLS := $(foreach block,$(SIZED),$(call leaf_gds,$(block)))
sizes_of = $(filter build/sizing/$(1).json,$(SIZES))
TOOLS := ngspice:ngspice klayout:klayout magic:magic netgen:netgen-lvs

stage = start=$$(date +%s); status=0; $(2) || status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all tables resonator size gds devices netlist lef klvs views calibrate check-calibration compare crossings test \
    pytest signoff bench-tables bench-lookup bench-size tools clean

all: tables resonator size gds netlist lef

tables: $(TABLES)
resonator: build/benches/resonator.inc
size: $(SIZES)
gds: $(GDS) $(SIZED_CELLS)
netlist: $(NETLISTS)
lef: $(LEFS)

# set-up
$(READY): pyproject.toml
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

tools:
	@status=0; \
	for pair in $(TOOLS); do \
	    command -v $${pair%%:*} >/dev/null || { echo "make: $${pair%%:*} is not on PATH; install the Debian package $${pair#*:}" >&2; status=1; }; \
	done; \
	[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "make: no ihp-sg13g2 kit at $(PDK_ROOT)/ihp-sg13g2; set PDK_ROOT" >&2; status=1; }; \
	$(KLAYOUT_PYTHON) -c 'import klayout.db' 2>/dev/null || { echo "make: $(KLAYOUT_PYTHON) cannot import klayout.db; set PYTHON_EXE to a Python with the klayout module" >&2; status=1; }; \
	exit $$status

# one ngspice process per table; the text it writes is turned into npz and deleted
$(GMID)/%.npz: src/fanlight/gmid/tables.py src/fanlight/kit.py src/fanlight/ngspice.py src/fanlight/names.py | $(READY) tools
	$(PYTHON) -m fanlight.gmid.tables $* --out $(GMID)

build/benches/resonator.inc: $(SOURCES) $(RESONATOR) | $(READY)
	$(PYTHON) -m fanlight.resonator --resonator $(RESONATOR) --out $@

build/gds/cells/%.gds: $(SOURCES) $(SETTINGS) | $(READY) tools
	$(PYTHON) -m fanlight.layout.cell $* --settings $(SETTINGS) --out $@

# the cells of a sized block are drawn from its sizes
define sized_cells
build/gds/cells/$(1)_%.gds: $(SOURCES) $(SETTINGS) build/sizing/$(1).json | $(READY) tools
	$(PYTHON) -m fanlight.layout.cell $(1)_$$* --settings $(SETTINGS) --sizes build/sizing/$(1).json --out $$@
endef
$(foreach block,$(SIZED),$(eval $(call sized_cells,$(block))))

# every transistor of the integrator alone, for signoff run tests/cases/devices/signoff.toml --only drc,lvs
devices: build/sizing/integrator.json | $(READY)
	$(PYTHON) -m fanlight.integrator.devices --sizes $< --out build/devices

build/gds/%.gds: $$(call leaf_gds,$$*) $(SOURCES) $(SETTINGS) | $(READY) tools
	mkdir -p build/gds
	$(PYTHON) -m fanlight.layout $* --settings $(SETTINGS) --cells build/gds/cells --out $@ > build/gds/$*.map

# a sizer searches over every locked corner and writes the sizes and the bias of the benches
build/sizing/%.json build/benches/%.inc: $$(call sizer_sources,$$*) $(SETTINGS) $(RESONATOR) $(LIMITS) $(PARASITICS) \
    $(TABLES) | $(READY)
	mkdir -p build/sizing
	$(PYTHON) -m fanlight.$*.sizer --out build/sizing/$*.json --bench build/benches/$*.inc | tee build/sizing/$*.report

build/netlist/%.spice build/netlist/%.cdl: $(SOURCES) $(SETTINGS) $$(call sizes_of,$$*) | $(READY)
	$(PYTHON) -m fanlight.netlist $* --settings $(SETTINGS) $(addprefix --sizes ,$(call sizes_of,$*)) --out build/netlist

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice | $(READY)
	$(PYTHON) -m fanlight.layout.lef --gds $< --cell $* --netlist build/netlist/$*.spice --out $@

build/lef/integrator_%.lef: build/gds/cells/integrator_%.gds build/netlist/integrator.spice | $(READY)
	$(PYTHON) -m fanlight.layout.lef --gds $< --cell integrator_$* --netlist build/netlist/integrator.spice --out $@

# run_lvs.py exits 0 on a mismatch, so only the module's own verdict from the summary makes the pass file
define kit_lvs
	rm -rf build/klvs/$(1) $@
	$(PYTHON) -m fanlight.klvs --lvs $(PDK_LVS) --python $(KLAYOUT_PYTHON) --layout $< \
	    --netlist $(2) --cell $(1) --run-dir build/klvs/$(1) --verdict $@
	[ "$$(cat $@)" = PASS ] || { echo "klvs $(1): no PASS verdict in $@" >&2; rm -f $@; exit 1; }
endef

build/klvs/%.pass: build/gds/%.gds netlist/%.cdl | $(READY) tools
	$(call kit_lvs,$*,netlist/$*.cdl)

build/klvs/integrator_%.pass: build/gds/cells/integrator_%.gds netlist/integrator.cdl | $(READY) tools
	$(call kit_lvs,integrator_$*,netlist/integrator.cdl)

klvs: $(LAID_OUT:%=build/klvs/%.pass) $(SIGNED:%=build/klvs/%.pass)

# the extracted bank's parasitics are committed, so that the sizer reads what was signed off
calibrate: build/gds/feedback_bank.gds | $(READY)
	$(PYTHON) -m fanlight.calibrate --out inputs/parasitics.toml

check-calibration: build/gds/feedback_bank.gds | $(READY)
	$(PYTHON) -m fanlight.calibrate --out inputs/parasitics.toml --check

# the committed views are copied from build/ only on request, so that [[rebuilt]] can catch a stale one
views: $(NETLISTS) $(LEFS) build/benches/resonator.inc $(BENCH_BIAS)
	cp $(NETLISTS) netlist/
	cp $(LEFS) lef/
	cp build/benches/resonator.inc $(BENCH_BIAS) benches/

# the sizer's predictions beside what the last signoff run measured
compare: $(SIZES) | $(READY)
	for sizes in $(SIZES); do \
	    $(PYTHON) -m fanlight.compare --sizes $$sizes --values build/signoff/frontend/spec/values.csv; \
	done

# every crossing of the ranges, outside CI; the report is committed
crossings: $(BLOCKS:%=build/netlist/%.spice) build/benches/resonator.inc $(BENCH_BIAS) $(wildcard benches/*.sp) \
    $(wildcard benches/*.inc) signoff/frontend.toml $(LIMITS) | $(READY) tools
	$(PYTHON) -m fanlight.crossings --config signoff/frontend.toml --out doc/crossings.rst --jobs $(JOBS) \
	    --run-dir build/crossings

# the kit's LVS in the tests runs under the same Python as make klvs
pytest: | $(READY) tools
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q

signoff:
	signoff run signoff/frontend.toml
	signoff run signoff/bandpass.toml

bench-tables: | $(READY) tools
	$(PYTHON) -m fanlight.gmid.throughput --jobs $(JOBS)

bench-lookup: $(GMID)/tt_27.npz $(GMID)/ss_85.npz | $(READY)
	$(PYTHON) -m fanlight.gmid.lookup_rate --queries 10000 --corners tt_27,ss_85 --folder $(GMID)

# the sizer as a whole process, into a folder of its own, so that build/sizing is left alone
bench-size: $(TABLES) | $(READY)
	$(PYTHON) -m fanlight.integrator.search_rate --runs $(or $(RUNS),1) --tables $(GMID)

test:
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH; it is the project's sign-off command" >&2; exit 1; }
	@$(call stage,python-packages,$(MAKE) $(READY) tools)
	@$(call stage,tables,$(MAKE) tables)
	@$(call stage,flow,$(MAKE) all)
	@$(call stage,pytest,$(MAKE) pytest)
	@$(call stage,klvs,$(MAKE) klvs)
	@$(call stage,calibration,$(MAKE) check-calibration)
	@$(call stage,signoff-frontend,signoff run signoff/frontend.toml)
	@$(call stage,compare,$(MAKE) compare)
	@$(call stage,signoff-bandpass,signoff run signoff/bandpass.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
