Characterisation
================

``make lib`` runs ``char/characterise.tcl`` at tt and ss on the netlists
that ``signoff extract`` writes, so that the Liberty describes the very
netlist that signoff simulates again. Every run takes its set-up from
``tech/spice.tcl``: the model sections, seed, temperature and supply of
signoff's own decks. The Liberty files in ``lib/`` are committed copies of
the result, and ``make verilog`` writes the Verilog models from the tt
file through OpenSTA.

Cell descriptions
-----------------

Each cell has a Tcl dictionary in ``cells/NAME/NAME.cell``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - key
     - meaning
   * - inputs
     - the input pins
   * - outputs
     - each output pin with its Liberty function, or IQ for a storage cell
   * - flipflop
     - clock, data and clear_low pins of a rising-edge flip-flop
   * - latch
     - enable_low and data pins of a latch
   * - state
     - for a storage cell, the level of each storage node for a stored 0
       and a stored 1, which start its operating points
   * - role
     - filler, tap or endcap, for a cell without logic, which gets only
       its area

Tables
------

Inputs are driven by a straight ramp. Delays are taken at 50 % and slews
between 20 and 80 %, and the slew axis holds the 20 to 80 % time of the
ramp. The slew axis is 0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns for every
cell. The load axis of a cell ends at the load at which its slowest output
edge, driven by a 1.6 ns input, itself reaches 1.6 ns, so a driven input
never sees more than its max_transition. That load is found by two secant
steps and rounded down to two digits; the axis spans a factor of 128 in
seven steps. Each output carries max_capacitance and each input
max_transition at the top of these axes.

A combinational arc is timed in every state of the other inputs in which
it switches the output. A cell with more than one input gets one timing
group for each state, with its ``when`` condition, so that every table
holds the delay of exactly one state.

Storage cells are timed over a fixed sequence of edges in one transient a
load, and every step's output level is checked. The clock-to-Q and
GATE_N-to-Q tables come from the clock or enable edge with data set up long
before. The clear is timed at both clock levels and both data levels, and
the table holds the slowest.

Each table row (one arc, one input slew, seven loads) is one ngspice
process with one thread, in a folder of its own. The rows of every cell
run side by side over the cores. ngspice integrates with Gear at a
relative tolerance of 1e-4 and a step of at most 100 ps or a tenth of the
input ramp; the looser tolerance of signoff's own decks made an ideal RC
decay 1.2 % fast in the hand test.

Each load of a row gets a window of its own for each input edge: the ramp,
six output slews and 0.5 ns, where the output slew is the largest one of
the cell scaled to the load, and at least 0.2 ns. The energy is the supply
charge over the window less the leakage and the load's share. The small
loads' outputs settle in a fraction of the largest load's window, so the
tenth of a short ramp is held only as long as each output needs, and every
load's level at the end of its window is checked as before. While the load
axis is searched and for the input charge, every load keeps the window of
the largest output slew.

Constraints
-----------

A setup, hold, recovery or removal time, or a pulse width, is the least
separation at which a trial passes. A trial passes when the output reaches
half the supply within 110 % of its delay at a separation of 2 ns and ends
at its new level. Removal and the latch's hold pass when the output stays
within 10 % of the supply of its old level, and the reset and enable pulse
widths when the output ends at its new level.

Constraints are 3 by 3 tables over the related and the constrained pin's
slew (0.05, 0.2 and 0.8 ns), and each row of a table is one ngspice
process. Its first point is searched by bisection over a 2.4 ns window in
12 steps, and each later point from its neighbour's answer over 200 ps in
8 steps, both to less than 1 ps. Before the bisection, the window's low end
must fail and its high end pass. Where the narrow window does not hold the
answer, the point falls back to the wide window, and where that does not
either, the run fails; a window edge is never written as a value. Pulse
widths are single values at 20 ps edges.

Capacitance, leakage and energy
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - definition
   * - input capacitance
     - the charge through the pin over a whole swing, divided by the
       supply, for each edge at an input slew of 0.2 ns; the largest over
       the states of the other inputs
   * - leakage
     - the supply current times the supply at the DC operating point of
       each input state, and for a storage cell of each stored value, the
       storage nodes started at that value by nodesets
   * - internal energy
     - the energy drawn from VDD over an output edge, less leakage and,
       for a rising output, less the load's C V^2
   * - clocked energy
     - for a clock or enable arc, the energy of the edge beyond that of the
       same edge with the output not switching, which the pin's own power
       table holds

signoff's ``arcs`` check simulates delays, slews, capacitances, leakage,
energy and the constraints again; it does not simulate pulse widths.
``tests/test_constraint_sweep.tcl`` compares the flip-flop's clock-high
width and one setup time with a simulation that steps the edge by 1 ps.

Run time
--------

The stage "characterisation" of ``.ci/run`` (``make lib verilog``: both
corners, with the extraction and the Verilog models) was measured in fresh
clones on two cores (``taskset -c 0,1 bash .ci/run``):

