..
   --------------------------------------------------------------------------
   bandgap.rst   design failures of bg_core and bg_startup
   --------------------------------------------------------------------------

Bandgap design notes
====================

Each note gives a failure met while the core and its start-up were designed,
its cause and the fix. The figures are schematic runs through signoff at the
locked corners.

1 Netlist read with a wrong subcircuit
--------------------------------------

The first run stopped with "the schematic of bg_core has no .subckt nA". Size
notes had been written after the devices with ``*``, which starts a comment
only at the beginning of a line, so the note became part of the instance. The
notes now follow ``$``.

2 Temperature drift of 75 ppm/C
-------------------------------

With R2 at 66 units of 94 kOhm (R2/R3 = 11.0) the reference fell by 6.3 mV
from 0 to 70 C, a slope of -0.09 mV/C with the curvature on top. Each unit of
R2 adds 0.03 mV/C of PTAT slope, so R2 and R2' were raised to 69 units. The
drift is now 9 to 10 ppm/C at every corner and supply, and the reference sits
at 1.237 to 1.242 V.

3 Loop probe on a port name
---------------------------

The Tian probe was first tied to ``xdut.pg``. Because pg is a port of bg_core,
that name is a new and unconnected node, so the injected current had nowhere
to go and the loop-gain formula divided by zero. A hierarchical name reaches
only internal nodes of a cell (``xdut.out``), so the probe now connects to the
top-level net ``pg``.

4 Line regulation near its limit
--------------------------------

With a single W=20 L=20 device on each OTA input the reference moved by
0.94 mV/V at tt and 0.97 mV/V at ss, against a limit of 1 mV/V. P1 and P2
see vdd - vref across them, so their channel-length modulation makes pg move
about 2 mV more than the supply over 1.62 to 1.98 V, while the load diode
does not. The OTA gain of about 36 dB turns that into 28 uV of input offset,
which reaches vref eleven times over. Each input is now two W=40 L=20 devices
in series, which lowers the pair's DIBL and halves its mismatch. The line
regulation is 0.70 to 0.79 mV/V at the three corners.

5 Phase margin lost to the wider pair
-------------------------------------

The larger pair put more gate capacitance on nodes A and B, whose resistance
is about Vt/I, and the phase margin fell from 60 to 54 degrees. The MIM
capacitor from pg to vdd was raised from 60 x 60 um to 80 x 80 um (12.8 pF),
which lowers the unity-gain frequency to 1.9 to 2.7 kHz and restores
60 degrees at every corner.

6 Start-up fault read as settled
--------------------------------

Without bg_startup the core rests at 30 to 55 mV rather than at zero, held
there by junction leakage, and the startup bench reports its whole 2000 us
window for both ramps. With the drain of the sense device disconnected the
injector stays on and vref is pulled to the supply. With its gate left
floating instead, the 1 ms ramp at ss, 1.62 V, 0 C ended at a steady 1.349 V,
which the first bench, accepting any final value from 1.0 to 1.4 V, reported as
settled. The bench now counts a final value outside 1.15 to 1.30 V as not
started and reports the window, so each of these faults fails the row at
every corner where the core does not reach its reference.

7 vref pulled down by the buffer at wake
----------------------------------------

In the whole-converter run vref fell by 210 mV when the buffer woke and was
still 34 mV low at the strobe. The buffer pair took its gate charge from vref,
whose own capacitance is about 0.25 pF behind 6.5 MOhm. Besides a smaller pair
in ref_buf, a 5 pF MIM capacitor now sits from vref to vss. It lies on the
positive-feedback path through node A alone, so the phase margin rose to 68 to
70 degrees. wake_disturbance.rst has the figures.

8 Settling time read from a redirected comparison
-------------------------------------------------

The first startup bench computed its settling flag in ngspice's control
language as ``abs(v(vref) - final_v) > 1m``. The ``>`` was taken as output
redirection, so the line wrote an empty file named ``1m`` and the flag held the
raw deviation, and the bench reported 42 to 54 us. The measurement now runs in
benches/post_startup.py, which has its own tests. The core overshoots by about
0.56 V after a 1 us ramp and needs 420 to 620 us to come within 1 mV of its
final value (startup bench at tt, ss_cold and ff_hot, schematic), inside the
1000 us limit but with less margin than first reported.

9 Matching slip in both views passed every row
----------------------------------------------

The only row on the drawn core was core_tc, at the specification's 120 ppm/C,
and no row held the reference's value. With the six end dummies of the
resistor array wired in series with R2 and R2' in both views (73 and 71
units), LVS matched, the reference rose by 34.5 mV and its temperature
coefficient to 90 ppm/C, and every row passed. Two project rows of the core's
configuration now hold the drawn core near its design, and the planted fault
tests/faults/res_end_dummies_both_views.patch makes that slip. The rows are
given in the following table. Both read the tc bench on the extracted core.

