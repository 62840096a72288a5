..
   --------------------------------------------------------------------------
   layout.rst   drawn layout of bg_startup and bg_core
   --------------------------------------------------------------------------

Layout of the bandgap cells
===========================

Both cells are drawn by one gdstk script, ``layout/core.py``, with hand
placement and straight routes. ``make layout`` writes build/gds/CELL.gds for
every cell the script knows, and ``make plots`` writes the views in
doc/plots. The MOSFETs, poly resistor units, MIM capacitors and taps follow
the kit's KLayout PCell code, and the pnp is the kit's fixed layout, read from
its GDS and placed as a cell. The figures below come from
``signoff run signoff/CELL.toml`` on the extracted layout, against the same
bench on the schematic through ``signoff sim ... --schematic``.

1 bg_startup
------------

The four devices are single fingers with 0.29 um source and drain, as in the
schematic. The two LVT pfets sit in one nwell with an n-tap below them, the
diode's gate and drain and the pull-up's source joined on met1. The two nfets
sit beside each other over a substrate tap. The sense node runs on met2 from
the pull-up drain to the sense drain and the injector gate, and vref on met2
joins the two gates it drives.

2 bg_core floorplan
-------------------

The resistor array lies at the bottom, turned so that its bars run along x,
and brings every chain end out on met2 at its upper edge. Above it a channel
holds one met2 bus for each net that joins two blocks. Above the channel
stand the pg mirror, then the OTA load, then the two rows of the OTA pair
with the pnp array and the tail mirror beside them. The two capacitors sit
on their own area to the right of the load and the pnp array. Every block
carries its nets on met2 buses over the fingers, and a vertical met3 strap
joins each block bus to its channel bus. The pair's inner nodes (s1, s2) are
strapped from one row of the quad to the other. Every port is labelled on its
channel bus.

The size of xcv is set by ``XCV_W, XCV_L`` on the first line of ``bg_core()``.
The schematic's w and l must follow it, because LVS compares capacitor sizes.
Drawn at 100 x 100 um as a trial, xcv left DRC clean and widened the cell to
87 983 um2.

3 Matching
----------

The groups are placed as the following table gives. Every centroid given as
"at the centre" is exact by construction.

============================ ================================================================
Group                        Arrangement
============================ ================================================================
Q1 and eight Q2              3 x 3 array at 7 um pitch in a substrate guard ring, Q1 in the
                             middle, the Q2 emitters joined by a met2 ring, Q1 brought up on met3
R2, R2', R3 (144 units)      3 rows of 51 bars at 1.2 um pitch: 48 active, a dummy at both ends
                             of every row and one in the middle. Each resistor's centroid is at
                             the array's centre (below).
xm1a, xm1b, xm2a, xm2b       cross-coupled quad of W=20 fingers, two for each device on
                             opposite corners: rows D a c d b D and D b d c a D, so every
                             device has its centroid at the centre of the quad
xm3a-c (A), xm4a-c (B)       D A B B D A A B D, both centroids on the middle dummy
P1 (A), P2 (B), pbias (C),   D A B T A B B D A B A C A B D, A and B centred on the middle
ptail (T)                    dummy, C and T placed symmetrically about it
xcc, xcv                     MIM capacitors on their own area, no other met3 near them
============================ ================================================================

The resistor positions are (X, Y) with X = -24 to 24 and Y = -1 to 1. R2 and
R2' each take one triple whose coordinates sum to zero, (-1, 1), (-1, -1),
(2, 0) and its mirror image, R3 takes the three point-symmetric pairs at
X = 3, and the remaining 66 pairs go alternately to R2 and R2', so that 69,
69 and 6 units are placed. Each chain runs through its units row by row,
linking neighbouring heads on met2 tracks in the channels between the rows
and changing rows through met3 lanes at the array's sides. Every dummy head
is tied to a vss track, so LVS drops the dummies.

4 Figures
---------