.. list-table::
   :header-rows: 1

   * - commit
     - logic cells
     - minutes
   * - fbe1b3b
     - inverter
     - 0.38
   * - d4d73c4
     - inverter, flip-flop, latch
     - 7.07
   * - 61fe980
     - inverter, flip-flop, latch, MUX2, XOR2
     - 12.15
   * - c9fd0b2
     - the same and the output driver
     - 33.27
   * - 9c66736
     - the same, with a window for each load
     - 13.63
   * - ae47b2c
     - the same, with the driver behind an input inverter and the 12-site MUX2
     - 11.67

Single-corner runs at tt of ``char/characterise.tcl`` on commit d4d73c4
took 4.2 s of one core for the inverter (11 ngspice runs), 62 s for the
latch and 311 s for the flip-flop, whose 54 constraint points and clear
table in four states dominate. The MUX2 and XOR2 added 5.1 minutes, most of
it the 70 table rows of their ten conditional arcs a corner.

The output driver took far more than the estimate of about 2 minutes from
table rows. ``char/characterise.tcl -corner tt -jobs 2`` on the driver alone
on commit c9fd0b2 took 7.1 minutes on two cores (13.3 minutes of processor
time). Its decks are slow at the smallest input slews, because the largest
time step is a tenth of the input ramp (3.3 ps at 20 ps), and every load of
a row then shared the window of the slowest output, about 10 ns an edge.

``make lib`` now ends each corner with the processor time of its decks by
cell and kind of deck (``char/run_time.tcl`` on the times that
``char/pool.tcl`` keeps with every run). The table below gives it for the
driver's arc rows before and after the window of each load was cut to what
its own output needs, and for the whole corner after, from runs of
``char/characterise.tcl -jobs 8`` at commit 9c66736 and, for the figure
before, at commit 19ba51e with the processor times of commit 9c66736.

.. list-table:: Processor time of the characterisation decks, in seconds
   :header-rows: 1

   * - decks
     - tt
     - ss
   * - driver arc rows, one window for every load
     - 829
     - not run
   * - driver arc rows, a window for each load
     - 253
     - 240
   * - flip-flop constraint rows
     - 189
     - 174
   * - flip-flop clock-to-Q and clear rows
     - 152
     - 173
   * - MUX2, XOR2 and latch arc rows
     - 127
     - 129
   * - every deck of the corner
     - 814
     - 831

The driver's two slowest rows (20 and 50 ps) took 38 to 41 s each after,
against 150 to 198 s before. The step was not relaxed anywhere. A guard
source with a breakpoint every 1.8 tenths of the ramp, which holds the
tenth only near each edge, was tried first. ngspice ends a step at each
breakpoint and starts the next one small, so the guarded stretch took about
2.6 points a tenth against one, and the whole run came out slower than
before. Held for only 2 ns after the ramp, it also moved the internal
energy of the small cells at their largest loads by up to 11.6 %, because
their outputs had not settled by then.

Comparison with the committed Liberty
-------------------------------------

``tclsh char/lib_compare.tcl COMMITTED REBUILT`` reads both files statement
by statement, fails on any difference of structure or text, and gives the
largest relative change of each kind of figure. On the Liberty from the
runs above against the committed files (from commit cc2db48, one window
for every load), the largest changes are:

.. list-table:: Largest change of each kind of figure, in percent
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - cell_rise, cell_fall
     - 0.056
     - 0.044
   * - rise_transition, fall_transition
     - 0.156
     - 0.146
   * - rise_power, fall_power
     - 0.185
     - 0.277
   * - pin capacitance
     - 0.048
     - 0.013
   * - constraints, pulse widths, leakage, areas, limits and axes
     - 0
     - 0

The largest power change is on the latch's D to Q arc, whose internal
energy is a small difference of the supply charge and the load's share.

The two buffers still to come have one arc each, 14 table rows a corner.

The whole ``.ci/run`` took 19.03 minutes on two cores in a fresh clone at
commit ae47b2c (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), with
signoff hv33 passing. Its stages took 0.15 minutes for the views and the
block, 11.67 for the characterisation, 1.70 for our tests, 0.63 for the
benches and 4.85 for signoff, and its decks 762 s of processor time at tt
and 624 s at ss. This is the two-core figure that the design review and
``signoff/pending`` refer to. The same run took 21.48 minutes at commit
9c66736, with the new windows and the old driver, and 46.05 minutes at
commit cc2db48, before them.

Tests
-----

- ``tests/test_char.tcl``: a hand cell of ideal switches whose delays,
  slews, input capacitance, leakage and energy are known in closed form,
  with rise and fall unequal; a missing netlist, description or corner and
  a stuck output, each of which must fail; garbled and incomplete result
  lines; the arcs of a multiplexer and an XOR; and the inverter's input
  capacitance against a small-signal run over the swing.
- ``tests/test_bisection.tcl``: the bisection on a hand cell whose setup is
  a tenth of its RC delay, answers just past each window limit, a pass
  below a fail, and a cell with no operating point.
- ``tests/test_constraint_sweep.tcl``: as above.
- ``tests/test_lib_compare.tcl``: a small library with hand changes of 1.5
  and 1 %, the larger of two changes first and second, index and leakage
  kinds, a change from zero, and a changed function, an extra statement, a
  shorter table, a garbled statement, an unclosed group, an empty and a
  missing file, each of which must fail.
- ``tests/test_run_time.tcl``: hand times summed by cell and kind, and a
  missing, garbled or one-line time file, a tree without decks and a
  missing folder, each of which must fail.
