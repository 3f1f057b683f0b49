PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# The cell list lives in the sign-off configuration alone.
CELLS := $(shell tclsh tech/cells.tcl signoff/hv33.toml)
ifeq ($(strip $(CELLS)),)
$(error no cell list from signoff/hv33.toml)
endif

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEM := xschem -n -s -q -x --rcfile tech/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all views netlists layouts lef extracted lib verilog kit-comparison update fo4 mux-hold mux-select input-load rtl-sim synth block tie-columns tap-pitch timing timing-prelayout test clean
.SECONDEXPANSION:
.SECONDARY:

all: views lib verilog

views: netlists layouts lef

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

build/netlist build/gds build/mag build/lef build/lib:
	mkdir -p $@

# EXTRACTED NETLISTS
# The netlists that signoff simulates, written by signoff extract.
extracted: build/extracted/.stamp

build/extracted/.stamp: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/netlist/%.spice) $(CELLS:%=lef/%.lef) signoff/hv33.toml
	rm -f $@ $(CELLS:%=build/extracted/%.spice)
	signoff extract signoff/hv33.toml $(CELLS)
	touch $@

# LIBERTY
# Each corner ends with the processor time of its decks, by cell and kind.
lib: build/lib/hv33_tt.lib build/lib/hv33_ss.lib

