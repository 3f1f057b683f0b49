hv33_mux2_1
===========

hv33_mux2_1 is Y = S ? A1 : A0 in transmission-gate form. Each data input
has an inverter (A0 to A0N, A1 to A1N), a transmission gate passes one of
them to the node M, and an output inverter drives Y from M. The select
inverter makes SN from S. The gate from A0N (MN4, MP4) conducts while S is
low and the gate from A1N (MN5, MP5) while S is high.

With A0 equal to A1, A0N and A1N stand at one level, and both the gate
that closes and the gate that opens join M to it. Between the two, M rests
on its own charge for no longer than the select inverter's delay, so M and
Y hold while S switches. A static AND-OR multiplexer would dip there for
about an inverter delay, and the transmitter's driver would pass the dip to
the laser between two equal bits.

.. list-table:: Ports
   :header-rows: 1

   * - pin
     - direction
     - description
   * - A0
     - input
     - data, passed while S is low
   * - A1
     - input
     - data, passed while S is high
   * - S
     - input
     - select
   * - Y
     - output
     - S ? A1 : A0
   * - VDD, VSS
     - supply
     - Metal1 rails

Sizes
-----

In the transmitter front the data inputs change only while they are not
selected, so every bit boundary is an edge of S. The arcs from A0 and A1
are setup paths, and the even bit through A0 limits the block's rate. The
data devices therefore have the fastest sizes that the layout allows:
minimum lengths, and data inverters as wide as the channel that they share
with the select and M wires (see Layout).

.. list-table:: Transistors (W / L in um)
   :header-rows: 1

   * - stage
     - start, NMOS / PMOS
     - drawn, NMOS / PMOS
   * - select inverter, S to SN (MN1, MP1)
     - 0.5 / 0.45, 1.1 / 0.40
     - 0.3 / 0.45, 1.1 / 0.40
   * - data inverters (MN2, MP2 and MN3, MP3)
     - 0.5 / 0.45, 1.1 / 0.40
     - 0.72 / 0.45, 1.55 / 0.40
   * - transmission gates (MN4, MP4 and MN5, MP5)
     - 0.5 / 0.45, 1.1 / 0.40
     - 0.3 / 0.45, 0.6 / 0.40
   * - output inverter, M to Y (MN6, MP6)
     - 0.87 / 0.45, 1.91 / 0.40
     - unchanged

- S drives the select inverter and one device of each gate, so its input
  capacitance, and with it the load of the S arcs, is the largest. Smaller
  gate devices and a smaller MN1 cut it.
- The channel limits a data inverter's PMOS to 1.55 um and holds the top
  of its NMOS at 1.14 um. A 0.72 um NMOS reaches that top from 0.42 um,
  where the other narrow NMOS stand, and the PMOS is about 2.2 times as
  wide, as in the output inverter.