================ ============ ======================= ==============================
Row              Figure       Limit                   Where
================ ============ ======================= ==============================
core_tc_design   tc.tc_ppm    at most 20 ppm/C        tt, ss_cold, ff_hot, each at
                                                      1.62, 1.8 and 1.98 V
core_vref        tc.vref_mv   1227.5 to 1252.5 mV     tt, 1.8 V
================ ============ ======================= ==============================

The drawn core's coefficient is 8.9 to 9.6 ppm/C, so the limit of 20 ppm/C
leaves 10 ppm/C of margin. One unit more in R2 gives 23.1 to 24.3 ppm/C and
raises the reference by 8.2 mV (``signoff sim signoff/bg_core.toml tc
--corner tt,ss_cold,ff_hot --schematic`` with a unit added), so this row
catches a slip of a single unit that the window below lets through.

The tc bench prints vref_mv from its operating point at the corner's
temperature and supply, and at tt this is the 27 C, 1.8 V figure that the vref
bench also gives (1240.2 mV from both, extracted). The core's configuration
lists only the tc bench, so the row reads tc.vref_mv. The schematic gives
1240.16 mV at tt (``signoff sim signoff/bg_core.toml tc --corner tt
--schematic``), and the design value is taken as 1240 mV. Over 30 mismatch
samples at tt the reference has a sigma of 4.17 mV with the core extracted and
3.65 mV on the schematic (``signoff sim signoff/backuprailgauge.toml vref
--corner tt``, without and with ``--schematic``). The window is the design
value plus or minus three times the larger sigma, 12.5 mV. A drawn core whose
nominal reference lies outside it is further from the design than the
mismatch of a part would place it. The extracted 1240.16 mV lies 12.3 mV
inside both bounds, and the slip's 1274.7 mV is 22 mV beyond the upper one. A
single unit of R2 (8.2 mV, about two sigma) stays inside, and core_tc_design
covers it. The row stands at tt alone, because the design value and its sigma
are figures of the typical corner. At ss_cold and ff_hot the reference is
1241.75 and 1237.14 mV (extracted, 1.8 V), inside the same window.

The figures of the drawn core and of the planted fault are given in the
following table, extracted. Those of the core come from ``signoff run -j 2
signoff/bg_core.toml``, and those with the fault from ``signoff sim
signoff/bg_core.toml tc --corner tt,ss_cold,ff_hot`` on a copy with the patch
applied and the layout rebuilt. The vref figures are at 1.8 V, and each TC
range spans the three supplies.

========== ============== ============ ============== ============
Corner     TC (ppm/C)     vref (mV)    TC, fault      vref, fault
========== ============== ============ ============== ============
tt         9.09 to 9.22   1240.16      90.0 to 90.3   1274.7
ss_cold    9.42 to 9.57   1241.75      90.6 to 90.9   1273.2
ff_hot     8.89 to 9.01   1237.14      89.6 to 89.9   1276.6
========== ============== ============ ============== ============

The fault's entry names core_vref, which needs one run at tt. The existing
fault tests/faults/res_end_dummies_in_series.patch, the same slip in the
layout alone, is still caught by LVS.

10 Start-up slow at high R and C
--------------------------------

The drawn core met the 1000 us start-up limit at the locked corners, but a grid
of 40 corners inside the specification's ranges (``make grid``, recorded in
the crossing figures) showed 1022.5 us at fs, 1.62 V, 70 C with R and C high,
and 885 to 1022 us at every high-R-and-C corner, after a 1 us ramp with both
cells extracted. The start-up bench's waveforms of vref, pg, the sense node
and the OTA tail at that corner show three phases.

- The injector pulls pg 0.2 to 0.3 V under its final value within 8 to 15 us.
  While pg falls, the gate-drain capacitance of P1 holds vref down, so the
  sense sees vref rise only once P1 carries several times its final current.
- vref then sits at the rail. Both resistor branches are limited by their
  resistors, the OTA inputs sit at one Vbe with 25 to 45 mV between them, and
  the OTA lifts pg at 40 to 90 nA into about 54 pF (the 12.8 pF of xcc and
  41 pF of mirror gates). This took 200 to 250 us.
- The last approach was set by xcv. With Cv on vref and R2 on the loop's
  positive path, vref relaxed with a time constant of about 1.5 R2 Cv, 140 us
  at high R with 8.2 pF, and took 500 us to come within 1 mV.

