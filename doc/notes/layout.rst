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

The twelve devices are single fingers with 0.29 um source and drain, as in the
schematic. The pfets share one nwell with an n-tap below them: from the left
the replica, the kick node's coupling device and pull-up, the vref sense's
diode and pull-up on two rows, and the HVT pg clamp. The nfets stand in one row
over a substrate tap: the second injector, the kick release, the replica's
diode, the current sense, the vref sense and the injector. The gate rows of
the release, the diode and the current sense are joined on met1, the current
sense's drain meets the vref sense's source on met1, and nd rises on met2 to
the replica's drain. The sense node runs on met2 from the pull-up drain to the
sense drain and the injector gate, vref on met2 joins the gates it drives and
the clamp source, pg runs on met2 over the top of the cell to the replica's
gate, the kick pull-up's source and the second injector's drain, and the kick
node runs on met3 over the nd and vref wires.

2 bg_core floorplan
-------------------

The resistor array lies at the bottom, turned so that its bars run along x,
and brings every chain end out on met2 at its upper edge. R3 is chained from
ne, so that its nb end leaves beside the nb end of R2'. Above the array a
channel holds one met2 bus for each net that joins two blocks. Above the channel
stand the pg mirror, then the OTA load, then the two rows of the OTA pair
with the pnp array and the tail mirror beside them. The two capacitors sit
on their own area to the right of the load and the pnp array. Every block
carries its nets on met2 buses over the fingers, and a vertical met3 strap
joins each block bus to its channel bus. Each strap is placed as close as it
can go to the straps already on its channel bus, and each channel bus runs
from its first strap to its last (section 6.10). The pair's inner nodes (s1,
s2) are strapped from one row of the quad to the other. Every port is labelled
on its channel bus, at the bus's left end.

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
                             opposite corners: rows D a c b d D over D d b c a D, so every
                             device has its centroid at the centre of the quad and the two
                             inputs (a b and c d) alternate A B A B over B A B A
xm3a-c (A), xm4a-c (B)       D A B B D A A B D on one row, both centroids on the middle dummy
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
is tied to a vss track, so LVS drops the dummies. The channel below row 2
also holds the three exit tracks of the chain ends, and the channel below
row 1 keeps three empty track slots of the same depth, so that the three rows
stand at one pitch of 112.8 um. Each resistor's units then sum to zero in
both coordinates, and its centroid lies at the array's centre (section 6.11).

The load stays on one row. With three units a side, two rows would put two
units of each device in one row and one in the other, and the two centroids
would then lie a third of the row pitch apart.

4 Figures of the bandgap cells
------------------------------

