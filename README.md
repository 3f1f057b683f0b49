# hv33

hv33 is a library of 3.3 V standard cells drawn with the thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). Its first user is the digital front of a radiation-tolerant laser transmitter: a PRBS7 generator, a 2:1 serialiser and a balanced output driver at 622 Mbps.

Each cell has an xschem schematic, a Magic Tcl layout script that sources the row template in `tech/row_template.tcl`, and a description of its pins and function (`cells/NAME/NAME.cell`). The layouts, schematic netlists and LEF abstracts are built from these sources into `build/`. The characteriser in `char/` simulates the netlists that `signoff extract` writes and writes Liberty at tt and ss, and the Verilog models are generated from the tt Liberty through OpenSTA. The LEF, Liberty and Verilog files in `lef/`, `lib/` and `verilog/` are committed copies, and the sign-off compares them with the rebuilt ones.

## Cells

The cells of the library are listed once, in `cells` of the `[library]` table of `signoff/hv33.toml`. The Makefile builds every view for exactly that list, so a new cell is added there and nowhere else. Today they are the inverter hv33_inv_1, the reset flip-flop hv33_dfrtp_1, the latch hv33_dlxtn_1, the multiplexer hv33_mux2_1, the XOR2 hv33_xor2_1, the output driver hv33_outdrv and the row cells hv33_tap, hv33_fill_1, hv33_fill_2 and hv33_endcap. The planned cells that are not built yet each have a row in `signoff/pending`.

## Set-up

Build the library (schematic netlists, layouts, LEF, extracted netlists, Liberty and Verilog) and the placed and routed txfront block (netlist, database, DEF, parasitics and GDS) into `build/`:

    make all block

Run the project's own tests, which end with a line `N passed, N failed`:

    make test

`benches/outdrv.sp` loads the output driver as the laser driver's switch does (2 kOhm in parallel with 250 fF on each output) and `benches/outdrv_post.tcl` reads its swing, edges, skew, crossing level and supply-current step from the waveforms; signoff runs it for the specification's outdrv rows. `benches/outdrv_supply.sp` gives the average supply currents of the driver with A alternating at 622 Mbps and the current of an output held high, from which its straps are sized (doc/row_template.rst, section Output driver). It is run by hand through `benches/run_bench.tcl`. `make input-load` drives the driver's pin A from an x1 multiplexer at ss and, beside it, a capacitor of A's capacitance in the committed ss Liberty, and fails if a 20 to 80 % edge of the multiplexer's output is more than 15 % slower into the driver than the same edge into the capacitor (`benches/outdrv_load.sp`, `benches/outdrv_load_check.tcl`). The characteriser drives A from an ideal source, so the Liberty does not show this load. `benches/retention.sp` checks that the flip-flop and the latch hold their value at their DC operating point with the clock stopped, each case in its own DC sweep that releases a forced storage node; signoff runs it as the specification's retention rows. The fanout-of-four bench of the inverter, on its schematic at tt and ss and on its extracted layout at tt, runs with `make fo4`. `make mux-hold` switches the select of the extracted multiplexer with both data inputs high and with both low at tt and ss, and checks that its output holds. `make mux-select` reads the multiplexer's delays from a rising and from a falling select to each edge of its output from the rebuilt Liberty at tt and ss, and `benches/mux_select_check.tcl` holds their difference, which sets the widths of the serial bits, below its limit (doc/hv33_mux2_1.rst). Every ngspice run of the project takes its set-up from `tech/spice.tcl`: the model sections, seed, temperature and supply of signoff's own decks, with each include as an absolute, quoted path. `make kit-comparison` sets the cells beside the kit's own (doc/kit_comparison.rst). `make update` copies the rebuilt LEF, Liberty, Verilog, kit comparison and block timing report over the committed files after a change.

The txfront block is described in doc/txfront.rst. `make rtl-sim` runs its RTL in Icarus and compares the serial output with an independent Tcl PRBS7 generator, and `make synth` maps it onto hv33 cells with Yosys. `make block` places and routes it with OpenROAD (`block/pnr.tcl`), merges its GDS with KLayout (`block/merge.py`) and runs the tap-pitch check `block/tap_pitch.tcl`, which fails if any point of a row lies farther than 10 um from a substrate-tie column of that row. The columns of every cell, the taps' and the output driver's five, are found in its GDS by `tech/tie_columns.py` (`make tie-columns`). `make timing` runs `block/sta_rate.tcl` in OpenSTA at tt and ss with the block's parasitics and writes the highest clock and bit rate with the limiting path to `build/block/txfront_timing.txt`, whose committed copy is doc/txfront_timing.txt. It fails when the SPEF is missing. `make timing-prelayout` does the same on the synthesised netlist without parasitics.

## Sign-off

The library is signed off with the command `signoff`, which the project needs beside the tools below:

    signoff run signoff/hv33.toml

doc/characterisation.rst (section Run time) gives the measured time of the characterisation and of the whole `.ci/run` on two cores.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing check is on the list of open items in `signoff/pending`. `.ci/run` builds everything, runs the tests and benches, runs the whole sign-off, prints the open items and the minutes each stage took.

## Tools

| tool | used for | where it comes from |
|---|---|---|
| signoff | sign-off of the library | the machine image |
| Magic 8.3 | layouts, GDS and LEF | the machine image; Debian serves no Magic package |
| xschem 3.4.7 | schematics and their netlists | the machine image; Debian's xschem 3.4.4 is not used |
| ngspice 45 | benches and characterisation | the machine image; Debian's ngspice 44 is not used |
| KLayout 0.30 | the kit's DRC decks, through signoff, the block's GDS merge and the tie columns of each cell | the machine image |
| OpenROAD 26Q2 | placement, routing and extraction of txfront, with the RC rules of OpenROAD-flow-scripts' ihp-sg13g2 platform under `$FLOW_HOME`, and the tap-pitch check of the routed block | the machine image |
| Netgen | LVS, through signoff | the machine image |
| OpenSTA 3.1 (sta) | Verilog models and the kit comparison, from Liberty, and the block's highest clock rate | the machine image |
| Tcl 8.6, GNU make, rsync | scripts, build, lock copy | Debian packages tcl8.6, make and rsync |

The process kit is IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`). xschem needs a `~/.xschem` folder to exist, or some netlist runs that start together write nothing, so create it before `make all block`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/NAME/ | NAME.sch, NAME.sym where needed, NAME.tcl, NAME.cell |
| char/ | characteriser, Verilog generator, kit comparison |
| lib/, verilog/ | committed Liberty and Verilog models |
| tech/ | row template, site LEF, tracks, xschemrc, LEF post-processing, cell list reader, ngspice set-up and figure reader, tie columns |
| lef/ | committed LEF abstracts |
| block/ | txfront RTL and testbench, synthesis, placement and routing, GDS merge, tap-pitch check and OpenSTA rate |
| benches/ | SPICE benches and their Tcl checks |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | the project's tests, their own inputs in tests/cases/ and files taken from elsewhere in tests/fixtures/ |
| doc/ | row template, characterisation, design review, kit comparison, multiplexer, txfront block |