Two changes mend the last two phases at their cause. A diode-connected HVT
pfet (xpc, W=0.84 L=2, body at vdd) from vref to pg lifts pg to one threshold
under vref while vref sits near the supply, which ends the second phase in
about 40 us. Settled, it has 0.12 to 0.62 V across it, far under its
threshold, and the final vref moved by 0.1 mV at most over the grid. xcv is
cut from 8.2 to 2.05 pF (32 by 32 um). Smaller values slow the start-up
again, because the doublet then gives way to an underdamped approach (0, 0.5,
2, 3.2, 4 and 8.2 pF gave 460, 437, 350 to 362, 426, 496 and 763 us at fs,
1.62 V, 70 C, high R and C, schematic, with the clamp). The injector was
kept, because its speed sets only the first 15 us.

The figures are given in the following table, from the startup bench with
both cells extracted (``signoff sim signoff/backuprailgauge.toml startup
--corner tt,ss_cold,ff_hot`` and ``signoff sim signoff/outside/grid.toml
startup`` at the 40 grid corners), before at 49f615b and after this change, in
us for the 1 us and the 1 ms ramp.

============================ ================ ================
Corner                       Before           After
============================ ================ ================
tt                           719.1, 476.3     287.9, 76.6
ss_cold                      856.5, 680.3     359.6, 198.7
ff_hot                       604.8, 315.3     315.6, 62.6
grid, slowest after 1 us     1022.5 (fs, lv,  359.6 (ss, lv,
                             hot, RC high)    cold, RC high)
grid, slowest after 1 ms     810.1            214.8
============================ ================ ================

The grid's five slowest after the change all follow the 1 us ramp and lie
within 6 us of each other: ss at 1.62 V, 0 and 70 C, sf, tt and fs at 1.62 V,
with R and C high (359.6, 358.1, 355.0, 354.8 and 354.3 us). Ramps of 10 us,
100 us and 10 ms at ss_cold, fs at 1.62 V and 70 C, and ff_hot, schematic,
settled in 289 to 360 us and never stuck. The core loop's phase margin fell
from 65.8 to 61.7 degrees at its worst grid corner (ss, 1.98 V, 0 C, R and C
low, ``signoff sim signoff/outside/grid.toml loop``, extracted), and the 68 to
70 degrees of note 7 are now 63.1 to 65.5 at the locked corners.

The smaller xcv holds vref less firmly when the buffer wakes. The largest vref excursion during a conversion
grew from 0.88, 0.69 and 1.17 mV to 2.82, 2.18 and 3.59 mV at tt, ss_cold and ff_hot (whole bench of the CI runs
before and after, core extracted), even with the vss shield that ref_buf now has between vin and fb. It misses
the 1 mV aimed at, but at ss_cold it is back within 1 mV before vtop settles (Reference buffer and ladder design
notes, section 11), and the whole and codes benches decode every code. A larger xcv was not taken, because 3.2 pF
already slows the start-up by 60 us and 4 pF by 140 us.

The aim of 300 us is not reached. Four further attempts at the slowest
corners, schematic, gave no gain: a wider clamp (W=2 L=1, 358 to 389 us), a
three times weaker injector (L=12, 370 to 388 us), xcc cut to 8.2 pF (395 to
413 us, and less phase margin), and a current-sensing release of the injector
through a replica of the mirror unit (480 us before the clamp, against 479 us
without it). What remains is the loop's own settling after the OTA's slew,
with a unity-gain frequency of 2.0 to 2.7 kHz.

11 Core left starved after a supply dropout
-------------------------------------------

The startup bench ramps the supply from 0 V with every node discharged, and no
bench returned the supply after a dropout. The dropout bench (``benches/
dropout.sp``) loads the core as the top level does, with ref_buf asleep, the
ladder and the fifteen comparators, vin at 0.6 V through 100 kOhm and the
control's outputs held low. It starts from the operating point at the corner's
supply, drops the supply to 0 V in 1 us, holds it there for 20 us (the ``tdrop``
parameter) and brings it back in 1 us. ``benches/post_startup.py dropout``
judges vref against its value before the fall, so a run that has not settled
reports its whole 2000 us window.

On the drawn core of 0ce7f6c, after a 20 us dropout, vref rested at 500 to
511 mV at the 1.62 V, 0 C grid corners of tt, ss and sf (ss_cold among them) and
at sf, 1.98 V, 0 C, and settled in 1744 us at ff, 1.62 V, 0 C, R and C low
(``signoff sim signoff/outside/grid.toml dropout``, both cells extracted). While
the supply is at 0 V, the P1 drain junctions pull vref down only to 0.3 to
0.4 V, and xcc resets the charge that holds pg under the supply. When the
supply returns, pg comes back within 0.1 to 0.5 V of it, so every mirror is off,
including xptail, which starves the OTA. vref, held near 0.5 V by its own charge
and discharged only by Q1 at picoamperes, stands over the sense's trip of 0.45
to 0.58 V, so the injector stays off. An operating point does not find this
state, and it outlasted a 20 ms run.

The start-up now judges the core's current as well as vref, and it has a
second path that fires on the supply's return.

