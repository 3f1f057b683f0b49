txfront block
=============

txfront is the transmitter front: seven hv33_dfrtp_1 hold the complement of
an x^7 + x^6 + 1 generator that advances two steps a clock, an XOR2 and an
inverter form each new bit, the latch hv33_dlxtn_1 holds the odd bit
through the high half of the clock, hv33_mux2_1 takes the clock on S, and
hv33_outdrv drives Y and YN. The clock and reset come straight from the
ports until the buffers, the tie and the lock-up detector are built.
Until the lock-up detector is built, only RESET_B takes the generator out
of its lock-up state.

.. list-table:: Ports of txfront
   :header-rows: 1
   :widths: 20 20 60

   * - port
     - direction
     - description
   * - CLK
     - input
     - half-rate clock, 311 MHz at 622 Mbps
   * - RESET_B
     - input
     - asynchronous reset, active low; it starts the generator at all ones
   * - Y, YN
     - output
     - serial data and its complement
   * - VDD, VSS
     - supply
     - 3.3 V

RTL and reference sequence
--------------------------

``block/txfront.v`` is the RTL. The even bit goes out while CLK is low and
the odd bit while CLK is high. ``make rtl-sim`` runs it in Icarus with
``block/txfront_tb.v``, which releases reset at a falling clock edge and
writes Y in the middle of each half period for 254 bits.
``block/sequence_check.tcl`` compares those bits with the Tcl generator
``block/prbs7.tcl``, which builds the sequence from its recurrence and not
from a shift register. The first 127 bits must be its whole period, from
seven ones and six zeros, and every later bit must repeat the one 127
before it. ``tests/test_txfront_rtl.tcl`` runs the same comparison on the
RTL and on the synthesised netlist with the Liberty-derived models.

Synthesis
---------

``make synth`` runs ``block/synth.tcl`` in Yosys: ``synth -noabc``,
dfflibmap onto the flip-flop and the latch, and the techmap
``block/hv33_map.v`` of ``$_NOT_``, ``$_XOR_``, ``$_XNOR_`` and ``$_MUX_``.
An internal cell left after mapping stops Yosys at an assertion, which
``tests/test_synth.tcl`` holds with an RTL case that leaves an AND gate.
Yosys warns that it infers a latch for the odd bit, which is the intent.

Place and route
---------------

The block is placed and routed with OpenROAD from its synthesised netlist,
and its GDS is merged from the cells' own layouts with KLayout. ``make
block`` runs ``block/pnr.tcl`` on ``build/block/txfront_synth.v``, then
``block/merge.py`` on the DEF and the tap-pitch check on the database, and
writes ``txfront.odb``, ``.def``, ``.v``, ``.spef`` and ``.gds`` into
``build/block/``. The script never buffers, resizes or rewires, so the final
netlist holds the 14 synthesised cells and the row cells around them.

Floorplan
~~~~~~~~~

The driver is the widest cell, so the core is as wide as the driver and its
two endcaps. The lowest row holds the driver alone and the four rows above
it hold the logic. Rows alternate R0 and MX from the lowest, so neighbouring
rows share a rail. With five rows the highest is R0, so the block's top edge
is a row's open VDD edge and its bottom edge a row's open VSS edge, and
signoff's routed check runs the kit's decks on both kinds of open edge.

.. list-table:: Floorplan of txfront (um)
   :header-rows: 1
   :widths: 40 60

   * - item
     - value
   * - die
     - 63.36 by 24.78
   * - core
     - 63.36 by 23.10, from y = 0.84
   * - rows
     - 5 of 132 sites, the lowest and the highest R0
   * - margin below and above the core
     - 0.84, two Metal1 pitches, so the rails and the driver's VSS strap
       stay in the die and the tracks of ``tech/tracks.tcl`` fall on the
       cells' own
   * - margin at the sides
     - none; the endcaps stand at the die's edges
   * - logic cells
     - 7 hv33_dfrtp_1, 1 hv33_dlxtn_1, 1 hv33_mux2_1, 2 hv33_xor2_1,
       2 hv33_inv_1, 45 % of the free core area
   * - row cells
     - 10 endcaps, 16 taps, 121 hv33_fill_2 and 8 hv33_fill_1

The initial floorplan command snaps the core to a whole row above the die,
so the script makes the rows again at y = 0.84.

.. list-table:: Ports of txfront (um)
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - layer
     - place
   * - CLK
     - Metal2
     - top edge, x = 30.48, 0.2 by 0.8
   * - RESET_B
     - Metal2
     - top edge, x = 32.40, 0.2 by 0.8
   * - YN
     - Metal2
     - left edge, y = 1.76 to 3.54
   * - Y
     - Metal2
     - right edge, y = 1.76 to 3.54
   * - VSS
     - Metal2
     - both side edges, y = 0.62 to 1.52
   * - VDD
     - Metal2
     - both side edges, y = 3.78 to 5.68

Output driver
~~~~~~~~~~~~~

The driver is placed at x = 0.96 in the lowest row, R0 and fixed, before
the endcaps and taps go in. Its Metal2 supply straps and output plates run
along the whole cell, and the straps cover both rails, so no Metal2 wire can
reach a plate from above or below. At the cell's ends, however, the plates
and straps lie 0.24 apart as in the cell, and the endcaps hold no Metal2. The
script therefore continues each strap and plate sideways on Metal2, at its
own width, from 2.0 inside the cell to the die's edge, where the pins are.
The driver's Y plate on the left is port YN and its YN plate on the right is
port Y, because the serialiser's output is the complement of the data.

The driver's A pin is reached by the router at y = 2.31 (1.47 in the cell),
from a Metal4 wire above.

Taps
~~~~