# The areas come from the rebuilt LEF, so that a new layout's area reaches
# the Liberty before its LEF is committed.
build/lib/hv33_%.lib: build/extracted/.stamp $(CELLS:%=build/lef/%.lef) $(wildcard char/*.tcl) tech/spice.tcl $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cell) | build/lib
	rm -f $@
	tclsh char/characterise.tcl -corner $* -out $@ -lef build/lef -command "make lib (char/characterise.tcl, corner $*)" $(CELLS)
	tclsh char/run_time.tcl build/char/$* > build/char/$*/run_time.txt && cat build/char/$*/run_time.txt

# VERILOG MODELS
# From the committed tt Liberty; cells without an output get none.
verilog: lib/hv33_tt.lib char/verilog.tcl char/verilog_model.tcl
	rm -rf build/verilog
	mkdir -p build/verilog
	LIBERTY=lib/hv33_tt.lib CELLS="$(CELLS)" VERILOG_DIR=build/verilog sta -no_init -no_splash -exit char/verilog.tcl

# COMPARISON WITH THE KIT
# signoff extract gets folders of its own, because it empties its default
# log folder first.
KIT_RUN := build/kit_comparison

kit-comparison: lib/hv33_tt.lib
	rm -rf $(KIT_RUN)
	signoff extract signoff/hv33.toml sg13g2_inv_1 -j 1 --to $(KIT_RUN)/extracted --out $(KIT_RUN)/signoff
	KIT_TABLE=$(KIT_RUN)/table.txt sta -no_init -no_splash -exit char/kit_compare.tcl
	tclsh char/kit_crosscheck.tcl simulate $(KIT_RUN)/table.txt $(KIT_RUN)/extracted/sg13g2_inv_1.spice $(KIT_RUN)/sg13g2_inv_1
	tclsh char/kit_crosscheck.tcl judge $(KIT_RUN)/table.txt $(KIT_RUN)/sg13g2_inv_1/ngspice.out $(KIT_RUN)/crosscheck.txt

# Copy the rebuilt views over the committed ones.
update: lef lib
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp build/lib/hv33_tt.lib build/lib/hv33_ss.lib lib/
	$(MAKE) verilog kit-comparison
	mkdir -p verilog
	cp build/verilog/*.v verilog/
	cp $(KIT_RUN)/table.txt doc/kit_comparison.txt
	$(MAKE) block timing
	cp build/block/txfront_timing.txt doc/txfront_timing.txt

# TRANSMITTER FRONT: RTL AND SYNTHESIS
# The RTL's serial output from reset release is the reference sequence.
rtl-sim: block/txfront.v block/txfront_tb.v block/prbs7.tcl block/sequence_check.tcl | build/block
	iverilog -g2012 -o build/block/txfront_tb.vvp block/txfront_tb.v block/txfront.v verilog/hv33_outdrv.v
	vvp -n build/block/txfront_tb.vvp +bits=254 +out=build/block/reference_bits.txt > build/block/rtl_sim.log
	tclsh block/sequence_check.tcl build/block/reference_bits.txt

synth: build/block/txfront_synth.v

build/block/txfront_synth.v: block/txfront.v block/synth.tcl block/hv33_map.v lib/hv33_tt.lib | build/block
	rm -f $@
	RTL=block/txfront.v TOP=txfront LIBERTY=lib/hv33_tt.lib NETLIST=$@ yosys -q -l build/block/synth.log -c block/synth.tcl

build/block:
	mkdir -p $@

# TRANSMITTER FRONT: PLACEMENT, ROUTING AND GDS
# OpenROAD's log goes to build/block/pnr.log, and its end is shown when the
# run fails.
BLOCK_VIEWS := build/block/txfront.odb build/block/txfront.def build/block/txfront.v build/block/txfront.spef

block: build/block/txfront.gds tap-pitch

$(BLOCK_VIEWS) &: build/block/txfront_synth.v block/pnr.tcl block/taps.tcl block/tie_table.tcl build/block/tie_columns.txt tech/tracks.tcl tech/hv33_site.lef tech/cells.tcl signoff/hv33.toml lib/hv33_tt.lib $(CELLS:%=lef/%.lef) | build/block
	rm -f $(BLOCK_VIEWS)
	NETLIST=$< OUT=build/block TIE_TABLE=build/block/tie_columns.txt openroad -exit -no_init block/pnr.tcl > build/block/pnr.log 2>&1 || { tail -n 5 build/block/pnr.log; exit 1; }

build/block/txfront.gds: build/block/txfront.def block/merge.py $(CELLS:%=lef/%.lef) $(CELLS:%=build/gds/%.gds)
	rm -f $@
	klayout -zz -r block/merge.py -rd def=$< -rd out=$@

# TAP PITCH OF THE ROUTED BLOCK
# The tie columns of every cell come from its GDS.
tie-columns: build/block/tie_columns.txt

build/block/tie_columns.txt: $(CELLS:%=build/gds/%.gds) tech/tie_columns.py | build/block
	rm -f $@
	$(or $(PYTHON_EXE),python3) tech/tie_columns.py --out $@ --command "make tie-columns (tech/tie_columns.py on build/gds)" $(CELLS:%=build/gds/%.gds) > /dev/null

tap-pitch: build/block/tie_columns.txt build/block/txfront.odb block/tap_pitch.tcl block/tie_table.tcl
	TIE_TABLE=build/block/tie_columns.txt ODB=build/block/txfront.odb openroad -no_init -no_splash -exit block/tap_pitch.tcl

# HIGHEST CLOCK RATE
# OpenSTA at each corner on the routed netlist and its parasitics, after
# make block. timing-prelayout runs the synthesised netlist without
# parasitics into build/ only.
TIMING_CORNERS := tt ss

timing: block/sta_rate.tcl block/rate_report.tcl $(TIMING_CORNERS:%=lib/hv33_%.lib) | build/block
	@test -s build/block/txfront.v || { echo "timing: no build/block/txfront.v, run make block first" >&2; exit 1; }
	@test -s build/block/txfront.spef || { echo "timing: no build/block/txfront.spef, run make block first" >&2; exit 1; }
	for corner in $(TIMING_CORNERS); do \
		LIBERTY=lib/hv33_$$corner.lib NETLIST=build/block/txfront.v SPEF=build/block/txfront.spef CORNER=$$corner \
			OUTPUT=build/block/timing_$$corner.txt sta -no_init -no_splash -exit block/sta_rate.tcl || exit 1; \
	done
	tclsh block/rate_report.tcl -command "make timing (block/sta_rate.tcl at each corner, then block/rate_report.tcl)" \
		-out build/block/txfront_timing.txt $(TIMING_CORNERS:%=build/block/timing_%.txt)

timing-prelayout: build/block/txfront_synth.v block/sta_rate.tcl block/rate_report.tcl $(TIMING_CORNERS:%=lib/hv33_%.lib)
	for corner in $(TIMING_CORNERS); do \
		LIBERTY=lib/hv33_$$corner.lib NETLIST=build/block/txfront_synth.v SPEF=none CORNER=$$corner \
			OUTPUT=build/block/timing_prelayout_$$corner.txt sta -no_init -no_splash -exit block/sta_rate.tcl || exit 1; \
	done
	tclsh block/rate_report.tcl -command "make timing-prelayout (block/sta_rate.tcl at each corner, then block/rate_report.tcl)" \
		-out build/block/txfront_timing_prelayout.txt $(TIMING_CORNERS:%=build/block/timing_prelayout_%.txt)

# FANOUT-OF-FOUR BENCH
# The run tt_extracted simulates the netlist that signoff extract writes.
FO4_RUNS := tt:netlist ss:netlist tt_extracted:extracted

fo4: build/netlist/hv33_inv_1.spice build/extracted/.stamp
	rm -rf build/fo4
	for run in $(FO4_RUNS); do \
		name=$${run%%:*}; \
		tclsh benches/run_bench.tcl build/fo4/$$name $${name%%_*} benches/hv33_inv_1_fo4.sp build/$${run#*:}/hv33_inv_1.spice & \
	done; \
	wait
	status=0; \
	for run in $(FO4_RUNS); do \
		name=$${run%%:*}; \
		tclsh benches/fo4_check.tcl $$name build/fo4/$$name/ngspice.out build/fo4/$$name/report.txt || status=1; \
		cat build/fo4/$$name/report.txt >> build/fo4/report.txt || status=1; \
	done; \
	exit $$status

# HELD OUTPUT OF THE MULTIPLEXER
# Both netlists, the multiplexer's and its load inverters', are the ones that
# signoff extract writes.
MUX_HOLD_CORNERS := tt ss

mux-hold: build/extracted/.stamp
	rm -rf build/mux_hold
	for corner in $(MUX_HOLD_CORNERS); do \
		tclsh benches/run_bench.tcl build/mux_hold/$$corner $$corner benches/hv33_mux2_1_hold.sp \
			build/extracted/hv33_mux2_1.spice build/extracted/hv33_inv_1.spice & \
	done; \
	wait
	status=0; \
	for corner in $(MUX_HOLD_CORNERS); do \
		tclsh benches/mux_hold_check.tcl $$corner build/mux_hold/$$corner/ngspice.out build/mux_hold/$$corner/report.txt || status=1; \
		cat build/mux_hold/$$corner/report.txt >> build/mux_hold/report.txt || status=1; \
	done; \
	exit $$status

# INPUT LOAD OF THE OUTPUT DRIVER
# An x1 multiplexer at ss drives the driver's pin A and, beside it, a
# capacitor of A's capacitance in the committed ss Liberty. The check runs
# even when ngspice fails, and fails on its missing figures.
INPUT_LOAD := build/input_load

input-load: build/extracted/.stamp lib/hv33_ss.lib benches/pin_cap.tcl benches/outdrv_load.sp benches/outdrv_load_check.tcl
	rm -rf $(INPUT_LOAD)
	mkdir -p $(INPUT_LOAD)
	tclsh benches/pin_cap.tcl lib/hv33_ss.lib hv33_outdrv A cin $(INPUT_LOAD)/pin_cap.sp
	tclsh benches/run_bench.tcl $(INPUT_LOAD) ss benches/outdrv_load.sp \
		build/extracted/hv33_mux2_1.spice build/extracted/hv33_outdrv.spice; \
	tclsh benches/outdrv_load_check.tcl ss $(INPUT_LOAD)/ngspice.out $(INPUT_LOAD)/report.txt

# SELECT DELAYS OF THE MULTIPLEXER
# The Verilog model of each rebuilt Liberty gives the delays at the point of
# make verilog.
MUX_SELECT_CORNERS := tt ss

mux-select: $(MUX_SELECT_CORNERS:%=build/lib/hv33_%.lib) char/verilog.tcl char/verilog_model.tcl benches/mux_select_check.tcl
	rm -rf build/mux_select
	status=0; \
	for corner in $(MUX_SELECT_CORNERS); do \
		mkdir -p build/mux_select/$$corner; \
		LIBERTY=build/lib/hv33_$$corner.lib CELLS=hv33_mux2_1 VERILOG_DIR=build/mux_select/$$corner \
			sta -no_init -no_splash -exit char/verilog.tcl > build/mux_select/$$corner/verilog.log 2>&1 \
			|| { cat build/mux_select/$$corner/verilog.log; exit 1; }; \
		tclsh benches/mux_select_check.tcl $$corner build/mux_select/$$corner/hv33_mux2_1.v \
			> build/mux_select/$$corner/report.txt || status=1; \
		cat build/mux_select/$$corner/report.txt >> build/mux_select/report.txt; \
	done; \
	cat build/mux_select/report.txt; \
	exit $$status

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
