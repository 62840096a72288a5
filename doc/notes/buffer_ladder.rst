========================================
Reference buffer and ladder design notes
========================================

Each note gives a failure met while ref_buf and the ladder were designed, its cause and the fix. The figures
come from the buffer bench and from transients of the buffer, ladder and comparator inputs, on the schematic unless
a note names the extracted layout.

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

11 No wake margin with the real core
====================================

The buffer bench drove ref_buf from an ideal 1.2 V and 20 nA. It now drives
it from bg_core and bg_startup as in the top level, with the top level's
wire-load estimates on vref, vtop and ibias and the comparator bank of the top
level as the load. The transient starts from the operating point with the
buffer asleep, so the core has settled when ``en`` rises 2 us later. The post
script prints strobe_us, the first strobe 4 clock periods after wake (wake
rises on the clock edge of cycle 0 and the strobe is the high half after the
edge of cycle 4), and strobe_margin_us, the strobe less the wake settling. The
project row buffer_strobe_margin asks for at least 1 us at every corner.

With the real core the margin was gone at ss_cold. The following table gives
the committed ref_buf in a copy of the project against the current design,
both with the core, the start-up and ref_buf extracted (run of
``signoff sim signoff/outside/grid.toml buffer`` at the corners given, the
committed ref_buf at 2026-12-23T22:58Z and the current one at
2026-12-23T23:24Z, both with the 2.05 pF xcv of bg_core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, us, before
     - Margin, us, before
     - Settling, us, after
     - Margin, us, after
     - buf_awake_ua, before / after
   * - tt
     - 3.25
     - 0.75
     - 3.14
     - 0.86
     - 5.99 / 6.52
   * - ss_cold
     - 4.02
     - -0.02
     - 3.83
     - 0.17
     - 4.97 / 5.27
   * - ff_hot
     - 2.64
     - 1.36
     - 2.61
     - 1.39
     - 7.54 / 8.48
   * - g_tt_lv_hot_rchigh
     - 3.64
     - 0.36
     - 3.18
     - 0.82
     - 5.85 / 6.32
   * - g_ff_lv_hot_rchigh
     - 3.64
     - 0.36
     - 4.32
     - -0.32
     - 5.62 / 6.26

The wake at ss_cold was read node by node in a scratch copy of the run's deck
(ref_buf and core extracted, 9 us transient). ibias is 15.1 nA there, so the start
mirror gives 121 nA, and pa had to fall 1.04 V to the Vgs of the standard-Vt
diode. The 320 nA vbn line then slewed its 0.6 pF of gate, and the tail pulled
the load's mirror node down from vdd. vtop began to rise 1.2 us after wake.
The rest is the ladder. With vtop forced to its final value 10 ns after wake
in the same deck, tap 19 still needed 2.79 us to come within 1 mV, because the
2 MOhm ladder charges the comparator inputs. Even a buffer that settled at once
would leave 1.2 us at ss_cold. The figures of this note were judged against
the last sample of a 12 us run and on tap 19 alone, and the sentence that
followed here, that vref's kick at wake recovers within 1 mV before vtop
settles, is wrong: vref was still 1.0 to 1.9 mV low at the strobe. Note 14
gives the figures judged against the awake operating point.

The start mirror's PMOS diode and its copies (xmpa, xmn0, xmn1) are now LVT,
which also answers note 12. pa falls only 0.57 V, and vtop rises 0.45 us
earlier at ss_cold with the schematic of ref_buf in the scratch deck (settling
3.97 us before and 3.66 us after). The copies now work at a larger Vsd than their
diode, so the tail rose 7 % (238 to 255 nA a unit at ss_cold).

Doubling the vbn and vbp lines to 640 nA into two-unit diodes was tried as
well (extracted, all 40 grid corners, 2026-12-23T22:13Z). It gained another
0.2 us at ss_cold (margin 0.37 us) and 0.1 us at tt, for 1.2 uA more while
awake, but at fast and typical process, 1.62 V, 70 C with high R and C tap 19
then rose 1.1 to 1.5 mV above its final value 3.5 us after wake and came back
with a time constant of about 1.3 us, so the settling grew to 4.05 to 4.45 us.
vtop stays within 0.6 mV there, and the hump follows the slow settling of
comparator 3's preamplifier outputs (2.2 MOhm loads), so it comes from the
tap's load. With the LVT change alone the same hump reaches 1.16 mV at
g_ff_lv_hot_rchigh extracted (0.75 mV on the schematic), so the margin there
is -0.32 us against 0.36 us before. The line doubling was taken out.

The row is not met. Its worst corners with the current design (extracted,
2026-12-23T23:24Z) are g_ff_lv_hot_rchigh (-0.32 us), g_fs_lv_hot_rchigh
(-0.14 us), g_sf_lv_cold_rchigh (0.07 us), ss_cold (0.17 us) and
g_sf_hv_cold_rchigh (0.23 us). Over the 40 grid corners and tt (runs of
2026-12-23T23:24Z and 23:35Z, g_ss_lv_cold_rchigh and g_ff_hv_hot_rclow taken
from the ss_cold and ff_hot runs, which are the same corners), 22 miss 1 us:
every corner with high R and C, tt, and g_ff_lv_hot_rclow (0.86 us). The phase
margin lies between 85.6 and 90.0 degrees. The buffer's share at ss_cold is now about
1 us, and the rest belongs to the ladder and the comparator inputs, so the
margin needs a faster ladder or quieter comparator inputs, or a fourth settle
cycle.

12 Start-mirror cascode in triode
=================================

xmac, the cascode of the start mirror, sat at the edge of triode at ss, 1.62 V,
0 C, because its drain is one Vgs of the standard-Vt PMOS diode below vdd and
its gate two NMOS Vgs above vss. An LVT diode gives it the headroom. The
operating point of xmac from a .op of the buffer bench at ss_cold (schematic
ref_buf, extracted core, 2026-12-23) is given in the following table.

========================= ============ ============ ============ ============
Design                    Vds (V)      Vdsat (V)    Id (nA)      Vgs of xmpa
========================= ============ ============ ============ ============
Standard-Vt xmpa          0.049        0.049        121          1.043
LVT xmpa, xmn0, xmn1      0.314        0.048        121          0.564
========================= ============ ============ ============ ============

The enable switch xmas now drops 0.21 V, since its gate is at vdd and its
source 0.85 V above vss, and it works saturated in series with the cascode.
LVT copies leak more asleep: the buffer draws 3.0 nA asleep at ff_hot against
0.78 nA before, and 10 nA at fs, 1.62 V, 70 C.

The LVT copies also follow the supply more. vtop's line regulation went from
2.29 to 3.37 mV/V at tt, 1.62 V, 0 C with R and C low, and from 2.55 to 3.75
mV/V at sf there, while vref's own stayed near 0.8 mV/V (tc bench at those two
grid corners, core and ref_buf extracted, ``signoff sim
signoff/outside/grid.toml tc``, before in a copy at 49f615b and after on the
current design, 2026-12-23). The growth is in the buffer's tail, whose copies
now see their Vsd change with vdd at a lower output resistance. The stretch row
vtop_line was already unmet and stays listed with the new figures.