No point of any row, endcaps included, may be more than 10 from a tie in its
own row (Row template, Numbers). ``tapcell -distance`` lays a checkerboard,
with taps twice the distance apart in a row and the odd rows starting a
whole pitch in, so no distance covers every row alone without doubling the
taps. tapcell places the endcaps, and ``block/taps.tcl`` places the fewest
taps in each free stretch that keep every point of it, and of the endcap
beyond it, within 10 of a tie column, counting a neighbouring driver's outer
column and the rounding to the site grid, and spreads them evenly. The tap's
column and the driver's are read from the table of ``tech/tie_columns.py``.
The driver's row has no free stretch and relies on the driver's five tie
columns (Row template, Output driver). ``tests/test_taps.tcl`` judges the
placement with the tap-pitch check on rows of 277 and 305 sites, on rows
with the driver at either end or in the middle, and over every length from
10 to 400 sites.

``make block`` then runs the tap-pitch check ``block/tap_pitch.tcl`` on the
database. It takes the substrate ties of every cell from its GDS
(``tech/tie_columns.py``), mirrors them with the instance, and fails if a
point of a row lies farther than 10 from a tie of that row. Its cases are in
``tests/test_tap_pitch.tcl``, among them taps 20 and one site apart.

.. list-table:: Ties of each row, from ``make block`` (``make tap-pitch``)
   :header-rows: 1
   :widths: 25 45 30

   * - rows
     - ties
     - farthest point from a tie
   * - 1 to 4
     - four taps, the widest gap 15.89
     - 7.945
   * - 0
     - the driver's five columns, the widest gap 19.095
     - 9.547

Power grid
~~~~~~~~~~

The rails are the cells' own Metal1, joined by followpin rails 0.44 wide.
Metal4 straps 2.4 wide run the core's height in pairs 40 apart, the pitch
that the Row template (Rail current) takes for the rails: VSS at x = 8.0 and
48.0 and VDD at 11.6 and 51.6 (centres). Each crossing of a strap and a rail
of its net has a stack of Via1, Via2 and Via3, each a single row of six
cuts. In the driver's row these stacks land on the driver's Metal2 straps,
at y = 0.84 for VSS and 5.46 for VDD, and so join the grid to them.

The driver's current enters through the Metal2 pins at either end and
passes no via. The straps carry only the logic rows' current, which by the
Row template (Rail current) stays under 3 uA per um of row, about 0.55 mA
for three rows of 61 um, against 2.4 mA for six cuts of 0.4 mA.

Output wires (design review R4)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - part of R4
     - met
     - how
   * - Y, YN and the driver's supply on Metal2 at least 0.9 wide
     - yes
     - Metal2 exits of 1.78 for Y and YN, 0.90 for VSS and 1.90 for VDD
   * - at least five vias at every change of layer
     - yes
     - the exits change no layer; the joins of the driver's straps to the
       grid have six cuts on each via layer
   * - routed on a non-default rule
     - no
     - see below

We tried create_ndr and assign_ndr, with pins of the same size at the same
places and a rule of 0.9 on Metal2 to Metal5 for Y and YN. detailed_route
then routed each as one Metal2 segment marked TAPER, 0.20 wide, over its
whole 1.92 from the pin to the plate. The router keeps the default width
near a pin, and every part of these short wires is near one.
The exits are therefore drawn as special wiring, and Y and YN are special
nets that the router leaves alone. No current is checked on them yet,
because the current-density check is not built (``plan:check:current_density``).

Routing
~~~~~~~

Signals route on Metal2 to Metal5 with the seed 42. The script fails if
detailed routing leaves a violation. Where the router stacks vias on a
pin's Via1, it adds a patch to meet the minimum area of the Metal2 or Metal3
between them (M2.d, M3.d). extract_parasitics orders each wire again and
drops those patches, so the database, DEF and netlist are written before
the extraction, which uses the RC rules of OpenROAD-flow-scripts'
ihp-sg13g2 platform (``IHP_rcx_patterns.rules``) in place. The script also
fails if a cell of the cell list is missing from the final block.

Timing
------

``make timing`` runs OpenSTA on the routed netlist with its parasitics at tt
and ss and writes ``doc/txfront_timing.txt``. The even bit, from the
flip-flop through the MUX2's A0 to the driver's input, must settle within
half a period and sets the highest rate at both corners.

.. list-table:: Highest rate of txfront from ``make timing``
   :header-rows: 1
   :widths: 40 30 30

   * - corner
     - minimum clock period
     - bit rate
   * - tt
     - 1.173 ns
     - 1704.5 Mbps
   * - ss
     - 1.744 ns
     - 1146.7 Mbps

The extraction has one set of RC rules, so the ss run uses the tt wiring.
The wires of Y, YN and the supplies are drawn by the script and carry no
parasitics, and no measured path passes them. This figure is to be set
beside the rate search on the extracted block, which is not built yet
(``plan:check:rate_cross_check``).

Results
-------

.. list-table:: ``signoff run signoff/hv33.toml --only routed``
   :header-rows: 1
   :widths: 30 70

   * - item
     - result
   * - uses, for each of the 10 cells
     - as now drawn
   * - lvs
     - 253 devices match
   * - drc/KLayout
     - no violation

Timing, antennas and density of the block are not judged by that check and
were not run here.

.. list-table:: Run time of ``make block`` from an empty ``build/block``, three runs
   :header-rows: 1
   :widths: 50 50

   * - step
     - wall time
   * - synthesis
     - 0.1 s
   * - ``block/pnr.tcl`` (OpenROAD)
     - 3.9 s
   * - ``block/merge.py`` (KLayout)
     - 1.7 s
   * - ``make block`` in all
     - 5.8 s (5.80 to 5.87 s)

The machine has 8 cores (AMD EPYC), shared with other work, and each step
runs on one core.
