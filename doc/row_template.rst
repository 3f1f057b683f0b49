Row template
============

Every hv33 layout script sources ``tech/row_template.tcl``, which draws the
rails, the NWell, the pSD band and the ThickGateOx of a cell and holds the
numbers below. A cell is a whole number of sites wide and is drawn once; rows
are flipped so that neighbouring rows share a rail.

Numbers
-------

Coordinates are in um from the cell's lower left corner. Rules are those of
the SG13G2 Layout Rules (Physical Layer Design Rules and Latch-up Rules).

.. list-table::
   :header-rows: 1
   :widths: 28 24 48

   * - item
     - value
     - rule or reason
   * - SITE hv33Site
     - 0.48 by 4.62, CLASS CORE, SYMMETRY Y
     - width is the Metal2 pitch of the kit's technology LEF, height is
       11 Metal1 pitches of 0.42
   * - cell width
     - a whole number of sites
     - hv33_inv_1 is 3 sites (1.44), tap and endcap 2, fills 1 and 2
   * - rails
     - Metal1, 0.44 wide, centred on the bottom (VSS) and top (VDD) edge
     - half of each rail lies in the cell, so flipped rows share one rail
   * - signal Metal1 to rail
     - 0.22 at least
     - M1.e (0.22), since the rail is wider than 0.3
   * - signal Metal1 to cell side
     - 0.11 at least
     - half of M1.e, so two neighbours keep 0.22
   * - Metal1 tracks
     - horizontal, pitch 0.42, offset 0.21
     - ``tech/tracks.tcl`` gives them to OpenROAD with make_tracks
   * - Metal2 tracks
     - vertical, pitch 0.48, offset 0.24
     - as above
   * - signal pins
     - Metal1, each holding a Via1 at two or more Metal2 track crossings
     - a Via1 of 0.19 needs 0.01 and 0.05 of Metal1 around it (V1.c, V1.c1)
   * - NMOS active
     - from 0.27 to 1.14 (Wn up to 0.87)
     - 0.27 is Gat.c (0.18) of poly end cap plus half of Gat.b (0.18), and
       TGO.a (0.27) at the block's lower edge
   * - NWell
     - from 1.76 to 4.93, over the whole width
     - NW.d1 (0.62) above the NMOS top; 0.31 past the VDD edge merges with
       the flipped row above
   * - PMOS active
     - from 2.38 to 4.29 (Wp up to 1.91)
     - NW.c1 (0.62) above the NWell edge; at least 0.31 below the VDD edge,
       because the top row's NWell passes that edge by only 0.31 and NW.c1
       asks 0.62
   * - pSD
     - from 1.76 to 4.69 (0.07 past the VDD edge), over the whole width
     - pSD.j1 (0.40) from the NMOS gates holds with 0.62; pSD.i1 (0.40)
       around a PMOS gate at 4.29 reaches 4.69, and Magic grows it there
       anyway, so a band that stopped at the edge would leave two such bumps
       of neighbouring cells closer than pSD.b (0.31) in a row whose VDD edge
       is open
   * - ThickGateOx
     - over the whole cell, from Magic's mask hints
     - TGO.e and TGO.f (0.86) hold at every abutment; Magic adds TGO.a
       (0.27) around each thick active, past the cell side
   * - active to cell side
     - 0.105 at least
     - half of Act.b (0.21)
   * - taps
     - row cells carry no ties; hv33_tap, 2 sites, every 20 of row
     - no device is farther than 10 from a tie, half of LU.a and LU.b (20)
   * - hv33_tap ties
     - substrate tie 0.265 to 0.695 by 0.27 to 0.85; n-tap 0.185 to 0.775
       by 3.19 to 4.28
     - NW.f1 (0.62) and NW.e1 (0.62) from the NWell edges; pSD rings the
       n-tap 0.03 off it (pSD.d1) and keeps half of pSD.a (0.155) at each
       side; the substrate tie's pSD keeps pSD.d (0.18) from a neighbour's
       NMOS and pSD.b (0.31) from the next tap's
   * - row ends
     - hv33_endcap, 2 sites, at both ends of every row
     - an active 0.105 from a cell side needs NW.c1 (0.62) and TGO.a
       (0.27) beyond it
   * - one-site cells
     - hv33_fill_1 only between other cells
     - 0.48 is narrower than TGO.f (0.86) and NW.a (0.62)

