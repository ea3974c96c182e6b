# gigso_core layout, drawn by Magic from the schematic sizes

MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES := layout/gigso_core.tcl layout/gigso_parts.tcl spice/gigso_core.spice spice/gigso_arbiter.spice

.PHONY: layout layout-png

layout: build/layout/gigso_core.gds

# Magic writes the generated device cells next to the GDS, so it runs in build/layout.
build/layout/gigso_core.gds: $(LAYOUT_SOURCES)
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gigso_core.tcl < /dev/null > magic.log 2>&1
	@grep '^gigso_core:' build/layout/magic.log || { grep -i -A3 error build/layout/magic.log | tail -20; rm -f $@; exit 1; }
	@test -s $@

layout-png: doc/layout.png

doc/layout.png: build/layout/gigso_core.gds layout/gigso_png.py
	$(PYTHON_EXE) layout/gigso_png.py $< $@

# extracted netlist for simulation
.PHONY: extract
extract: build/extract/gigso_core.spice

build/extract/gigso_core.spice: build/layout/gigso_core.gds layout/gigso_extract.tcl layout/gigso_ports.py spice/gigso_core.spice
	@rm -rf build/extract && mkdir -p build/extract
	cd build/extract && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gigso_extract.tcl < /dev/null > magic.log 2>&1
	@grep -q 'exttospice finished' build/extract/magic.log || { tail -20 build/extract/magic.log; exit 1; }
	python3 layout/gigso_ports.py spice/gigso_core.spice build/extract/gigso_core_flat.spice $@