- A replica of a pg leg (xpr, 20 nA at tt) feeds a diode (xnd). Its mirror
  (xnc) sits in series with the vref sense, so the sense can release the
  injector only while the core carries current.
- A kick node drives a second injector (xnj) until the same mirror (xnk)
  discharges it. A PMOS capacitor from vdd (xcp, about 0.14 pF against a few
  tens of femtofarads on the node) lifts it when the supply returns, and an LVT pfet (xpg)
  from pg, gated by vref, lifts it while pg sits a threshold over vref. Settled,
  pg lies 0.12 to 0.62 V under vref, so xpg is off. The node holds its charge, so
  the second injector keeps pulling pg well past the core's final current
  before the mirror lets go, and the core then settles from above with its OTA
  fully biased, as after a ramp from 0 V.

Four attempts came first, run as schematics at the failing corners.

- The replica mirror alone, 10 to 1, with a 2 nA replica: every corner
  recovered, but in 961 and 1337 us at ss and sf, 1.62 V, 0 C, R and C high.
  The mirror's gate still held its charge from before the dropout, and the vref
  pull-up carries only tens of picoamperes there.
- A 1 to 1 mirror with a replica of a whole pg unit's W/L: 457 and 735 us at
  the same corners.
- A pull-up from pg to the sense itself (xpg at W=0.42 L=1) with the replica:
  286 to 363 us at the ten failing corners, but xpg ties the sense to pg in
  either direction. In a slow ramp the injector then held pg at one NMOS
  threshold, so the core started near the top of the 1 ms ramp (155 us at tt
  against 77, and up to 350 us on the grid against 215). Without the replica
  the core rested at pg 0.9 V once the pull-up let go.
- The same pull-up at L=20 kept the ramps and recovered all 40 grid corners
  from the 20 us dropout in 243 to 333 us (extracted), but a 5 us dropout took
  1197 us at sf, 1.62 V, 0 C, R and C high. pg came back only about 0.55 V
  over vref, the sense rose at picoamperes, and the injector fired weakly and
  let go at about 1 % of the core's current. The starved OTA then took a
  millisecond.

A level shift under the vref sense (an NMOS diode, trip near 1 V) was tried as
well and moved the settled vref by 1.7 to 2.5 mV, because the sense no longer
pulled down hard, so it was dropped.

The figures of the new start-up are given in the following table (extracted,
``signoff sim signoff/outside/grid.toml startup dropout`` at the 40 grid corners
and ``signoff sim signoff/outside/grid.toml dropout --at
tdrop=1u,2u,5u,100u,1m`` at the 20 grid corners at 0 C), in us.

================================== ====================== ======================
Run                                Before (0ce7f6c)       After
================================== ====================== ======================
20 us dropout, 40 corners          8 rest near 0.5 V,     245.8 to 364.8
                                   one 1743.9
1 to 1000 us dropouts, 20 corners  not run                216.8 to 384.9
                                   at 0 C
Start-up after a 1 us ramp         267.7 to 359.6         264.3 to 354.1
Start-up after a 1 ms ramp         24.0 to 214.8          22.7 to 228.1
================================== ====================== ======================

The slowest dropout is ss, 1.62 V, 0 C, R and C high in every case, 364.8 us
after 20 us and 384.9 us after 1 us. A 20 us dropout with a 1 ms return ramp,
run by hand from the bench's deck at ss and sf, 1.62 V, 0 C, R and C high (core
extracted), settled 698 and 566 us after the ramp's end, slower because the
capacitor then couples little and xpg alone lifts the kick node.

The replica adds 20 nA to the asleep current at tt (0.352 to 0.373 uA, whole
bench of the CI runs of c5a92b2 and a4486e2, core extracted). The second
injector's off current, mostly gate-induced drain leakage that does not fall
with its length, raises vref by 18 uV at 1.62 V and 27 uV at 1.98 V at tt, so
the line regulation rose from 0.768 to 0.794 mV/V at tt, 0.801 to 0.829 at
ss_cold and 0.744 to 0.796 at ff_hot (vref bench, extracted). Over the grid
the core loop's least phase margin is 61.8 degrees (61.7 before) and the
reference TC 7.6 to 12.6 ppm/C (8.7 to 12.6), and the reference sigma is 3.50
mV over 30 samples at tt (3.50 before). bg_startup grew from 175 to 591 um2.

The CI run of a4486e2 moved the model's comp_p offset sigma at ss_cold from
3.36 to 4.89 mV and its fine-range DNL yield from 0.9986 to 0.9636, still over
0.95. The start-up does not bias the bank differently. Mismatch is drawn device
by device in netlist order, with the core and its start-up ahead of the bank,
so the new devices draw other offsets for every comparator. Seven inert
devices added to the earlier start-up moved the same figures, on the
schematic, from 5.06 to 3.05 mV and from 0.950 to 0.9999 (datasheet,
section 8).