The thick-oxide minimum gate lengths are 0.45 for the NMOS (Gat.a3) and
0.40 for the PMOS (Gat.a4), and gates on one active are at least 0.25
apart (Gat.b1). A diffusion contact is a 0.16 cut with 0.07 of active
around it (Cnt.c) and 0.11 from the gate (Cnt.f).

How the numbers were checked
----------------------------

``signoff run signoff/hv33.toml`` places each row cell for its DRC between
taps and endcaps (endcap, tap, cell, tap, endcap), and a fill, tap or endcap
beside the inverter. Its abutment check lays every pair of row cells side by
side in every flip, in rows that share both rails, with taps along them. Both
run the kit's KLayout decks (the main deck and the maximal rule deck), and
``.ci/run`` runs them whole on every change.

hv33_inv_1 is drawn in full: a single-finger NMOS of 0.87 by 0.45 and PMOS
of 1.91 by 0.40, which fill their bands, the input on a poly contact between
them, the output on a Metal1 strip that holds a Via1 on the Metal2 track at
x = 1.20 at every Metal1 track from y = 0.63 to 3.99, and the input on a
Metal1 bar that holds one at x = 0.24 and x = 0.72 on the Metal1 tracks at
y = 1.47 and 1.89. It passes drc, abutment, lvs, pex, lef and original.

A placement study drew the 26 transistors of a rising-edge flip-flop with
asynchronous active-low reset in the template without signal wiring, and
laid three rows of endcap, tap, two inverters, the flip-flop placement, an
inverter, tap and endcap. The middle row was flipped and shared the VDD
rail with the lowest row and the VSS rail with the highest, whose VDD edge
and the lowest row's VSS edge stayed open, as at a block's edges. The
kit's main and maximal decks ran on them. Its last run, at commit cc2db48,
found no violation of the main deck's 590 rules or the maximal deck's 272
on the three rows (20.16 by 13.86). The study's script and runner were
removed after that run, because signoff's drc, abutment and routed checks
run the same decks on every cell and on the routed block. The routed
txfront block has five rows, so both its open edges are seen by the routed
check, the VDD edge of its highest row and the VSS edge of its lowest.

.. list-table:: Transistors of the flip-flop placement (L 0.45 NMOS, 0.40 PMOS; W in um)
   :header-rows: 1

   * - stage
     - NMOS
     - PMOS
   * - clock inverters, CLK to CKN to CKP
     - 0.5, 0.5
     - 1.1, 1.1
   * - master transmission gate, D to A
     - 0.5
     - 1.1
   * - master NAND of A and RESET_B
     - 0.8, 0.8
     - 0.9, 0.9
   * - master feedback, weak, clocked
     - 0.3, 0.3
     - 0.5, 0.5
   * - slave transmission gate
     - 0.5
     - 1.1
   * - slave feedback NAND with RESET_B, weak, clocked
     - 0.3, 0.3, 0.3
     - 0.5, 0.5, 0.5
   * - slave inverter
     - 0.3
     - 0.5
   * - output inverter, to Q
     - 0.87
     - 1.91

The placement is 25 sites (12.00) wide, with 0.05 to spare at the right
side. The PMOS row sets the width with four diffusion strips and 19 poly
contacts between the bands, and the widest devices fill their bands, so the
4.62 height, the NWell edge at 1.76, the PMOS band from 2.38 to 4.29 and the
0.105 side margin hold for the flip-flop. Both decks are clean on the three
rows. With the pSD band stopped at the VDD edge, the maximal deck reports
two pSD.b violations at the highest row's open edge, one between the two
inverters and one between the flip-flop placement and the inverter after
it, which is why the band reaches 4.69.