The LVT copies work at a larger Vsd than their diode and carry more current with
it (the tail rose 7 % at ss_cold, note 11), and the comparators' tails are fed
from the same lines. In the whole bench at tt the converter draws 12.31 uA while
awake and 111.1 pJ above its asleep draw for one conversion (CI run at 247e874,
core and ref_buf extracted). The datasheet's run at 49f615b gave 10.65 uA while
busy was high and 93.4 pJ above the asleep draw up to busy's fall, windows a
little shorter than today's. The buffer alone draws 6.52 uA awake at tt against
5.99 uA with the standard-Vt mirror (buffer bench, note 11), and the rest of the
rise was not separated by a run. The average current at tt is 7.36 uA against
its 10 uA limit, within which the wake may be sped up.

Another way to give xmac headroom was tried. With the standard-Vt mirror kept and
the cascode bias xmdc widened to an eighth of xmac's current density (W=4 L=2),
ns sits 0.06 V lower and xmac has 0.108 V of Vds over 0.048 V of Vdsat at ss_cold
(.op of the buffer bench, schematic ref_buf). The currents and the line stay as
before, but the settling at ss_cold grew to 4.34 us extracted (margin -0.34 us,
2026-12-24T00:37Z), 0.5 us later than with the LVT mirror, so the LVT mirror was
kept.

