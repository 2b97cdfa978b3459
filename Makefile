PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all netlists layout layout_png logic column flow test pytest signoff clean \
  records record_transfer record_temperature record_calibration datasheet

all: netlists layout logic

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@

# the OTA's subcircuit is written into the amplifier's netlist
build/cds_amp.spice: xschem/ota.sch

layout: $(LAYOUTS:%=build/%.gds)

# each script changes into build/, where it saves its cell and writes its GDS
build/%.gds: layout/%.tcl
	@mkdir -p build
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/$*.magic.log 2>&1 < /dev/null
	@test -s $@

layout_png: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/%.gds scripts/layout_png.py
	python3 scripts/layout_png.py $*

logic:
	sh scripts/build_logic.sh

column: all
	signoff sim signoff/column.toml column --corner $(CORNER)
	python3 scripts/plot_column.py build/signoff/column.sim.column/spec/column/$(CORNER)/column.raw doc/column_transient.png

flow:
	python3 scripts/flow_bench.py

# records too long for CI, from the model fitted at each corner; a fit is shared within one run
records: netlists layout
	python3 scripts/records.py transfer temperature calibration

record_transfer: netlists layout
	python3 scripts/records.py transfer

record_temperature: netlists layout
	python3 scripts/records.py temperature

record_calibration: netlists layout
	python3 scripts/records.py calibration

# plots and the results table from the results of signoff run signoff/column.toml and the transfer record
datasheet: layout_png
	python3 scripts/datasheet_plots.py
	python3 scripts/datasheet_table.py build/signoff/column/spec/values.csv doc/datasheet_results.rst

pytest:
	python3 -m pytest -q tests

# every configuration runs, and the target fails if any of them failed
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all pytest signoff

clean:
	rm -rf build