Row height
----------

The row was 5.04 (12 pitches) when the first cells passed. It is now 4.62
(11 pitches), because the inverter's fanout-of-four delay moves by less than
3 % at either corner with the smaller devices and the flip-flop placement
still fits 25 sites with both decks clean. The row is 11 Metal1 pitches high. The gap of 1.24 between the NMOS top and
the PMOS bottom (NW.d1 and NW.c1, 0.62 each) and the margins above and below
the bands are those of a 12-pitch row, so the 0.42 comes out of the device
widths. The widest single-finger stage is Wn 0.87 and Wp 1.91, which leaves
0.02 to spare (0.27 + 0.87 + 1.24 + 1.91 + 0.31 = 4.60). Every cell keeps
its width in sites, so its area is 8.3 % smaller than on a 5.04 row.

The inverter's fanout-of-four delay hardly moves with the smaller devices,
because its load is four copies of itself and shrinks with it.

.. list-table:: Fanout-of-four delay of hv33_inv_1, fall / rise in ps, from ``make fo4``, on the 5.04 row at commit d4cf57b and on the 4.62 row
   :header-rows: 1

   * - run
     - Wn 1.0, Wp 2.2, 5.04 row
     - Wn 0.87, Wp 1.91, 4.62 row
     - change
   * - tt, schematic
     - 140.9 / 158.7
     - 141.3 / 158.5
     - +0.25 % / -0.11 %
   * - ss, schematic
     - 212.7 / 228.9
     - 213.3 / 229.0
     - +0.29 % / +0.04 %
   * - tt, extracted
     - 125.4 / 135.1
     - 128.4 / 137.9
     - +2.4 % / +2.0 %

Between the bands, the contact landings of the flip-flop placement leave
1.28 of clear height at either row height. A 0.16 Metal1 wire on the
router's grid keeps M1.b (0.18) from the landings of both bands on two
tracks of the 4.62 row (y = 1.47 and 1.89), against one of the 5.04 row
(y = 1.89), because the grid falls differently in the gap. Off the grid the
gap holds three minimum wires at either height. That is what the
flip-flop's clock pair and reset need where they run side by side over its
gate contacts, from about x = 4.9 to 7.7. Near x = 5.5 the master's nodes A
and B pass as well, five nets in all, so two of them need poly or Metal2
there at either height. The drawn flip-flop below avoids this by moving its
transistors away from the gap.

The drawn flip-flop
-------------------

hv33_dfrtp_1 (``cells/hv33_dfrtp_1/hv33_dfrtp_1.tcl``) is drawn in the 25
sites of the placement study, 12.00 by 4.62 (55.44 um2), and is wired in
Metal1 and poly alone, with no Metal2. It passes drc, abutment, lvs, pex,
lef and original.

Its transistors sit in three NMOS and four PMOS strips, drawn with
``hv33::strip`` of the row template. Shared diffusions follow the circuit's
nets, which the placement study did not need to respect.

.. list-table:: Strips of hv33_dfrtp_1, from left to right (diffusion nodes and devices)
   :header-rows: 1

   * - band
     - strips
   * - NMOS
     - CKN MN1 VSS MN2 CKP; D MN3 A MN7 N2 MN6 VSS MN5 N1 MN4 B MN8 C MN9
       N3 MN10 N4 MN11 VSS; E MN12 VSS MN13 Q
   * - PMOS
     - CKN MP1 VDD MP2 CKP; D MP3 A MP7 P2 MP6 VDD MP5 B MP4 VDD; B MP8 C
       MP10 P3 MP9 VDD MP11 C; E MP12 VDD MP13 Q