The areas and wiring capacitances are the signoff figures ``CELL.area_um2``
and ``CELL.wiring_fF``, given in the following table with the DRC result of
both decks (KLayout and Magic's full rules).

============ ============ ============ ================ ============ ============
Cell         Area (um2)   Wiring (fF)  Devices matched  DRC          Run time
============ ============ ============ ================ ============ ============
bg_startup   147          30.8         4                no violation 9 s
bg_core      69 942       3 884        180              no violation 41 s
============ ============ ============ ================ ============ ============

The run time is the wall time of ``signoff run signoff/CELL.toml`` on this
machine, with DRC, LVS, extraction, the three corners and the planted fault.
The rows of the two configurations are given in the following table,
extracted layout against schematic.

============================== ============== ============ ============
Row, condition                 Corner         Extracted    Schematic
============================== ============== ============ ============
core_startup, 1 us ramp (us)   tt             506.9        506.2
core_startup, 1 ms ramp (us)   tt             282.8        281.8
core_startup, 1 us ramp (us)   ss_cold        618.5        617.6
core_startup, 1 ms ramp (us)   ss_cold        451.3        444.1
core_startup, 1 us ramp (us)   ff_hot         423.5        422.8
core_startup, 1 ms ramp (us)   ff_hot         154.2        152.7
core_tc, 1.62 V (ppm/C)        tt             9.23         9.23
core_tc, 1.8 V (ppm/C)         tt             9.11         9.11
core_tc, 1.98 V (ppm/C)        tt             9.07         9.08
core_tc, 1.62 V (ppm/C)        ss_cold        9.57         9.57
core_tc, 1.8 V (ppm/C)         ss_cold        9.45         9.45
core_tc, 1.98 V (ppm/C)        ss_cold        9.41         9.41
core_tc, 1.62 V (ppm/C)        ff_hot         9.04         9.04
core_tc, 1.8 V (ppm/C)         ff_hot         8.91         8.91
core_tc, 1.98 V (ppm/C)        ff_hot         8.88         8.88
============================== ============== ============ ============

The start-up bench simulates the extracted bg_startup with the bg_core
schematic, and the tc bench the extracted bg_core with the other cells'
schematics.

5 Failures met while drawing
----------------------------

bg_startup passed DRC and LVS at its first run. The failures below were met
on bg_core, apart from the first, which both cells met.

5.1 Wire-load capacitors refused by LVS
   LVS stopped on the cw capacitors of both schematics, which are ideal
   elements. They were removed once the cells were drawn, since the extraction
   now supplies the wiring capacitance.

5.2 Implant spacing between fingers (nsdm.1, psdm.1)
   Each finger drew its own implant 0.125 um around its diffusion, so two
   fingers 0.6 um apart left implant gaps of 0.35 um against 0.38 um. One
   implant now covers the whole row. The pnp cells, 0.3 um apart, had the same
   gap in their P+ implant, which is now filled between them.

5.3 Contacts and vias off the grid (li.1, licon.1, ct.4, via.1a)
   Contact columns and vias were centred on points half a grid step off the
   5 nm grid, so their two edges rounded in different directions and came
   out 5 nm narrow or shifted off their li. Centres are now snapped before the
   half widths are added.

5.4 Latch-up distance (LU.2, LU.3)
   A W=20 pfet with one n-tap below it has diffusion 21 um from the tap,
   against 15 um, and a W=40 nfet was worse. Every row with fingers wider than
   12 um now has a second tap above its gate buses, and the OTA pair is drawn
   as two W=20 fingers a device. Their merged size is W=40 as before, and the
   schematic's pd and ps of those four devices are now the drawn 81.16 um.

5.5 Pair split in two by its inner nodes (LVS)
   When the pair was redrawn as a quad on two rows, LVS found ten nfets
   against six and the nets na, nb and tail unmatched. Each row had its own
   s1 and s2 buses, and neither net reaches the channel, so the fingers of
   xm1a and xm1b in one row no longer joined those in the other. Nets that
   stay inside the pair are now strapped on met3 from one row to the other.

6 Planted faults
----------------

tests/faults/startup_sense_open.patch types the sense device's drain as a
net of its own in the schematic and leaves out the via from the sense route
to that drain in the layout, so the two still match. The start-up row
core_startup then fails at 2000 us. tests/faults/res_end_dummies_in_series.patch
lets the loop that deals out the resistor pairs run one column too far, so
the six end dummies join the R2 and R2' chains (73 and 71 units) and LVS
fails on both merged resistors. Both are [[fault]] entries of the cells'
configurations, with ``make layout`` as their build.
