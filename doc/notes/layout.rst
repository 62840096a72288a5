..
   --------------------------------------------------------------------------
   layout.rst   drawn layout of the bandgap cells and ref_buf
   --------------------------------------------------------------------------

Layout of the drawn cells
=========================

The three drawn cells, bg_startup, bg_core and ref_buf, come from one gdstk
script, ``layout/core.py``, with hand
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

4 Figures of the bandgap cells
------------------------------

The areas and wiring capacitances are the signoff figures ``CELL.area_um2``
and ``CELL.wiring_fF``, given in the following table with the DRC result of
both decks (KLayout and Magic's full rules).

============ ============ ============ ================ ============ ============
Cell         Area (um2)   Wiring (fF)  Devices matched  DRC          Run time
============ ============ ============ ================ ============ ============
bg_startup   147          30.8         4                no violation 9 s
bg_core      72 784       4 032        180              no violation 41 s
============ ============ ============ ================ ============ ============

The run time is the wall time of ``signoff run signoff/CELL.toml`` on this
machine, with DRC, LVS, extraction, the three corners and the planted fault.
The rows of the two configurations are given in the following table,
extracted layout against schematic.

============================== ============== ============ ============
Row, condition                 Corner         Extracted    Schematic
============================== ============== ============ ============
core_startup, 1 us ramp (us)   tt             679.2        not run
core_startup, 1 ms ramp (us)   tt             435.1        not run
core_startup, 1 us ramp (us)   ss_cold        814.7        not run
core_startup, 1 ms ramp (us)   ss_cold        638.3        not run
core_startup, 1 us ramp (us)   ff_hot         567.2        not run
core_startup, 1 ms ramp (us)   ff_hot         274.9        not run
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

The area and wiring of bg_core are those with xcv at 64 x 64 um. The
core_startup figures come from the CI run of ``signoff run
signoff/bg_startup.toml`` after the start-up bench began to load ibias with the
new ref_buf's diode stack, and were not run on the schematic at that point.
With the earlier load they were 423 to 619 us after the 1 us ramp. The core_tc
figures are those of the same CI run and agree with the earlier ones within
0.01 ppm/C.

5 ref_buf
---------

5.1 Floorplan
~~~~~~~~~~~~~

The cell is drawn as two columns of finger rows over a routing channel
(doc/plots/ref_buf.png). The left column holds the row of bias and enable
pfets with the start mirror beside it, and the load quad above both. The
right column holds the row of bias and enable nfets, the two tail rows, and
the two rows of the pair and its cascode. Every row is drawn by ``bus_row``,
which places fingers of any size on one baseline. Sources and drains on the
well's supply drop on li to the row's tap, the others to met2 buses below the
fingers, and gates rise to met2 buses above them. The load rows, whose
fingers reach more than 14 um above their taps, have a second tap above the
gate buses. Each net is chained up its column by vertical met3 straps. A net
with chains in both columns, and every port, has a met2 bus in the channel,
and every port is labelled on its channel bus. Fingers with L=0.15 um get a
0.33 um poly head for their gate contact, as in the kit's PCell. The bandgap
cells have no gate that short, so their geometry is unchanged.

5.2 Matching
~~~~~~~~~~~~

The groups are placed as the following table gives. Every centroid given as
"at the centre" is exact by construction.

============================ ================================================================
Group                        Arrangement
============================ ================================================================
xm1 (A), xm2 (B)             quad of W=4 fingers on two rows, D A B D and D B A D, so both
                             centroids are at the centre
xm1c (a), xm2c (b)           quad of W=8 LVT fingers, d a b d and d b a d, beside the pair in
                             the same two rows and in the same pattern
xm3 (A), xm4 (B)             quad of W=15 LVT fingers, D A B D and D B A D, centroids at the
                             centre, taps above and below each row
xmt0..15 (T), xmbn (N),      two rows, D T T T T N T T T T D and D T T T T K T T T T D, so the
xmsk (K)                     tail units form four quads with the vbn diode and its copy in the
                             middle column, a dummy at each row end
xma0..7 (A), xmd (M)         3 x 3 array, A A A, A M A and A A A, xmd at the centre
xmpa, xmn0, xmn1             xmn0 xmpa xmn1 side by side in the bias pfet row, the 1:2 copy
                             placed about its diode
============================ ================================================================

Each device of the first three groups is two fingers of half its width. The
schematic keeps it whole, since LVS merges the fingers, with the drawn pd and
ps of both (17.16, 33.16 and 61.16 um), and benches/buffer_terms.sp still
reads xm1, xm2 and xm4 by name. The other devices are single fingers with
0.29 um source and drain, as the schematic gives them. Every dummy has its
gate, source and drain on the row's supply, so LVS drops it.

5.3 Figures
~~~~~~~~~~~

The figures of ``signoff run signoff/ref_buf.toml`` are given in the
following table, in the form of section 4.

============ ============ ============ ================ ============ ============
Cell         Area (um2)   Wiring (fF)  Devices matched  DRC          Run time
============ ============ ============ ================ ============ ============
ref_buf      6 881        642          51               no violation 131 s
============ ============ ============ ================ ============ ============

The buffer bench gives the figures in the following table, on the extracted
layout from ``signoff run signoff/ref_buf.toml`` and on the schematic from
``signoff sim signoff/ref_buf.toml buffer --schematic --corner
tt,ss_cold,ff_hot``. Only the phase margin is a row (buffer_stability, at
least 45 deg).

================================ ============== ============ ============
Figure                           Corner         Extracted    Schematic
================================ ============== ============ ============
Phase margin (deg)               tt             86.97        80.88
Phase margin (deg)               ss_cold        86.57        79.57
Phase margin (deg)               ff_hot         88.12        83.27
Unity-gain frequency (MHz)       tt             27.3         62.3
Unity-gain frequency (MHz)       ss_cold        28.4         63.2
Unity-gain frequency (MHz)       ff_hot         24.7         56.6
Wake settling (us)               tt             3.20         3.02
Wake settling (us)               ss_cold        3.81         3.64
Wake settling (us)               ff_hot         2.72         2.53
================================ ============== ============ ============

A trial run of the extracted deck at tt without the capacitors on vout and fb
gave the schematic's 62 MHz again. That wiring (54 and 19 fF) therefore
halves the unity-gain frequency, which raises the phase margin and lengthens
the wake settling by about 0.2 us.

6 Failures met while drawing
----------------------------

bg_startup passed DRC and LVS at its first run. Failures 6.1 to 6.5 were met
on the bandgap cells, the first on both and the others on bg_core. Failures
6.6 to 6.9 were met on ref_buf.

6.1 Wire-load capacitors refused by LVS
   LVS stopped on the cw capacitors of both schematics, which are ideal
   elements. They were removed once the cells were drawn, since the extraction
   now supplies the wiring capacitance. Those of ref_buf were removed before
   its first run for the same reason.

6.2 Implant spacing between fingers (nsdm.1, psdm.1)
   Each finger drew its own implant 0.125 um around its diffusion, so two
   fingers 0.6 um apart left implant gaps of 0.35 um against 0.38 um. One
   implant now covers the whole row. The pnp cells, 0.3 um apart, had the same
   gap in their P+ implant, which is now filled between them.

6.3 Contacts and vias off the grid (li.1, licon.1, ct.4, via.1a)
   Contact columns and vias were centred on points half a grid step off the
   5 nm grid, so their two edges rounded in different directions and came
   out 5 nm narrow or shifted off their li. Centres are now snapped before the
   half widths are added.

6.4 Latch-up distance (LU.2, LU.3)
   A W=20 pfet with one n-tap below it has diffusion 21 um from the tap,
   against 15 um, and a W=40 nfet was worse. Every row with fingers wider than
   12 um now has a second tap above its gate buses, and the OTA pair is drawn
   as two W=20 fingers a device. Their merged size is W=40 as before, and the
   schematic's pd and ps of those four devices are now the drawn 81.16 um.

6.5 Pair split in two by its inner nodes (LVS)
   When the pair was redrawn as a quad on two rows, LVS found ten nfets
   against six and the nets na, nb and tail unmatched. Each row had its own
   s1 and s2 buses, and neither net reaches the channel, so the fingers of
   xm1a and xm1b in one row no longer joined those in the other. Nets that
   stay inside the pair are now strapped on met3 from one row to the other.

6.6 Licon enclosure by li in short contact columns (li.5)
   The contact columns of the W=0.5 to 8 fingers of ref_buf ended their li
   0.02 um inside the diffusion, and the centred cuts of a short column left
   0.055 um of li beyond the last licon at each end, against 0.08 um. The bandgap's
   fingers are wide or hold a single cut, which left enough. ``bus_row`` now
   runs li past both ends of every column, down to its strap and 0.06 um
   above the diffusion.

6.7 Slot between two pads on one bus (m2.2)
   A strap that landed 0.4 um from a contact's via on the same 0.3 um bus left
   a slot of 0.025 um between their 0.37 um pads. The buses of ref_buf are now
   drawn as wide as the pad.

6.8 No room for the straps over the pair
   With the pair and the cascode drawn as four rows of their own, 6.7 and
   8.7 um wide, about ten straps had to cross them, and the script found no
   place for one. The pair and its cascode now share two rows, and a strap
   may land on any bus up to the width of its column.

6.9 Channel wiring on the output
   With every channel bus drawn across the whole cell, vout carried 71 fF and
   fb 38 fF of wiring, and the buffer's unity-gain frequency fell from 62 to
   23 MHz at tt. Each bus now ends at its last strap, which leaves 54 and
   19 fF and 27 MHz (section 5.3).

7 Planted faults
----------------

tests/faults/startup_sense_open.patch types the sense device's drain as a
net of its own in the schematic and leaves out the via from the sense route
to that drain in the layout, so the two still match. The start-up row
core_startup then fails at 2000 us. tests/faults/res_end_dummies_in_series.patch
lets the loop that deals out the resistor pairs run one column too far, so
the six end dummies join the R2 and R2' chains (73 and 71 units) and LVS
fails on both merged resistors. Both are [[fault]] entries of the cells'
configurations, with ``make layout`` as their build.