Unlike the placement study, the NMOS stand low and the PMOS hang from the
top of their bands. An NMOS of W 0.5 or less starts at 0.42, the lowest
edge at which a cut keeps M1.c1 and the rail's 0.22 (cut from 0.49, less
Cnt.c). MN4, MN5 and MN13 end at 1.14, and every PMOS ends at 4.29. The
supply contacts then strap straight to their rails, and the channel between
the bands runs from the top of the 0.3 NMOS (0.72) to the bottom of the 0.5
PMOS (3.79). It holds these Metal1 tracks:

.. list-table:: Metal1 tracks between the bands of hv33_dfrtp_1 (y of the wire's centre)
   :header-rows: 1

   * - y
     - master (x up to 6.7)
     - slave and output
   * - 0.96
     - B from MN4 and MN8 to the gate of MN6
     - E from MN12 to the gate of MN10
   * - 1.36
     - A from MN3 and MN7 to the gate of MN4
     - C from MN8 and MN9 to the output gates
   * - 1.70
     - CKP from MN7 to MN8
     - CKP, rising to 2.91 at x = 7.9 for MP9
   * - 2.20
     - CKN from MP7 to MP8
     -
   * - 2.73
     - RESET_B, with its pin from x = 6.34 to 7.11
     - RESET_B, rising to 3.25 at x = 7.4 for MN11 and MP11
   * - 3.10
     - A from MP3 and MP7 to the gate of MP4
     -
   * - 3.44
     - B from MP5, MP4 and MP8 to the gate of MP6
     -
   * - 3.59
     -
     - C from MP8, MP10 and MP11

The wiring taught us the following.

- A Metal1 column that joins an NMOS drain to a PMOS drain closes the
  channel at that column. A, B and C therefore leave their NMOS and PMOS
  contacts on separate tracks, low and high, and meet through the poly of a
  gate they drive (MN4 and MP4 for A, MN6 and MP6 for B, the output gates
  for C). The clocks and the reset pass between the two tracks.
- Only CKN, CKP, D, E and Q have such columns. The clocks cross the D and
  CKP columns in poly: CKN just above the NMOS, from the gate of MN2 to MN3,
  and CKP just below the PMOS, from a contact on the CKP column to MP3. C
  reaches the output gates in poly under the E column.
- In the master, MN3 and MN7 take CKN and CKP while MP3 and MP7 above them
  take CKP and CKN, so the two clocks cross once: CKN in poly from MN3 to
  MP7 under the A contacts, and CKP in Metal1 from MP3 to MN7.
- Where an NMOS gate rising into the channel and a PMOS gate of another net
  coming down overlap in x, the PMOS poly must end 0.18 above the NMOS poly.
  In the slave this stacks MN8's contact, the CKN jog, the E jog and MP9's
  contact, which is why CKP climbs to 2.91 for MP9 and the reset moves up to
  3.25.
- A supply contact over which a track passes is cut short: MP4's VDD cut
  starts at 3.75 and that of MP9 and MP11 at 3.90.
- A 0.16 wire that ends inside a contact's 0.26 Metal1 leaves a notch that
  breaks M1.a or M1.b. Wires are extended by half their width at both ends,
  and the wire from a diffusion contact to its track is as wide as the
  contact's Metal1.

.. list-table:: Signal pins of hv33_dfrtp_1 (Metal1; Via1 landings at Metal2 track x and Metal1 track y)
   :header-rows: 1

   * - pin
     - shape
     - Via1 landings
   * - D
     - 2.055 to 2.455 by 1.325 to 2.035, on the D column
     - x = 2.16 at y = 1.47 and 1.89
   * - CLK
     - 0.615 to 0.825 by 1.745 to 2.455, around the gate contact of MN1 and MP1
     - x = 0.72 at y = 1.89 and 2.31
   * - RESET_B
     - 6.335 to 7.105 by 2.625 to 2.835, on the reset track
     - y = 2.73 at x = 6.48 and 6.96
   * - Q
     - 11.655 to 11.865 by 0.44 to 4.18, on the Q column
     - x = 11.76 at every Metal1 track from y = 0.63 to 3.99

Rail current
------------

The kit limits the average current in each wire and cut for 11 years at
105 C (SG13G2 Process Specification, section 2.15, Maximum Current
Densities). The figures that bear on the row cells and their straps are:

.. list-table::
   :header-rows: 1

   * - layer
     - limit
     - in hv33
   * - Metal1, 0.16 to 0.36 wide
     - 0.36 mA
     - signal wires and supply straps inside a cell
   * - Metal1, wider than 0.36
     - 1 mA per um of width
     - the 0.44 rails carry 0.44 mA at most
   * - Metal2, 0.2 to 0.3 wide
     - 0.6 mA
     - a default route
   * - Metal2, wider than 0.3
     - 2 mA per um of width
     - the output driver's straps and outputs
   * - Contact
     - 0.3 mA each
     - a diffusion or poly contact
   * - Via1
     - 0.4 mA each
     - a strap or pin landing

A rail is shared by two flipped rows, and between two supply straps it feeds
every cell of both rows up to the midpoint between the straps. With straps
P apart and an average supply current of J per um of row, the rail carries
J times P near a strap, which must stay under 0.44 mA. A row cell draws
C V f on average. By hand, the inverter with a fanout-of-four load of about
30 fF (four inputs of about 6 fF, its own drains and some wire) that
charges once in every 3.215 ns clock draws about 31 uA, and a clock buffer
driving about 110 fF draws about 115 uA. Rows of such cells stay
under 3 uA per um, so straps 40 um apart keep the rails near 0.12 mA, a
quarter of the limit. The block's strap pitch is chosen from these figures
and the current-density check of the routed block replaces them with
measured currents once it exists.

The output driver draws more than four rails can carry, so it does not feed
from its rails alone. Its Metal2 straps are described in the next section.

Output driver
-------------

hv33_outdrv is the one row cell with ties of its own, the exception to the
tapless rule. It is 128 sites wide (61.44 by 4.62, 283.85 um2), three times
the tap pitch. The true half (Y) lies left of the centre line and the
complement half (YN) is its mirror image. Five tie columns, each two sites
wide with the substrate tie and n-tap of hv33_tap, stand at both ends,
between the halves and between the inner stages and the output stage of each
half, at x = 0, 19.525, 30.24, 40.955 and 60.48. The farthest active, in the
middle of an output NMOS, is 9.55 from a substrate tie. In the block the
driver is a fixed instance placed before the taps are inserted, and the
tap-pitch check counts its ties.

A drives only the input inverter MP1/MN1, whose output AN feeds the
complementary split. In the true half the splitter MP2/MN2 inverts AN to XP,
and in the complement half the pass gate MP3/MN3, held on by its gates at VSS
and VDD, passes AN to XN. The middle inverters MP5/MN5 and MP6/MN6 drive the
output stages MP9/MN9 (Y) and MP10/MN10 (YN). Two couplings align the halves:
the latch MP7/MN7 and MP8/MN8 between M1P and M1N, and MP4, which pulls XN up
once XP has fallen. Each is at most a third of the stage it holds, in width at
equal length, and no stage has to overpower a latch to switch its node.

``make input-load`` holds this at ss: an x1 hv33_mux2_1, switched by S with
A0 low and A1 high, drives A with the driver's stated loads, and the same
multiplexer beside it drives a capacitor of A's capacitance in the ss
Liberty. Each 20 to 80 % edge into the driver may be at most 15 % slower
than the same edge into the capacitor.

.. list-table:: Edges of the x1 MUX2's output at ss, in ps, from ``make input-load`` with the 12-site MUX2
   :header-rows: 1

   * - driver
     - A in the ss Liberty
     - rise into A, into the capacitor
     - fall into A, into the capacitor
     - ratios
   * - before, at commit 444d790
     - 50.7 fF
     - 809.7, 444.9
     - 682.5, 393.7
     - 1.820 and 1.734, fails
   * - with the input inverter
     - 10.6 fF
     - 122.9, 126.0
     - 123.4, 127.5
     - 0.975 and 0.968

.. list-table:: Transistors of hv33_outdrv (W in um, L 0.40 for every PMOS and 0.45 for every NMOS)
   :header-rows: 1
   :widths: 22 18 12 12 12 12 12

   * - devices
     - stage
     - input
     - output
     - PMOS W
     - NMOS W
     - fingers
   * - MP1, MN1
     - input inverter
     - A
     - AN
     - 3.82
     - 1.43
     - 2, 2
   * - MP2, MN2
     - splitter
     - AN
     - XP
     - 3.77
     - 1.68
     - 2, 2
   * - MP3, MN3
     - pass gate
     - AN
     - XN
     - 3.82
     - 1.29
     - 2, 2
   * - MP4
     - pull-up of XN
     - XP
     - XN
     - 0.665
     - none
     - 1
   * - MP5, MN5 and MP6, MN6
     - middle inverters
     - XP, XN
     - M1P, M1N
     - 8.65
     - 2.96
     - 5, 4
   * - MP7, MN7 and MP8, MN8
     - latch
     - M1N, M1P
     - M1P, M1N
     - 1.855
     - 0.74
     - 1, 1
   * - MP9, MN9 and MP10, MN10
     - output stages
     - M1P, M1N
     - Y, YN
     - 43.93
     - 9.57
     - 23, 11

The output stages give 90 % swing into 2 kOhm at ss, and their pull-down is
sized for a fall about 1.3 times slower than the rise (design review, rows 4
and 14). The other stages are sized for the skew between Y and YN on the
extracted layout at tt and ss.

- Because the rising output is the faster one, the NMOS of the middle
  inverters is kept weak. M1P or M1N then falls, and turns its output PMOS
  on, a little after the other has risen.
- XN follows AN through the wide pass gate before XP has switched, but with a
  slower edge, and the middle inverter of the complement half takes longer on
  that edge. MP2 sets the skew after a rising A and MN2 the skew after a
  falling A.
- MP4 ties the late part of XN's rise to XP's fall, which brings the skew
  after a falling A, the edge that moves most between tt and ss, closer at the
  two corners. It is 0.665 against the 3.82 of MP1 and of MP3, through which
  XN rises. Keepers on XP, and an NMOS pulling XN down, moved the skew further
  apart between the corners in simulation, and the split has no others.
- MP1 is as wide as its two fingers allow, because XN rises through it, and
  MN1 pulls XN down against MP4.
- The latch is 1.855/0.74 against the 8.65/2.96 of the middle inverters.

.. list-table:: Figures of the outdrv rows on the extracted driver, from ``signoff sim signoff/hv33.toml outdrv --corner tt`` and ``--corner ss``
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - tt
     - ss
   * - swing
     - 94.94 %
     - 91.90 %
   * - slowest 20 to 80 % edge
     - 121.4 ps
     - 171.5 ps
   * - skew between Y and YN
     - 7.9 ps
     - 5.0 ps
   * - skew over 30 mismatch samples
     - 5.9 to 10.8 ps
     - 2.0 to 8.4 ps
   * - crossing level
     - 48.9 to 49.8 %
     - 45.0 to 45.4 %
   * - change of the static supply current between A low and A high
     - 0.0003 %
     - 0.0003 %
   * - the same over 30 mismatch samples, 3 sigma
     - 0.032 %
     - 0.049 %

Outputs that switch together cross at the middle of their swing, which at ss
is near 46 % of VDD, because the high level is 0.92 VDD (design review,
row 14). The first driver crossed at 49.2 to 54.7 % because its rising output
led by 17.8 ps at ss and 23.5 ps at tt (``signoff run signoff/hv33.toml`` on
commit 9c66736). With Y and YN within 8 ps the crossing lies at 45 % at ss and
49 % at tt.

The capacitance of A is that of MP1/MN1, 10.56 fF at ss and 10.95 fF at tt
(``make lib``). The first driver, whose A fed a pass gate into a node held by
full-strength keepers, had 50.67 and 57.47 fF in the Liberty of commit
9c66736.

.. list-table:: Delays from A in the Liberty at an input slew of 100 ps and the smallest load of its tables (27.34 fF at tt, 18.75 fF at ss), of this driver (``make lib``) and of the first (commit 9c66736)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - arc
     - first driver, tt
     - tt
     - first driver, ss
     - ss
   * - A to Y, rise
     - 360.7 ps
     - 410.3 ps
     - 504.1 ps
     - 570.7 ps
   * - A to Y, fall
     - 435.7 ps
     - 384.9 ps
     - 616.4 ps
     - 557.2 ps
   * - A to YN, rise
     - 404.7 ps
     - 365.6 ps
     - 565.5 ps
     - 524.1 ps
   * - A to YN, fall
     - 393.0 ps
     - 425.6 ps
     - 556.6 ps
     - 605.9 ps

Metal2 is the driver's own. The supply straps run over both rails, the Y and
YN pins are Metal2 plates over the output stages, and four wires cross the
centre between the halves (M1P, M1N, XP and AN). A fifth, short one joins the
two XN contacts of the pass gate. A is a Metal1 column over the gate of the
first finger of MP1/MN1, on the Metal2 track at x = 29.04, and the router
reaches it at y = 1.05 and 1.47, where no Metal2 is drawn. The two contact
columns beside it are 0.16 wide, to keep M1.b from it.

The straps and vias are sized for 2.6 mA from VDD and 1.0 mA into VSS with A
alternating at 622 Mbps, and for 1.6 mA out of an output held high, entering
at either end of the cell. On the extracted netlist at tt with the stated
loads, ``benches/outdrv_supply.sp`` (through ``benches/run_bench.tcl``) gives
2.43 mA, 0.85 mA and 1.57 mA, and 2.54 mA, 0.95 mA and 1.57 mA for the first
driver of commit 9c66736. Via1 never sit on the rail at the cell edge, where
they would meet those of a flipped copy, so the straps are joined to the
source columns.

.. list-table:: Supply and output wiring of hv33_outdrv (widths in um, limits for 11 years at 105 C)
   :header-rows: 1

   * - item
     - drawn
     - design current
     - limit
   * - VDD strap over the output stages
     - Metal2 1.90 wide, y = 2.94 to 4.84
     - 2.6 mA
     - 3.8 mA
   * - VDD strap over the inner stages
     - Metal2 1.34 wide, y = 3.50 to 4.84
     - 1.6 mA, the far half's share
     - 2.68 mA
   * - VSS strap
     - Metal2 0.90 wide, y = -0.22 to 0.68
     - 1.0 mA
     - 1.8 mA
   * - Via1 to VDD
     - 92, three on each output source column and two on each inner one but
       the narrow one beside the A pin
     - 2.6 mA
     - 36.8 mA
   * - Via1 to VSS
     - 21, one on each NMOS source column but the narrow one beside the A pin
     - 1.0 mA
     - 8.4 mA
   * - Y and YN plates
     - Metal2 1.78 wide, y = 0.92 to 2.70
     - 1.6 mA
     - 3.56 mA
   * - Via1 to each plate
     - 18, one on each of 12 PMOS and 6 NMOS drain columns
     - 1.6 mA
     - 7.2 mA
   * - output PMOS source and drain contacts
     - 12 source and 12 drain columns of five cuts
     - 1.6 mA
     - 18 mA

The rail is joined to its strap all along, so it takes part of the current
in proportion to its conductance. Over the output stages that is 16 % (Metal1
of 0.44 at 110 mOhm per square beside Metal2 of 1.90 at 88 mOhm), 0.41 mA of
2.6 mA, and over the inner stages 21 % of 1.6 mA, 0.33 mA. Both stay under the
0.44 mA of the rail. Every source and drain column is 0.26 of Metal1 and
carries at most 0.13 mA, against 0.36 mA, but the two 0.16 columns of MP1/MN1
beside the A pin, which carry only the current of the input inverter.