13 fb coupling onto vin
=======================

In the layout vin ran beside fb in the channel and over the pair, and met3
straps of both rose side by side for about 50 um. fb swings 0 to 1.23 V at
every wake, and 7.40 fF from fb was the largest capacitance on vin. vin and
fb now each rise on a single strap with a vss strap between them, and a vss
bus lies between them in the channel and in both pair rows. The extracted
figures are given in the following table, from the ref_buf netlist that
signoff extracted for the buffer runs (before at 2026-12-23T21:43Z, after from
``signoff run signoff/ref_buf.toml`` at 2026-12-23T23:32Z).

=================================== ============ ============
Capacitance                         Before (fF)  After (fF)
=================================== ============ ============
vin to fb                           7.40         0.78
vin to vss                          4.02         13.04
vin, total                          19.0         18.4
fb, total                           19.1         20.2
=================================== ============ ============

The cell grew from 6 881 to 7 029 um2. The phase margin is 87.1, 86.4 and
87.7 degrees at tt, ss_cold and ff_hot (extracted, with the core).

14 Wake judged against the last sample
======================================

The buffer bench judged the 1 mV band against the last sample of a 12 us run,
on vtop and tap 19 alone. vref recovers from the wake with a time constant of
about 17 us and a slow tail of about 0.2 mV that lasts some 200 us, so the last
sample was itself 0.7 to 0.8 mV low. The figure was wrong in both directions:
4.32 us at g_ff_lv_hot_rchigh where a 60 us run gave 3.18 us, and 3.83 us at
ss_cold while tap 22 entered its band only at 4.19 us. The strobe time was a
typed constant.

The bench now wakes the chain twice from sleep, once in each range, and
judges vtop and the fifteen selected taps of each range against an operating
point of the awake chain in the same range. The comparator inputs are gates
and the bench's clock is static, so the operating point is the state that the
taps settle to. It agreed with the end of a 1 ms transient within 0.001 mV at
tt and at g_ff_lv_hot_rchigh (scratch copy of the deck, both ranges), while an
80 us transient still ended 0.16 mV low. The post script prints the slowest
node as ``slowest_tap_number`` (2 to 31, 32 for vtop) and ``slowest_range``,
and takes the strobe's cycle from the control's RTL (STROBE_SET plus one cycle
after wake), so that a change of the sequence moves the figure. It also prints
vref's error at the strobe against the same operating point and its largest
dip after wake.

Judged this way, the design of the start-up repair (e244348, core and ref_buf
extracted, ``signoff sim signoff/backuprailgauge.toml buffer --corner
tt,ss_cold,ff_hot`` and the same on ``signoff/outside/grid.toml`` at its 40
corners, 2026-12-24T04:25Z) settled as in the following table. At most corners
the slowest node was vtop itself, which follows vref back from the wake.

=================== ============ ============ ============ ================
Corner              Settling, us Margin, us   Slowest node vref at strobe, mV
=================== ============ ============ ============ ================
tt                  9.65         -5.65        vtop, full   -1.42
ss_cold             4.19         -0.19        tap 22, fine -1.02
ff_hot              12.46        -8.46        vtop, full   -1.86
Grid, worst         14.65        -10.65       vtop, full   -1.63
Grid, best          3.74         0.26         tap 21, fine -1.02
=================== ============ ============ ============ ================

The grid's worst corner was g_ff_hv_hot_rchigh and its best
g_fs_lv_cold_rchigh. 38 of the 40 grid corners missed the 1 us margin.

15 vref's charge at wake
========================

vref dipped 2.2 to 2.8 mV at wake and was still 1.0 to 1.9 mV low at the
strobe, because the pair device on vref (xm1) takes charge at wake and the
core returns it only through R2 and xcv. A scratch transient of the buffer
bench's deck with a 0 V source in series with ref_buf's vin (extracted
ref_buf of e244348, wake at 2 us) gave the net charge 4 us after wake as 4.41,
3.38 and 5.49 fC at tt, ss_cold and ff_hot and 3.94 fC at g_ff_lv_hot_rchigh.
The same runs with the transistor alone between ideal sources split it. About
3 fC follows the tail's fall from its asleep level (0.91 V, the pair off) to
its awake level (0.53 V at tt). The rest is xm1's overlap to d1, which fell
0.78 V at wake because vcas was parked at vdd, so this part grew with the
supply (3.94 fC at ff and 1.62 V, 5.49 fC at ff and 1.98 V).