- A trial with 0.87 um data NMOS, grown downwards as MN6 is, passed the
  same checks. It sped up the A0 arc with Y rising, but the one with Y
  falling, the slower of the two, was 7 ps slower at tt and 9 ps at ss,
  with 7 % more input capacitance on A0 (``char/characterise.tcl`` on the
  trial's extracted netlist, read as ``make mux-select`` reads it).
- A buffer that makes the gates' S from SN takes load off the S pin, but
  its extra stage skews the two devices of each gate and made the S arcs
  slower still in an estimate on the extracted netlist, so the select path
  has no added stage.

An earlier version lengthened the data inverters to 0.60 and 0.55 um to
bring the data arcs within 15 % of the S arcs, which took the cell to 13
sites. That balance does not matter in the front, where the data arcs only
have to settle before the select edge.

Select delays
-------------

Every crossing of Y follows an edge of S by the delay from that edge of S
to that edge of Y. The even bit starts at a falling edge of S, when the
gate from A0N opens, and the odd bit at a rising edge, when the gate from
A1N opens. For each edge of Y, the crossings that start odd bits therefore
stand off those that start even bits by the difference d between the
delays from rising and from falling S. An even and an odd bit of the same
value differ in width by the sum of the two edges' differences, and the
crossings of one edge of Y spread by d against the best-fit bit clock,
which the block's jitter row counts.

The difference comes from the select inverter. At each edge of S, one
device of the opening gate takes S and switches at once, and the other
waits for SN. After a rising S, MN5 pulls M low at once and MP5 pulls it
high only after SN falls, so rising S is the faster edge for Y rising and
the slower one for Y falling. After a falling S the roles of the two
devices are exchanged.

We hold the difference for each edge of Y below 50 ps. The block's jitter
row allows 0.1 UI, 160 ps at 622 Mbps, for all sources together, and
50 ps is a little under a third of it. The rest is left to the clock's own
duty cycle, the difference between the rise and fall delays of the MUX2
and the output driver, and the driver's skew. An even and an odd bit of the
same value then differ by at most 100 ps, 6 % of the bit time of 1.608 ns.
The cell meets the limit with 24 ps of margin at tt and 17 ps at ss.

The delays are read from the characterised cell at the point of ``make
verilog``, through OpenSTA from the Liberty at an input slew of 100 ps into
four times the switching pin's own capacitance. The condition of each S
path tells which edge of S moves Y: with A0 low and A1 high Y follows S,
and with A0 high and A1 low it follows the complement of S.
``benches/mux_select_check.tcl`` takes the largest delay from each edge of
S to each edge of Y and fails where a difference reaches the limit or where
an S path leaves the edge of S unknown. ``make mux-select`` runs it on
Verilog models of the rebuilt Liberty in ``build/lib`` at tt and ss, and
``tests/test_mux_select.tcl`` runs it on the committed Liberty.

.. list-table:: Delays to Y in ps, from ``make mux-select``: the drawn cell's on the Liberty of commit 259dd0a, the 13-site cell's on that of commit 444d790, read the same way
   :header-rows: 1

   * - arc
     - tt, 13 sites
     - tt, drawn
     - ss, 13 sites
     - ss, drawn
   * - S rising to Y rising
     - 263
     - 254
     - 385
     - 369
   * - S falling to Y rising
     - 284
     - 276
     - 417
     - 402
   * - difference, Y rising
     - 21
     - 22
     - 32
     - 33
   * - S rising to Y falling
     - 307
     - 296
     - 449
     - 432
   * - S falling to Y falling
     - 282
     - 270
     - 418
     - 399
   * - difference, Y falling
     - 25
     - 26
     - 31
     - 33
   * - A0 to Y rising, falling
     - 271, 292
     - 225, 236
     - 402, 430
     - 330, 349
   * - A1 to Y rising, falling
     - 261, 286
     - 221, 237
     - 387, 421
     - 324, 351

The slowest A0 arc of the drawn cell is 19 % faster than that of the
13-site cell at tt and at ss, and the input capacitance of A0 and A1 at tt
fell from 5.9 and 5.7 fF to 4.6 and 4.5 fF.

Held output
-----------

``make mux-hold`` switches S of the extracted cell, loaded by four
hv33_inv_1, with A0 and A1 both high and then both low, at 20 to 80 %
times of 0.02, 0.1 and 0.8 ns. ``benches/mux_hold_check.tcl`` takes the
larger distance of Y from its rail, below or above it, and holds it to its
limit.

.. list-table:: Largest excursion of Y, in percent of the supply, from ``make mux-hold``
   :header-rows: 1

   * - corner
     - A0 and A1 high
     - A0 and A1 low
   * - tt
     - 0.44
     - 0.39
   * - ss
     - 0.55
     - 0.47

The largest excursions come at the fastest edges of S.

Layout
------

The cell is 12 sites wide, 5.76 by 4.62 um (26.61 um2), and is wired in
poly and Metal1 alone. All twelve transistors stand in one NMOS and one
PMOS diffusion in the same order, which is the only order that puts them
on one diffusion each:

    SN | MN1 | VSS | MN2 | A0N | MN4 | M | MN5 | A1N | MN3 | VSS | MN6 | Y

The select inverter sits at one end and the output inverter at the other,
so S and SN must pass the A0 inverter and its A0N column, and M must pass
the A1 inverter and its A1N column. They pass in poly, under the Metal1
columns and between two pads into which each data inverter's gate is
split, and the data pin joins the two pads. The channel between the data
inverters' diffusions holds two pads and two poly wires and nothing to
spare, with the NMOS's top at 1.14 um and the PMOS 1.55 um wide.

- At the transmission gates SN drops into MN4 and climbs to MP5, S climbs
  into MP4 and reaches MN5 over a Metal1 jumper that SN passes under, and M
  leaves its column on Metal1 to a poly pad beyond SN. M stands 0.24 um
  further from MN4 than Cnt.f asks, to make room for these four columns.
- MN1 and MP1 also have gates of their own, joined by the S pin.
- The A0 pin reaches left to its Metal2 track over the left supply column,
  and the A1 pin right over the right one, each between that column's two
  contacts. The A1 pin's landings stop M1.b short of the contacts, and
  Metal1 caps on its two poly contacts complete it, so its LEF shape has
  three rectangles.

.. list-table:: Signal pins (Metal1; Via1 landings at Metal2 track x and Metal1 track y)
   :header-rows: 1

   * - pin
     - Via1 landings
   * - A0
     - x = 1.20 at y = 1.47, 1.89 and 2.31
   * - A1
     - x = 4.56 at y = 1.47, 1.89 and 2.31
   * - S
     - x = 0.72 at y = 1.05, 1.47 and 1.89
   * - Y
     - x = 5.52 at every Metal1 track from y = 0.63 to 3.99

Because the jumper joins the S pin through poly, Magic's LEF lists its
Metal1 as a second shape of pin S. It is 0.16 um wide, too narrow for a
Via1 landing.

The planted fault ``tests/faults/mux2_select_swap.patch`` exchanges S and
A0 in the schematic and the layout script alike. LVS still matches, and
the logic check must find that the cell computes Y = A0 ? A1 : S.
