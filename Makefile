PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
CORNER ?= tt

.PHONY: all netlists logic column test pytest signoff clean

all: netlists logic

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@test -s $@

logic:
	sh scripts/build_logic.sh

column: all
	signoff sim signoff/column.toml column --corner $(CORNER)
	python3 scripts/plot_column.py build/signoff/column.sim.column/spec/column/$(CORNER)/column.raw doc/column_transient.png

pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/column.toml

test: all pytest signoff

clean:
	rm -rf build