Three ways of returning the charge were tried in the schematic at tt, ss_cold,
ff_hot and g_ff_lv_hot_rchigh.

- vcas parked on vin asleep makes the charge independent of the supply (2.85
  to 3.40 fC), but vcas carries about 0.2 pF of cascode gate, which would then
  be handed to vref at every sleep, so it was not kept.
- A 3 fF MIM capacitor from vin to vout returns the charge as vtop rises, but
  the kit's MIM spreads by about 25 % over its capacitance corners, which left
  -2.1 to +0.5 fC.
- An NMOS finger with its gate on vin and both diffusions on vout is inverted
  asleep (vout low) and off awake (Vgs near zero). Its charge follows the same
  threshold as the pair's, and with vcas parked on the ibias diode stack
  (about 1.13 V at tt, whatever the supply) the remainder was -0.56 to
  +0.12 fC with a 1.2 um finger.

The last was kept. Drawn, the finger's own wiring and the vin-to-vout and
vin-to-fb wiring already return about 1.2 fF times vtop, and a 1.2 um finger
returned 1.3 to 2.3 fC too much (extracted, same scratch runs), so the finger
is 0.56 um wide. The extracted remainder is -0.56 to +0.42 fC. The charge that
vcas held asleep now lands on the ibias stack at sleep. vref's error at the
strobe and its dip, against the awake operating point, are given in the
following table (buffer bench, core and ref_buf extracted, after all the
repairs of notes 15 to 18).

=================== =============== =============== ===============
Corner              vref at strobe, vref dip, mV    Margin, us
                    mV
=================== =============== =============== ===============
tt                  -0.10           3.49            1.66
ss_cold             -0.13           2.34            1.24
ff_hot              +0.05           5.18            1.78
Grid, 40 corners    -0.28 to +0.29  2.0 to 5.7      1.09 to 2.09
=================== =============== =============== ===============

The figures at tt, ss_cold and ff_hot come from ``signoff sim
signoff/backuprailgauge.toml buffer --corner tt,ss_cold,ff_hot``
(2026-12-24T05:07Z) and the grid's from ``signoff sim signoff/outside/grid.toml
buffer`` at its 40 corners (``make grid``, 2026-12-24T06:07Z to 06:28Z,
crossing corners record, section 6). The dip is now larger, because the finger returns the charge only
as vtop rises, about a microsecond after the pair has taken it. It has passed
by the strobe. In the whole bench vref at the strobe is -0.13 to +0.30 mV
from its value at en (``signoff sim signoff/backuprailgauge.toml whole
--corner tt,ss_cold,ff_hot``, 2026-12-24T05:14Z).

16 ibias kicked at wake
=======================

With vref's charge returned, vtop still rose 3 to 5 mV above its final value
about 1 us after wake at ss_cold and at the hot corners with high R and C, and
came back with a time constant of about 0.8 us. The ibias line had jumped 60
to 80 mV at wake, and the 20 nA diode (0.4 to 0.5 uS) pulled it back over a
microsecond while the start mirror, vbn, vbp and every tail current followed
it. vtop follows the tail through the ladder's share of it (note 17).

