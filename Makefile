PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all requirements gmid logic layout implants wires model chain drift plots test pytest signoff clean

all: requirements gmid logic layout model

# the Python packages that the tools and benches import, once for each change of requirements.txt
requirements: build/.requirements

build/.requirements: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py build/.requirements
	$(PYTHON) tools/gmid.py build/gmid
	touch $@

logic: build/logic/hawkecho_logic.so

build/logic/hawkecho_logic.so: rtl/hawkecho_logic.v rtl/trim_engine.sv
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && $(NGSPICE) -b $(VLNGGEN) ../../rtl/hawkecho_logic.v ../../rtl/trim_engine.sv
	test -f $@

BLOCKS := core postamp bias detector
GDS := $(foreach block,$(BLOCKS),build/gds/hawkecho_$(block).gds)

layout: $(GDS) build/gds/hawkecho.gds build/lef/hawkecho.lef

build/gds/hawkecho_%.gds: layout/%.py layout/devices.py layout/passives.py build/.requirements
	mkdir -p build/gds
	$(PYTHON) $< $@

build/gds/hawkecho_core.gds: layout/frontend.py layout/injector_array.py layout/quadrature.py

build/gds/hawkecho.gds: layout/hawkecho.py $(wildcard layout/*.py) build/.requirements
	mkdir -p build/gds
	$(PYTHON) layout/hawkecho.py $@

# Magic writes the abstract from the GDS: every pin's wire as its port, the rest as obstruction
build/lef/hawkecho.lef: build/gds/hawkecho.gds tools/lef.tcl
	mkdir -p build/lef
	GDS=$< LEF=$@ CELL=hawkecho magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc tools/lef.tcl > build/lef/magic.log 2>&1 || { tail -20 build/lef/magic.log; exit 1; }
	test -s $@

# rules nsd.5a and psd.5a on every drawn cell, which the DRC decks that signoff runs leave out
implants: layout
	$(PYTHON) tools/implants.py $(GDS) build/gds/hawkecho.gds

# the top's wire loads for the benches, from the macro's extraction less the blocks' own (committed)
wires: layout
	for config in core postamp bias detector macro; do signoff extract signoff/$$config.toml || exit 1; done
	$(PYTHON) tools/wires.py build/extracted/hawkecho.spice build/extracted benches/wires.spice

model: build/model/hawkecho.osdi

build/model/hawkecho.osdi: model/hawkecho.va
	mkdir -p build/model
	openvaf $< -o $@

chain: all
	signoff sim signoff/hawkecho.toml chain --corner tt --samples 0

# temperature drift of the code shipped at 27 C, on the model, into doc/drift.md
drift: model
	$(PYTHON) tools/drift.py doc/drift.md

# datasheet plots and results table, from the last `signoff run signoff/hawkecho.toml` (make signoff)
RUN := build/signoff/hawkecho/spec
plots:
	test -f $(RUN)/values.csv || { echo "plots: run make signoff first" >&2; exit 1; }
	$(PYTHON) tools/plots.py doc/plots $(RUN)
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/hawkecho.gds doc/plots/layout.png
	$(KLAYOUT_PYTHON) tools/layout_png.py build/gds/hawkecho.gds doc/plots/layout_blocks.png 1120 0 1325 239
	$(PYTHON) tools/datasheet.py $(RUN) doc/results.md signoff/hawkecho.limits.toml signoff/hawkecho.toml

pytest: requirements
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all pytest implants signoff

clean:
	rm -rf build