The areas and wiring capacitances are the signoff figures ``CELL.area_um2``
and ``CELL.wiring_fF``, given in the following table with the DRC result of
both decks (KLayout and Magic's full rules).

============ ============ ============ ================ ============ ============
Cell         Area (um2)   Wiring (fF)  Devices matched  DRC          Run time
============ ============ ============ ================ ============ ============
bg_startup   591          80.9         12               no violation 17 s
bg_core      68 959       3 454        180              no violation 114 s
============ ============ ============ ================ ============ ============

The run time is the wall time of ``signoff run signoff/CELL.toml`` on this
machine, with DRC, LVS, extraction, the configuration's corners and the planted faults.
bg_core's figures come from ``signoff run -j 2 signoff/bg_core.toml`` on two
cores, with xcv at 32 x 32 um and both of its faults.
The rows of the two configurations are given in the following table,
extracted layout against schematic.

============================== ============== ============ ============
Row, condition                 Corner         Extracted    Schematic
============================== ============== ============ ============
core_startup, 1 us ramp (us)   tt             285.8        283.2
core_startup, 1 ms ramp (us)   tt             78.1         71.1
core_startup, 1 us ramp (us)   ss_cold        354.1        354.1
core_startup, 1 ms ramp (us)   ss_cold        198.4        197.3
core_startup, 1 us ramp (us)   ff_hot         313.3        314.0
core_startup, 1 ms ramp (us)   ff_hot         64.0         59.2
core_startup, 1 us ramp (us)   fs_lv_hot      351.6        359.9
core_startup, 1 ms ramp (us)   fs_lv_hot      96.3         81.8
core_tc, 1.62 V (ppm/C)        tt             9.27         9.28
core_tc, 1.8 V (ppm/C)         tt             9.18         9.18
core_tc, 1.98 V (ppm/C)        tt             9.14         9.14
core_tc, 1.62 V (ppm/C)        ss_cold        9.62         9.62
core_tc, 1.8 V (ppm/C)         ss_cold        9.51         9.52
core_tc, 1.98 V (ppm/C)        ss_cold        9.48         9.48
core_tc, 1.62 V (ppm/C)        ff_hot         9.07         9.07
core_tc, 1.8 V (ppm/C)         ff_hot         8.98         8.98
core_tc, 1.98 V (ppm/C)        ff_hot         8.95         8.95
============================== ============== ============ ============

The start-up bench simulates bg_startup and bg_core both extracted, and the tc
bench the extracted bg_core with the other cells' schematics. The core_startup
and core_tc figures come from ``signoff run signoff/bg_startup.toml`` and
``signoff run signoff/bg_core.toml``, and the schematic ones from ``signoff sim
CONFIG BENCH --schematic``, all on the start-up of the Bandgap design notes,
section 11.

With xcv at 64 x 64 um, the shorter channel buses of section 6.10 took
bg_core from 72 784 to 72 300 um2 and its wiring from 4 032 to 3 715 fF
(``signoff run --only pex,lvs signoff/bg_core.toml``).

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
and every port is labelled on its channel bus. vin and fb each rise on a
single met3 strap from the channel through their gate buses over the pair,
with a vss strap between them, and a vss bus lies between them in the channel
and in each pair row (failure 6.13). Fingers with L=0.15 um get a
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
xmpa, xmn0, xmn1             side by side in the bias pfet row, all three LVT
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
ref_buf      7 029        657          51               no violation 100 s
============ ============ ============ ================ ============ ============

The buffer bench gives the figures in the following table, on the extracted
layout from ``signoff run -j 2 signoff/ref_buf.toml`` (2026-12-23T23:32Z), with
ref_buf driven by the schematic of bg_core and bg_startup, which that
configuration does not list. Only the phase margin is a row (buffer_stability,
at least 45 deg). The earlier figures of this section came from the bench with
an ideal 1.2 V and 20 nA in place of the core, and the schematic was not rerun
with the core.

================================ ============ ============ ============
Figure                           tt           ss_cold      ff_hot
================================ ============ ============ ============
Phase margin (deg)               87.10        86.45        87.71
Unity-gain frequency (MHz)       21.8         18.2         26.3
Wake settling (us)               3.18         3.84         3.39
Strobe margin (us)               0.82         0.16         0.61
================================ ============ ============ ============

A trial run of the extracted deck at tt without the capacitors on vout and fb
gave the schematic's 62 MHz again. That wiring (54 and 19 fF) therefore
halves the unity-gain frequency, which raises the phase margin and lengthens
the wake settling by about 0.2 us.

6 Failures met while drawing
----------------------------

bg_startup passed DRC and LVS at its first run. Failures 6.1 to 6.5 were met
on the bandgap cells, the first on both and the others on bg_core. Failures
6.6 to 6.9 were met on ref_buf, 6.10 to 6.12 on bg_core in its review and
6.13 on ref_buf in its review.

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

6.10 Channel wiring on the OTA nets of bg_core
   Every channel bus of bg_core ran across the whole cell, 358 um, although
   amp, mir and ne had their straps within 4 to 8 % of it. Each strap also
   went to the left end of its block bus, and R3's nb end left the array at the
   far end from that of R2'. Each strap now goes as close as it can to those
   already on its bus, R3 is chained from ne, and each bus ends at its last
   strap. The thirteen buses fell from 4 657 to 639 um in all, of which vss
   takes 338 um and ne 190 um. The wiring on the OTA's nets is given in the
   following table, extracted by ``signoff extract signoff/bg_core.toml
   bg_core`` with xcv at 64 x 64 um in both layouts.

   ============ ============ ============
   Net          Before (fF)  After (fF)
   ============ ============ ============
   na           187.8        143.5
   nb           189.0        117.8
   amp          166.6        109.6
   mir          243.1        205.2
   nc           123.5        78.4
   ne           74.9         42.0
   vref         483.6        437.6
   ============ ============ ============

   The phase margin of the core loop is given in the following table, from
   ``signoff sim signoff/backuprailgauge.toml loop --corner
   tt,ss_cold,ff_hot`` with the core extracted. The first two columns have
   xcv at 64 x 64 um, and the last is the repaired layout with xcv at
   32 x 32 um and the bg_startup of the same working tree.

   ========== ============ ============ ==================
   Corner     Before (deg) After (deg)  After, xcv 32 (deg)
   ========== ============ ============ ==================
   tt         67.15        67.31        64.26
   ss_cold    68.05        68.21        65.51
   ff_hot     66.33        66.50        63.10
   ========== ============ ============ ==================

   The margin moves by less than 0.2 deg, because the poles of na and nb lie
   above 1 MHz, far from the unity-gain frequency of 1.9 to 3.1 kHz, and amp
   carries the 12.8 pF of xcc once the level above joins it to pg.

6.11 Resistor rows at two pitches
   The channel below row 2 held the three exit tracks of the chain ends
   besides its link tracks, so row 1 stood 110.4 um above row 0 and row 2
   112.8 um above row 1. A resistor's centroid along the bars then moves with
   its share of units in the middle row. R2, R2' and R3, with 25, 21 and 2 of
   their 69, 69 and 6 units there, had their centroids 0.435, 0.365 and
   0.400 um from the array's centre and up to 0.070 um apart. The channel
   below row 1 now keeps three empty track slots, both pitches are 112.8 um,
   and all three centroids lie at the centre. These figures are computed from
   the res_high_po bodies that ``make layout`` draws. The array grew by
   2.4 um along the bars.

6.12 Pair inputs in the same order on both rows
   With rows D a c d b D and D b d c a D each device had its fingers on
   opposite corners, but the inputs stood A B B A in both rows (A for xm1a
   and xm1b, B for xm2a and xm2b). The fingers beside the end dummies all
   belonged to input A, so an edge effect on them, or a gradient of second
   order along the rows, became input offset. The rows are now D a c b d D
   over D d b c a D. Every device keeps its centroid at the centre, and the
   inputs alternate A B A B over B A B A, so each has two fingers beside a
   dummy and two inside.

6.13 vin beside fb
   vin ran beside fb in the channel and in both pair rows of ref_buf, and the
   met3 straps of both rose side by side from the channel to the pair. fb
   swings 0 to 1.23 V at every wake, and its 7.40 fF onto vin was the largest
   capacitance there. A vss bus now lies between them in the channel and in
   each pair row (``bus_row`` takes the pairs to keep apart), and each net
   rises on one strap with a vss strap between them. The coupling is 0.78 fF
   (reference buffer and ladder design notes, note 13).

7 Planted faults
----------------

tests/faults/startup_sense_open.patch types the sense device's drain as a
net of its own in the schematic and leaves out the via from the sense route
to that drain in the layout, so the two still match. The start-up row
core_startup then fails at 2000 us. tests/faults/res_end_dummies_in_series.patch
lets the loop that deals out the resistor pairs run one column too far, so
the six end dummies join the R2 and R2' chains (73 and 71 units) and LVS
fails on both merged resistors. tests/faults/res_end_dummies_both_views.patch
makes the same slip in the schematic as well, where R2 and R2' gain four and
two units, so LVS passes. The reference then rises to 1274.7 mV at tt
(extracted), outside the window of the row core_vref, which catches the
fault, and the temperature coefficient rises to 89.6 to 90.9 ppm/C, which the
row core_tc_design would also fail (Bandgap design notes, section 9). All
three are [[fault]] entries of the cells' configurations, with ``make layout``
as their build.

8 History of the sign-off runs
------------------------------

The README and the datasheet give the figures of the last CI run alone. The
earlier runs, and the figures of the design before the start-up repair of
247e874, are kept here.

8.1 CI run times
~~~~~~~~~~~~~~~~

The clean-clone runs of ``.ci/run`` on 8 cores are given in the following
table. The CPU time is the user and system time of the run's process tree.

===================== ========== ========== ==============================================
Run                   Wall (min) CPU (min)  Design and verdicts
===================== ========== ========== ==============================================
recorded at e9d1c64   29.5       165        drawn core and buffer, before the model and flow
design of 49f615b     34.8       192        model, its fault and flow added, every
                                            configuration SIGNOFF PASS
same, second run      37.6       216        codes mismatch row ahead of the offset rows
247e874               24.7       123.5      start-up repair, converter SIGNOFF OPEN
3f58de9               25.0       125.6      same design as 247e874, same verdicts
e244348               20.0       102        same design, make test on a fresh machine
26a03b0               19.7       99.1       wake and overload repairs, every configuration
                                            SIGNOFF PASS
c5a92b2               42.7       217.8      control reworked, routed control in the whole
                                            and codes benches, every configuration
                                            SIGNOFF PASS
196a2cf               37.1       194.8      same design, figures and the ci_time row,
                                            every configuration SIGNOFF PASS
a4486e2               40.4       209.3      start-up released on the core's current, with
                                            the dropout kick and the core_dropout row,
                                            every configuration SIGNOFF PASS
b3d8e75               47.9       244.8      same design, figures and a shape-identical
                                            layout script, every configuration SIGNOFF
                                            PASS (lock not applicable: no shared/ beside
                                            the clone)
895bae6               46.0       251.0      wake falls as the last strobe ends, gated
                                            trees of clkbuf_2, the control's cells
                                            extracted and a third conversion in the whole
                                            bench, every configuration SIGNOFF PASS, lock
                                            passed
1400c6d               43.1       239.9      same design, the control's capacitors written
                                            in one order, every configuration SIGNOFF
                                            PASS, lock passed
3abc6a1               42.3       231.6      same design, every configuration SIGNOFF
                                            PASS, lock passed
===================== ========== ========== ==============================================

In the run of 49f615b's design the converter's three planted faults were
caught (startup_sense_open, encoder_priority and fine_selector_next_tap,
which the model's yield saw at 0 at every corner). Both runs of that design
were over the 30 minutes and about 155 CPU-minutes aimed at. The five codes
runs took about 90 of the CPU-minutes, and the two mismatch samples started
only once the locked rows' runs had taken their cores. In the second run the
codes mismatch row was placed ahead of the offset rows. Every simulation ran
about a tenth slower and the samples started only 15 s earlier, so the rows
kept their first order.

In the runs of 247e874 and 3f58de9 the converter's configuration ended
SIGNOFF OPEN because its one failing row, buffer_strobe_margin, is on the
pending list. bg_core, bg_startup and ref_buf ended SIGNOFF PASS, and every
planted fault was caught: the converter's three, bg_core's two (one by LVS
and one by the row core_vref) and bg_startup's. The figures of the README and
the datasheet are those of the run at 247e874, since 3f58de9 changed no
source of the design.

The run of c5a92b2 took more than twice the CPU time of 26a03b0, because the whole and codes benches simulate the
routed control, which holds about twice the transistors of the synthesised netlist. Each codes run took 25 to 27
minutes (five runs, about 131 CPU-minutes) and each whole run 15 minutes, against about 14 and 6 minutes before.
In a 5 us run of the codes deck at tt, cut short by hand, the transient analysis took 1.6 times as long with the
routed netlist as with the synthesised one, and the work before it, mostly the operating point's gmin stepping,
about twice as long (245 s against 116 s). The run is over the
30 minutes aimed at and stays on the pending list (ci_time). On 2 cores it would take about 110 minutes.

In the run of 26a03b0 every configuration ended SIGNOFF PASS. The stretch
rows of the ladder top's TC and line regulation were missed and printed as
notes, and stay on the pending list. The README and the datasheet give the
figures of that run.

The rows that the wake and overload repairs moved read as follows in the run
of 247e874, before them, at tt, ss_cold and ff_hot. The average current at tt
was 7.36 uA, the current while awake 12.31, 9.75 and 16.32 uA and the energy
of a conversion 111.1, 79.5 and 161.3 pJ. The buffer, judged then on tap 19
against the last sample of its run, left 0.86, 0.17 and 1.39 us before the
strobe, and its phase margin was 87.10, 86.45 and 87.71 degrees. The offset
sigmas of the two samples were 2.58 and 1.90, 3.05 and 2.33, 2.05 and 1.46 mV
(comp_p) and 2.56 and 1.73 mV at each corner (comp_n). The ladder top's TC
was 17.6, 18.5 and 17.0 ppm/C and its line 3.25, 3.54 and 3.18 mV/V, and the
model's fine-range DNL yield was 1 at each corner.

8.2 Extracted against schematic before the start-up repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows that moved when the core was drawn are set against the bare
schematics of bg_core, bg_startup and ref_buf in the following table, on the
design of 49f615b. The extracted figures come from that design's CI run, the
schematic ones from ``signoff sim signoff/backuprailgauge.toml BENCH --corner
tt,ss_cold,ff_hot --schematic`` for whole, tc, loop and startup, and from
the buffer runs of section 5.3. The schematics had lost their wire-load
estimates, so the difference is the drawn wiring. The asleep current, the TC
of vref and the wake time did not move.

========================================= ======================== ========================
Figure (bench)                            Extracted, tt / ss_cold  Schematic, tt / ss_cold
                                          / ff_hot                 / ff_hot
========================================= ======================== ========================
Average current (whole), uA               6.81 / 5.39 / 8.80       7.04 / 5.60 / 9.11
vref excursion in a conversion, mV        0.88 / 0.69 / 1.17       0.63 / 0.49 / 0.81
Start-up, 1 us ramp (startup), us         719 / 856 / 605          679 / 814 / 567
Start-up, 1 ms ramp (startup), us         476 / 680 / 315          433 / 621 / 274
Core loop phase margin (loop), deg        67.1 / 68.1 / 66.3       68.2 / 69.1 / 67.5
Buffer phase margin (buffer), deg         86.97 / 86.57 / 88.12    80.88 / 79.57 / 83.27
Ladder top TC, corner supply (tc), ppm/C  18.0 / 18.8 / 17.0       17.0 / 17.7 / 16.1
Ladder top line (tc), mV/V                2.27 / 2.36 / 2.36       2.28 / 2.38 / 2.38
========================================= ======================== ========================

The reference sigma of that CI run was 4.17 mV over 30 samples. The start-up
repair added a device to the netlist, which changes the mismatch draws. The
ladder top's line regulation rose above these figures when the start mirror
of ref_buf became LVT (reference buffer and ladder design notes, section 12).

8.3 Areas
~~~~~~~~~

Until this section was written the README gave 147, 72 784 and 6 881 um2
for bg_startup, bg_core and ref_buf. Those came from earlier drawings:
bg_startup before the start-up repair added its HVT clamp, bg_core with xcv
at 64 x 64 um (section 4), and ref_buf before the vss bus between vin and fb
(failure 6.13). The table of section 4 still gives bg_startup's earlier
147 um2. The areas of the cells as drawn now, which the bounding boxes of
their GDS give as well, are in the datasheet, section 10.
