PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CORNER ?= tt

.PHONY: all netlists layout layout_png logic column test pytest signoff clean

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

layout: $(LAYOUTS)

# each script draws its cell into build/ and prints Magic's own drc count, which must be zero
build/%.gds: layout/%.tcl
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/$*.magic.log 2>&1 < /dev/null
	@grep -q '^drc errors: 0$$' build/$*.magic.log || { tail -5 build/$*.magic.log; rm -f $@; exit 1; }

layout_png: $(LAYOUTS:build/%.gds=doc/%_layout.png)

doc/%_layout.png: build/%.gds scripts/layout_png.py
	python3 scripts/layout_png.py $*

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
