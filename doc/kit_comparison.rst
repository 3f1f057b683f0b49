Comparison with the kit
=======================

Each hv33 cell is set beside the nearest cell of sg13g2_stdcell, each at its
own library's typical corner: ours from ``lib/hv33_tt.lib`` (tt, 3.3 V,
25 C), the kit's from ``sg13g2_stdcell_typ_1p20V_25C.lib``, read in place
under ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`` (1.2 V, 25 C).
Every figure of both columns is read from the Liberty files through
OpenSTA. Five pairs are compared: the inverters, the multiplexers (hv33_mux2_1
beside sg13g2_mux2_1, timed from the select), the XOR2 cells (hv33_xor2_1
beside sg13g2_xor2_1), our reset flip-flop hv33_dfrtp_1 beside
sg13g2_dfrbp_1, and our latch hv33_dlxtn_1 beside sg13g2_dllrq_1. Where
conditional arcs time one edge in several states of the other inputs, the
slowest arc counts, with its own slew.

Figures
-------

``make kit-comparison`` runs ``char/kit_compare.tcl`` in OpenSTA and writes
the table below, which is committed as ``doc/kit_comparison.txt`` and
compared with a fresh run by signoff's ``rebuilt`` check. Every input has
a slew of 100 ps, and the output is loaded with four times the capacitance
of the arc's input pin (A for the inverters, CLK or GATE_N for the storage
cells), so the two columns have different loads.

The storage cells are read in a steady run of one clock cycle a ns. The
clock pin toggles twice a cycle and Q once, and so does Q_N of the kit
flip-flop. D is held, with equal odds of either level, and RESET_B is held
high so that reset stays inactive. This includes the kit latch's RESET_B,
which our latch does not have.

Rows that do not apply to a pair are shown as ``-``. An inverter has no
clock, so it has no setup, hold or cycle energy. The storage cells are given
an energy per clock cycle in place of the inverter's energy per output rise
and fall, because their output toggles once a cycle and not with every
input edge.

.. literalinclude:: kit_comparison.txt

At its own fanout of four the hv33 inverter takes about 1.4 times the
kit's delay. It draws about 12 times the energy a cycle, most of it the
C V^2 of a larger load at 3.3 V, and its thick-oxide devices leak about a
hundredth of what the kit's thin-oxide ones do. It is 1.2 times the kit
inverter's area.

Our multiplexer and XOR2 are 1.5 and 1.8 times the kit's area. The
multiplexer takes 1.25 times the kit's delay from S (276 and 296 ps against
221 and 240 ps) into a load 1.07 times larger, and the XOR2 1.1 and 1.5
times the kit's from A (296 and 294 ps against 267 and 195 ps) into a load
of about half. Both of ours are transmission-gate cells with an inverter on
every input and at the output, so their outputs are buffered and their
output slews are nearly equal for rise and fall. They draw 5.9 and 7.6
times the kit's energy an output rise and fall, mostly the C V^2 of their
loads at 3.3 V.

The storage cells are about the size of the kit's. The flip-flop takes 1.05
times the area of sg13g2_dfrbp_1 and the latch 0.99 times that of
sg13g2_dllrq_1. Our flip-flop's clock-to-Q is about 1.5 times the kit's
(394 and 369 ps against 260 and 238 ps). Our latch matches the kit's rising
Q (279 ps) and takes 1.4 times its falling Q (316 against 222 ps), at 2.2
times the kit's load, because its GATE_N pin is that much larger.

D must not change inside a window around the capturing edge, from the setup
time before it to the hold time after it. Our flip-flop's window lies from
46 to 106 ps after CLK for a rising D, and from 40 ps before to 8 ps after
CLK for a falling D. The kit's windows lie 126 to 69 ps and 124 to 41 ps
before the edge. The widths are similar (61 and 48 ps for ours, 57 and
82 ps for the kit's), and ours sits later. Both latches need 65 to 108 ps
of setup before GATE_N rises and no hold.

A clock cycle costs 3.3 times the kit's energy in the flip-flop (403
against 122 fJ) and 5.7 times in the latch (264 against 46 fJ). The kit's
figures are somewhat high, as noted below, which makes these ratios if
anything low. Our thick-oxide devices leak 200 to 230 times less (2.9 against
587 pW in the flip-flop, 1.8 against 406 pW in the latch). The figures of
these four paragraphs are from ``make kit-comparison``.

The output driver hv33_outdrv has no counterpart in the kit. The nearest
cell is sg13g2_buf_16, the kit's strongest buffer (45.36 um2, max_capacitance
4.8 pF in ``sg13g2_stdcell_typ_1p20V_25C.lib``), but no kit cell can drive
the laser driver's switch: the kit's cells are thin-oxide devices at 1.2 to
1.5 V, and the switch needs a 3.3 V swing, at least 90 % of it into 2 kOhm
in parallel with 250 fF on each output, with Y and YN matched in delay and
in supply current. Our driver is 128 sites (283.85 um2) wide for that, and
its input inverter keeps pin A at 11 fF at tt, less than the 17 fF of
sg13g2_buf_16's input in the kit's Liberty. Its figures are in the specification's outdrv rows, which
``benches/outdrv.sp`` measures for signoff.

