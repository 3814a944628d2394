SHELL := bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/src
PDK_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

SETTINGS := inputs/settings.toml
RESONATOR := inputs/resonator.toml
GMID ?= build/gmid
PROCESSES := tt ss ff sf fs
TEMPERATURES := 0 27 85
TABLES := $(foreach process,$(PROCESSES),$(foreach temperature,$(TEMPERATURES),$(GMID)/$(process)_$(temperature).npz))
JOBS ?= $(shell nproc)
SOURCES := $(shell find src/fanlight -name '*.py' -o -name '*.j2')
CELLS := unit_cap dummy_cap guard_ring
CELL_GDS := $(CELLS:%=build/gds/cells/%.gds)
BLOCKS := feedback_bank
NETLISTS := $(foreach block,$(BLOCKS),build/netlist/$(block).spice build/netlist/$(block).cdl)
LEFS := $(BLOCKS:%=build/lef/%.lef)
GDS := $(BLOCKS:%=build/gds/%.gds)

stage = start=$$(date +%s); status=0; $(2) || status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all tables resonator gds netlist lef klvs views test pytest signoff bench-tables clean

all: tables resonator gds netlist lef

tables: $(TABLES)
resonator: build/benches/resonator.inc
gds: $(GDS)
netlist: $(NETLISTS)
lef: $(LEFS)

# one ngspice process per table; the text it writes is turned into npz and deleted
$(GMID)/%.npz: src/fanlight/gmid/tables.py src/fanlight/kit.py
	$(PYTHON) -m fanlight.gmid.tables $* --out $(GMID)

build/benches/resonator.inc: $(SOURCES) $(RESONATOR)
	$(PYTHON) -m fanlight.resonator --resonator $(RESONATOR) --out $@

build/gds/cells/%.gds: $(SOURCES) $(SETTINGS)
	$(PYTHON) -m fanlight.layout.cells.$* --settings $(SETTINGS) --out $@

build/gds/feedback_bank.gds: $(CELL_GDS) $(SOURCES) $(SETTINGS)
	$(PYTHON) -m fanlight.layout.tiler --settings $(SETTINGS) --cells build/gds/cells --out $@ | tee build/gds/feedback_bank.map

build/netlist/%.spice build/netlist/%.cdl: $(SOURCES) $(SETTINGS)
	$(PYTHON) -m fanlight.netlist --settings $(SETTINGS) --out build/netlist

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice
	$(PYTHON) -m fanlight.layout.lef --gds $< --cell $* --netlist build/netlist/$*.spice --out $@

# run_lvs.py exits 0 on a mismatch, so the verdict is read from its summary
build/klvs/%.pass: build/gds/%.gds netlist/%.cdl
	rm -rf build/klvs/$* $@
	mkdir -p build/klvs/$*
	$(PYTHON) -m fanlight.klvs --lvs $(PDK_LVS) --python $(KLAYOUT_PYTHON) --layout $< \
	    --netlist netlist/$*.cdl --cell $* --run-dir build/klvs/$*
	touch $@

klvs: $(BLOCKS:%=build/klvs/%.pass)

# the committed views are copied from build/ only on request, so that [[rebuilt]] can catch a stale one
views: $(NETLISTS) $(LEFS) build/benches/resonator.inc
	cp $(NETLISTS) netlist/
	cp $(LEFS) lef/
	cp build/benches/resonator.inc benches/

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/frontend.toml
	signoff run signoff/bandpass.toml

bench-tables:
	$(PYTHON) -m fanlight.gmid.bench --jobs $(JOBS)

test:
	@$(call stage,tables,$(MAKE) --no-print-directory -j$(JOBS) tables)
	@$(call stage,flow,$(MAKE) --no-print-directory all)
	@$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	@$(call stage,klvs,$(MAKE) --no-print-directory klvs)
	@$(call stage,signoff-frontend,signoff run signoff/frontend.toml)
	@$(call stage,signoff-bandpass,signoff run signoff/bandpass.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
