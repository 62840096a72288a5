========================================
Reference buffer and ladder design notes
========================================

Each note gives a failure met while ref_buf and the ladder were designed, its cause and the fix. The figures
come from the buffer bench and from transients of the buffer, ladder and comparator inputs, all on the schematic.

1 Mirror charge on the ibias line at wake
=========================================

The first cut kept ibias flowing into one bias diode at all times and cut the
tail and vbp mirrors in their drains. Those mirrors put about 4 pF of gate on
the line, and at wake their drains left 0 V, so their channel charge moved the
line up by 61 mV within 10 ns. The 20 nA diode (0.5 uS) then needed about 7 us
to pull it back. The buffer drew 12 uA at wake, and vtop and tap 19 were still
drifting 8 us later, so the wake settling read 10 us at tt.

The ibias line now carries only 28 um2 of gate: the diode and a 160 nA start
mirror of five L=4 units. The start mirror feeds a small PMOS diode, whose 1:2
copy makes the 320 nA vbn line. The buffer tail (eight copies) and the vbp sink
hang on vbn, whose 6 uS diode is twelve times stronger than the ibias diode,
and whose gates start at vss, so those mirrors turn on already saturated.

Steering ibias between an active and a dummy diode, with the mirror line parked
at vss asleep, was not used. The 20 nA would have to charge every mirror gate
from 0 V at wake, which takes 1 us for the diode alone and tens of
microseconds with the mirrors. The single diode also keeps the core's ibias
leg at exactly the same drain voltage awake and asleep.

2 Slow start at ss, 1.62 V, 0 C
===============================

Asleep, the mirror node of the buffer is held at vdd to keep the load off. At
wake the tail must pull it down by about 0.7 V before the output moves, and
with W=8 L=8 loads that was 1 pF and 0.3 us. The loads are now W=6 L=6, which
halves the capacitance and raises the load's share of the offset from 0.66 to
0.87 mV.

3 Ladder settling against segment matching
==========================================

With 0.69 um wide segments of 156 um (2.37 MOhm, segment sigma 0.199 %), tau1
was 0.37 us at ss, 1.62 V, 0 C and the wake settling read 3.1 us. The segments
are now 131 um long (2.0 MOhm), which gives 2.6 us, and the segment sigma rises
to 0.22 %. That is 0.002 LSB of DNL and is kept. Under 0.2 % at 2 MOhm needs a
wider standard width, and 1.41 um quadruples the poly capacitance.

4 Loop probe on a port name
===========================

The loop bench first tied its copy of the feedback link to xdut.vout. A port
has no hierarchical name, so ngspice made a new, floating node without an error
and the loop gain read -367 dB. The probe now connects to the top-level net
vtop. Only internal nets (xdut.fb) may be named through the instance.

5 Input pair charge on vref
===========================

The W=20 L=4 pair took about 60 fC from vref at wake and returned it at sleep,
so vref was 34 mV low at the strobe (wake_disturbance.rst). The pair is now one
W=4 L=1 device a side, which takes about 3 fC. Its offset sigma is 2.4 mV, and
the buffer offset over 30 draws at tt rose from 1.9 to 2.8 mV. The smaller gate
on fb also changed the loop. Above a few MHz vtop is loaded by the top segment
of the ladder rather than by the pair, so the loop gain flattens, crosses at
about 35 MHz and keeps 108 to 110 degrees of margin.

6 Ladder top drift from the start mirror
========================================

In the first cut vtop drifted 43 to 57 ppm/C over 0 to 70 C while vref drifted
9 to 12 ppm/C, and vref - vtop fell from 27 to 23 mV. The terms were read with
the diagnostic deck benches/buffer_terms.sp (schematic only, outside CI), which
prints the tail, the ladder current and the pair's gm against temperature. Its
figures for the first cut are given in the following table, at 0 C and 70 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias, nA
     - Tail, uA
     - Ladder, uA
     - gm of M2, uS
     - vref - vtop, mV
   * - tt
     - 17.8, 21.3
     - 2.20, 2.92
     - 0.617, 0.597
     - 18.5, 22.7
     - 26.8, 22.7
   * - ss_cold
     - 16.2, 19.4
     - 1.92, 2.59
     - 0.550, 0.533
     - 16.1, 20.1
     - 29.4, 25.0
   * - ff_hot
     - 20.1, 24.1
     - 2.58, 3.37
     - 0.712, 0.689
     - 21.6, 25.8
     - 24.9, 21.3

ibias follows Vt/R3 and rose 20 %, but the tail rose 33 %. The L=4 start
mirror units copied the L=8 diode at a ratio that rose from 7.75 to 8.51, so the
ladder's share of the tail fell from 28 to 20 % at tt, faster than Vt rose, and
the first-order cancellation was lost. With the diode and the units of one size
(attempt 1 in note 10) vtop drifted 27 to 33 ppm/C. Most of the rest was the
pair's effective slope factor, ID / (gm Vt), which fell about 5 % over the
range in that attempt, and it scales with the drop. The tail was doubled to 16 units (5.1 uA) and the pair
made W=8 L=0.5, which keeps 4 um2 a side, so the drop is 12 to 13 mV and its
change over temperature about 1 mV.

7 Ladder top line from the pair drains and the start mirror
===========================================================

vtop moved 4.3 mV over 1.62 to 1.98 V in the first cut (12 mV/V). The deck's
supply sweep gave two causes. M1's drain is x, which follows vdd, so its Vds
rose 0.36 V against M2's on vtop, and the L=1 pair's DIBL moved its current.
The start mirror units' drains also follow vdd, and even at L=8 their ratio
rose 3 % over the supply range, which raised the tail 4 %.