Two sources were found. In the layout ibias ran in the channel between vout and
vbn, and its bus in the bias row lay beside enb's. The extracted coupling to
those three nets was 4.7 fF to vbn, 3.2 fF to vout and 2.1 fF to enb, which
summed to about +2.7 fC at wake. The channel now runs ibias between vdd and
ib1, both quiet, and a vss bus separates the enb and ibias buses in the bias
row. The wiring's share is now about 0.1 fC (extracted couplings times each
net's swing at wake). The second source is the start mirror itself. Asleep
its output node ns sits 0.43 V under its working level, and at wake xmac's
gate charge follows ns up and lifts ibias by about 80 mV (schematic of
ref_buf at g_ff_lv_hot_rchigh, scratch copy of the bench's deck). A 2.8 fF MIM
capacitor (xmce) from ibias to enb, which falls at the same edge, takes about
as much charge back, and the peak fell to 25 mV in the same run.

Two other ways were tried in the same run. An NMOS capacitor of W=0.8 L=1
from ibias to enb conducts only once enb falls a threshold below ibias, and
left 44 mV. Switching the start mirror at its sources rather than at pa left
ns floating high asleep. ibias then fell 73 mV at wake and vtop rose 1.5 us
later, so neither was kept.

The reordered channel raised the margin at ss_cold from 0.89 to 1.24 us, and
xmce raised the five worst grid corners of that design (0.90 to 0.99 us) to
1.09 to 1.22 us (buffer bench, extracted). ref_buf grew from 7 029 to
7 478 um2 for the wake charge finger, the shield and the capacitor below the
channel (ref_buf.area_um2 of the CI run at the end of this work).

17 Ladder value
===============

At ss_cold the 2 MOhm ladder charging about 1.1 pF of comparator inputs set
the settling of the taps (tap 22 entered its band 3.61 us after wake in a
scratch run with the repairs of note 15 and the comparators of that time).
The segments are now 92 um long, 43.9 kOhm each and 1.40 MOhm in all, and the
same run gave 2.52 us (2.87 us with 1.6 MOhm). The choice costs the following.

- The ladder draws 0.88 uA at tt instead of 0.62 uA, about 0.26 uA more while
  awake and 2 pJ more a conversion.
- The segment sigma rises from 0.22 % to 0.26 %, 0.1 mV on a fine-range LSB
  of 37.5 mV, against comparator offsets of 2 to 3 mV.
- The ladder's share of the buffer's tail rises from 0.12 to 0.17, so vtop
  sits 16.2 mV under vref at tt instead of 11.4 mV, and the buffer's loop gain
  falls from 39.6 to 36.7 dB (buffer bench, tt). vtop also follows a change
  of the tail current 40 % more, which note 16 made small.
- The drop drifts with temperature, because the tail is PTAT and the ladder
  current is not. The ladder top's temperature coefficient at the worst supply
  rose from 17.6, 18.5 and 17.0 ppm/C (CI run at 247e874) to 21.9, 22.9 and
  21.2 ppm/C at tt, ss_cold and ff_hot (``signoff sim
  signoff/backuprailgauge.toml tc --corner tt,ss_cold,ff_hot``, extracted,
  2026-12-24T05:16Z), over the project's 20 ppm/C stretch aim, which is now
  listed as unmet. Its line regulation rose from 3.25, 3.54 and 3.18 to 3.80,
  4.22 and 3.62 mV/V. The reference's own TC (9.1 to 9.6 ppm/C) is unchanged,
  and 22.9 ppm/C is 2 mV over 0 to 70 C, 0.05 fine-range LSB. Over the grid's
  ten process and R and C pairs the ladder top's TC is 18.6 to 26.7 ppm/C,
  worst at sf, 1.62 V, R and C low, where it was 22.0 ppm/C with the 2 MOhm
  ladder (crossing corners record, sections 5 and 6).

18 Tap overshoot at ff, 1.62 V, 70 C, high R and C
==================================================

At g_ff_lv_hot_rchigh taps 24 to 26 rose 1.3 to 1.7 mV above their final
values 3.5 us after wake and came back over 2 us, while vtop stood only
0.4 mV high. A scratch run that printed the taps with comparator 9's
preamplifier nodes (tap 25 in the fine range, vin at 0.6 V) showed the path.
With its tap far above vin the whole tail flowed in xinr, and pre_ref sat at
0.55 V over a 0.49 V tail, so xinr was in triode and half its channel coupled
its gate to its drain. After the ibias kick of note 16, vbn came back from
24 mV high with a time constant of about 0.7 us, pre_ref rose from 114 mV
under its final value with it, and through xinr's channel it lifted the tap,
which the ladder holds through about 0.4 MOhm.

The clamps across the preamplifier outputs of both comparator types keep
their outputs out of triode (Comparator design notes), and note 16 removed
most of the bias transient. In the buffer bench at that corner the taps now
follow vtop's own overshoot of 2.3 mV from below, tap 25 at most 0.71 mV over
its final value after 3 us.
