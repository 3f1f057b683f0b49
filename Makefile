PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := hv33_inv_1 hv33_tap hv33_fill_1 hv33_fill_2 hv33_endcap

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile tech/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists layouts lef update-lef fo4 study test clean
.SECONDEXPANSION:
.SECONDARY:

all: netlists layouts lef

netlists: $(CELLS:%=build/netlist/%.spice)
layouts: $(CELLS:%=build/gds/%.gds)
lef: $(CELLS:%=build/lef/%.lef)

# SCHEMATIC NETLISTS
build/netlist/%.spice: cells/$$*/$$*.sch tech/xschemrc | build/netlist
	rm -f $@
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $< > build/netlist/$*.log 2>&1
	grep -q '^\.subckt $* ' $@

# LAYOUTS
build/gds/%.gds build/mag/%.mag &: cells/$$*/$$*.tcl tech/row_template.tcl | build/gds build/mag
	rm -f build/gds/$*.gds build/mag/$*.mag
	$(MAGIC) $< < /dev/null > build/mag/$*.log 2>&1
	test -s build/gds/$*.gds

# LEF: Magic's abstract, reduced to metal pins
build/lef/%.lef: build/mag/%.mag tech/lef.tcl tech/lef_pins.tcl | build/lef
	rm -f $@ build/mag/$*.lef
	CELL=$* $(MAGIC) tech/lef.tcl < /dev/null > build/lef/$*.log 2>&1
	tclsh tech/lef_pins.tcl build/mag/$*.lef $@ "make lef (Magic lef write on cells/$*/$*.tcl, then tech/lef_pins.tcl)"

# Copy the rebuilt abstracts over the committed ones.
update-lef: lef
	cp $(CELLS:%=build/lef/%.lef) lef/

build/netlist build/gds build/mag build/lef:
	mkdir -p $@

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