.. list-table:: What each figure holds
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - arc
     - input and output pin of the timed arc. For the storage cells it starts
       at the clock edge that passes D to Q, the rising CLK of the flip-flop
       and the falling GATE_N of the latch.
   * - area
     - the cell's ``area`` in its Liberty file
   * - input_cap
     - capacitance of the arc's input pin. This is the larger of the pin's
       rise and fall capacitance, and the upper end of a range where the
       Liberty gives one, as OpenSTA loads a net with it. The columns do
       not hold the same quantity: ours is the charge through the pin over
       a whole swing, as our characteriser and signoff take it, and the
       kit's comes out near the charge drawn while the input ramps, which
       is smaller.
   * - load
     - four times input_cap, set with ``set_load`` on the output
   * - delay_rise, delay_fall
     - 50 % of the input to 50 % of the output edge named (Q's edge for the
       storage cells), at an input slew of 100 ps (20 to 80 %) set with
       ``set_input_transition``
   * - slew_rise, slew_fall
     - 20 to 80 % of the output edge named
   * - setup_rise, setup_fall, hold_rise, hold_fall
     - setup and hold of D for its rise and fall at the edge that captures
       it (CLK rising, GATE_N rising), interpolated in the constraint tables
       at 100 ps on both pins. A negative setup lets D change after the
       edge, and a negative hold lets it change before the edge.
   * - energy
     - combinational cells only. Internal energy of one output rise and one fall from
       the internal_power tables, plus C V^2 of the load at the library's
       own supply, from ``report_power`` with the input toggling once a ns
   * - cycle_energy
     - storage cells only. Energy of one clock cycle in which Q toggles,
       which is the internal energy of the clock pin's rise and fall, plus
       the mean of the rise and fall internal energy of each output's arc
       from the clock (Q, and Q_N on the kit flip-flop), plus C V^2/2 of
       the load, the mean of a rising and a falling output. D's own
       transition is not counted. It is the power of the run above over
       its clock rate, from ``report_power``.
   * - leakage
     - mean of the state-dependent leakage as OpenSTA weighs it, every pin
       at a duty of 0.5 except RESET_B, which is held high

Our internal fall energy is negative at fast input edges. The rising input
pushes charge through the PMOS gate back into VDD, and the same charge is
drawn again on the next rise, so only the sum of the two edges is
meaningful, which is what signoff's arcs check compares with ngspice.

The kit's clock pins carry state-dependent internal power tables (``when``)
beside one without a condition. Liberty means the latter for the states
that no condition covers, but OpenSTA weighs each state-dependent table by
the odds of its condition, taking the pins as independent, and adds the
table without a condition in full. Read by hand from the kit's Liberty at
100 ps, that table accounts for 31.0 fJ of the 122.2 fJ of sg13g2_dfrbp_1
and 28.3 fJ of the 46.0 fJ of sg13g2_dllrq_1, so the kit's cycle energies
are high by up to these amounts. The clock pins of our cells have no
state-dependent tables.

Cross-check with ngspice
------------------------

signoff re-simulates our figures but not the kit's, so one kit cell is
simulated here. ``signoff extract`` writes the flat netlist of
sg13g2_inv_1, which ``benches/sg13g2_inv_1_kit.sp`` runs at the corner
kit_tt of ``tech/spice.tcl`` (the model sections of tt at 1.2 V and 25 C)
with a straight input ramp of the table's 100 ps and the table's load as a
plain capacitor. ``char/kit_crosscheck.tcl`` compares the run with the
table. The figures below are from ``make kit-comparison``.

.. list-table:: sg13g2_inv_1 at 100 ps and 13.064 fF
   :header-rows: 1

   * - figure
     - OpenSTA
     - ngspice
     - difference
     - limit
   * - delay, output rise (ps)
     - 87.97
     - 88.24
     - +0.30 %
     - 5 %
   * - delay, output fall (ps)
     - 82.80
     - 81.70
     - -1.33 %
     - 5 %
   * - slew, output rise (ps)
     - 73.56
     - 65.62
     - -10.80 %
     - 20 %
   * - slew, output fall (ps)
     - 60.16
     - 51.49
     - -14.42 %
     - 20 %
   * - energy (fJ)
     - 22.04
     - 22.20
     - +0.71 %
     - 10 %

The delays and the energy agree closely. The straight ramp gives output
slews 11 to 14 % below the kit's Liberty, probably because the kit was
characterised with another input waveform; we have not checked that. The
limits are set so that a factor of two or swapped edges fail: the kit
inverter's rise and fall delays differ by about 6 % here, so swapped
delays would be 6.6 % and 7.1 % off, against 5 %, and a swapped fall slew
would be 30 % off, against 20 %. The kit's area, input capacitance and
leakage are taken from its Liberty and are not simulated here.