An LVT NMOS cascode now holds both pair drains 0.2 V above the tail. Its gate
vcas is the tail plus the Vgs of a narrow standard-Vt diode fed with 80 to
100 nA from the vbp line, so the pair's Vds tracks the tail at every corner
(0.198 to 0.200 V at 1.62 V). A gate at a fixed voltage was not used, because
the window between the tail plus 0.1 V and x less the cascode's headroom is
only about 0.1 V wide at ss, 1.62 V, 0 C. The start mirror has a cascode (xmac) biased from
a second diode on top of the ibias diode, so its ratio now moves by less than
0.1 % with the supply and the tail by 0.6 %. The core's ibias leg sits at two
Vgs, and ibias is about 6 % lower than before.

8 Slow wake from the bias line
==============================

With nine W=1 L=8 units on the ibias line and W=4 L=4 PMOS in the vbn copy
(attempt 3), the buffer bench read 3.13 us of wake settling at ss_cold and
2.38 us at ff_hot, against 2.49 and 1.61 us for the first cut. vtop overshot by
1 mV and drifted back with a time constant near 1 us. The 72 um2 of gate on the
line is charged through the 0.5 uS diode, as in note 1, and pa still moved
20 mV between 1 and 6 us after wake. The units are now W=1 L=4 (36 um2 on ib1 with the diode), which
the new cascode makes possible, and the PMOS copy is L=2. The settling is 2.07,
2.48 and 1.71 us at tt, ss_cold and ff_hot.

9 vref dip from the parked cascode bias
=======================================

vcas is parked at vdd asleep so that the cascode is on at wake. Through the
level-shift diode it then pulled the tail up to 1.26 V, against 0.90 V before,
and in a scratch wake transient (core, start-up, buffer and ladder at tt) vref
dipped 1.16 mV at wake against 0.73 mV for the first cut. A switch (xmcw) now
opens the diode asleep, which gives 1.02 mV, and xcv in bg_core is now
W=64 L=64 um (8.2 pF, 4096 um2), which gives 0.62 mV. The pair's area did not
grow, so the extra charge comes from its doubled width and current.

10 Attempts
===========

Each attempt was run through signoff on the schematic with the benches tc,
buffer and, where given, whole. The first cut's whole run and attempt 4's use
the schematic of bg_core, attempt 2's used it with xcv at 5 pF. The table below lists them. vtop's figures are
at each corner's own supply, and i_avg and the vref excursion come from whole.

.. list-table::
   :header-rows: 1

   * - Attempt
     - vtop_tc_ppm, tt / ss_cold / ff_hot
     - vtop_line_mv_per_v
     - Buffer margin, deg
     - Wake settling, us
     - i_avg_ua at tt
     - vref excursion, mV
   * - 0, first cut
     - 49.5 / 53.1 / 43.5
     - 12.07 / 12.85 / 12.04
     - 109.5 / 108.3 / 110.9
     - 2.03 / 2.49 / 1.61
     - 5.74
     - 0.80 at tt
   * - 1, start mirror units equal to the diode
     - 30.4 / 32.7 / 26.7
     - 12.14 / 12.78 / 12.17
     - 109.6 / 108.8 / 110.9
     - 1.89 / 2.34 / 1.47
     - not run
     - not run
   * - 2, pair cascode, 16 tail units, W=8 L=0.5 pair, W=12 L=6 load
     - 16.8 / 17.4 / 15.9
     - 2.71 / 2.76 / 3.13
     - 93.7 / 92.0 / 96.5
     - 2.03 / 3.16 / 2.35
     - 7.19
     - 1.44 at tt, xcv 5 pF
   * - 3, W=16 L=1 cascode, W=18 L=6 load, xmcw
     - 17.1 / 18.0 / 16.1
     - 2.55 / 2.70 / 2.71
     - 76.5 / 74.5 / 79.4
     - 2.04 / 3.13 / 2.38
     - not run
     - not run
   * - 4, W=1 L=4 units, L=2 PMOS copy, W=30 L=10 load, xcv 8.2 pF
     - 17.0 / 17.7 / 16.1
     - 2.28 / 2.38 / 2.38
     - 81.8 / 80.4 / 84.1
     - 2.07 / 2.48 / 1.71
     - 6.99
     - 0.63 / 0.49 / 0.80

Attempt 4 is the design. Its whole runs converted every code at the three
corners with t_valid_us at 7.98. Run with bg_core extracted from the layout
drawn at the old 5 pF xcv, whole gives i_avg_ua 7.03 at tt and vref excursions
of 0.94, 0.75 and 1.19 mV. The core loop keeps 67.0 to 68.7 degrees. In
30 mismatch draws at tt the tc bench gives vtop a sigma of 5.18 mV beside
4.58 mV for vref, and vtop_tc_ppm spreads from 10 to 34 ppm/C (sigma 6.5).

The 20 ppm/C aim is met at every corner on the nominal devices. The 2 mV/V aim
is not. Of the remaining 0.55 mV of drop change over the supply (tt), about
0.37 mV is M4's current rising with its Vsd, which only M4 sees, 0.11 mV is the
pair's DIBL through the cascode and 0.07 mV is the tail. vref's own line adds
0.27 mV. A W=30 L=10 load took 0.14 mV off the W=18 L=6 one. W=40 L=10 and
W=36 L=12 gave nothing more, and an L=2 cascode cost 20 degrees of margin.
A PMOS cascode on the load has no headroom at 1.62 V with vtop at 1.23 V.
