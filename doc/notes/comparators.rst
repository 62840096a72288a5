Comparator design notes
=======================

Each note below records a failure met while the comparators (comp_p and comp_n) were designed, with its cause
and its fix. The figures come from the latch testbench on the schematic, except where a note names another run.

1 Last decision favoured by the SR latch
----------------------------------------

The first cut of comp_n had a systematic offset of 3 mV at typical with no mismatch, and comp_p showed the same
effect at the StrongARM input. The StrongARM outputs drove the SR latch directly. The gate capacitance of a latch
input depends on the state that the latch holds, because one of its devices has its channel formed and the other
does not, so the output that lost the last decision was loaded by about 1 fF more and slowed. The comparator
therefore favoured its previous decision. Two inverters were placed on each StrongARM output ahead of the latch.
Their input capacitance is the same on both sides whatever the latch holds, and the systematic offset fell below
the 1 mV step of the offset ramp.

2 Leakage asleep at ff, 70 C
----------------------------

With 0.15 um clock, latch and buffer devices, an asleep comparator drew 160 nA (comp_p) and 170 nA (comp_n) at
ff, 1.98 V and 70 C, which for fifteen comparators exceeds the whole asleep budget. Every device with full supply
across it asleep is a minimum-length device that is off. All logic devices in both cells were made 0.5 um long.
The asleep current fell to 0.08 nA per comparator at ff, 70 C and 0.05 nA at typical. A decision near threshold
still takes under 25 ns at ss, 1.62 V and 0 C.

3 comp_p pair in triode at the lowest tap
-----------------------------------------

A comp_p pair of three 10 um by 1 um fingers had a preamplifier gain of only 1.6 at the 0.075 V tap at ff and
70 C. The short devices need little source-gate voltage, so their sources sat close to the 0.43 V drains and the
pair left saturation. The fingers were made 5 um by 2 um, with the same area and so the same matching, and the
pair bodies were tied to vdd so that the body effect raises the sources at low inputs. The gain at that tap is
now 4.5 at ff, 70 C and about 7.5 elsewhere.

4 comp_p stuck at the lowest tap in the whole converter
-------------------------------------------------------

In the codes bench at ff, 1.98 V and 70 C, comparator 1 read 1 with the input 38 mV below its 0.076 V tap. The
bias line gives each comp_p tail about 400 nA there rather than 300 nA, because ibias is PTAT, and the 2.9 MOhm
loads then lifted the preamplifier outputs to 0.56 V, far above the gate plus threshold of a pair driven near
0 V. The pair sat deep in triode with a gain below 1. The loads were cut to three segments a side (2.2 MOhm),
which keeps the outputs near 0.33 V at 300 nA and 0.44 V at 400 nA. A scratch run of comp_p alone at that tap
then resolved 38 mV and 15 mV below and 5 mV and 30 mV above correctly at ff, 70 C with 300 and 400 nA, and at
ss, 0 C with 300 nA. The latch bench still reads no error at tt, ss_cold and ff_hot. The preamplifier gain falls
from about 7.5 to 5.6. In the latch bench with 30 mismatch samples at tt, the comp_p offset sigma rose from 2.84
to 3.14 mV (comp_n read 2.17 mV in the same run), still under the 4 mV budget.

5 comp_p offset sigma at its budget at ff, 70 C
-----------------------------------------------

The offset testbench searches the thresholds of 16 comp_p and 16 comp_n, each its own mismatch draw on its own
100 kOhm source, by successive approximation to 1 mV on fine-range taps. With two mismatch samples at each corner on
the schematic, the comp_p sigma read as follows.

======== ========== ==========
Corner   Sample 1   Sample 2
======== ========== ==========
tt       3.73 mV    2.49 mV
ss_cold  3.51 mV    2.33 mV
ff_hot   4.01 mV    2.56 mV
======== ========== ==========

The comp_n sigma read 2.05 to 2.26 mV in the same runs. Pooled over the 32 draws of a corner, the comp_p sigma was
3.2 mV at tt and 3.4 mV at ff_hot, inside the 4 mV budget, but a sigma taken from 16 draws scatters by about 18 %
(one standard deviation). The first sample (seed 1) held two comp_p near 7.5 mV from their taps and crossed the
budget at ff_hot.

The comp_p pair devices are now 3 x 20 um2 a side (W=10, L=2 a finger), twice the first area, which brings the
pair's own share from 2.8 to 2.0 mV. The same offset run at ff_hot then read 3.18 and 2.42 mV for the two samples.
Each tap and the shared input now carry about twice the gate capacitance of a comp_p, and the wake and code
figures in the results table are taken with the larger pair.

6 Kickback on the shared input
------------------------------

The kick testbench searches comparator 4 (comp_p, tap 20) and comparator 12 (comp_n, tap 28) on the bank's input,
with the other fourteen deciding against their own taps, and one comparator of each type alone on its own
100 kOhm source and a stiff tap, by successive approximation to 0.25 mV. Without mismatch, in
``signoff sim signoff/backuprailgauge.toml kick`` on the schematic of the comparators and the extracted bandgap,
the threshold moved as the following table gives.

======== ============== ============== =================== =====================
Corner   comp_p shift   comp_n shift   Peak kick on vin    Peak kick on a tap
======== ============== ============== =================== =====================
tt       -0.25 mV       0.75 mV        1.6 mV              7.4 mV
ss_cold  -0.25 mV       0.25 mV        1.1 mV              5.4 mV
ff_hot   -0.25 mV       1.00 mV        2.5 mV              10.0 mV
======== ============== ============== =================== =====================

Every shift is below a tenth of a fine LSB (3.75 mV), so the kick was not cut further. The preamplifier sits
between the StrongARM and both inputs, and the 100 to 180 mV seen on vin in an early scratch run at ff_hot was not
seen here. The figures were taken with the comp_p pair of note 5 (3 x 20 um2 a side). With the first pair the
shifts were the same and the peaks on vin 2.5 to 4.2 mV.

7 Code-centre bench past its time-out
-------------------------------------

With the core and buffer drawn, ``make codes5`` and the codes runs of ``make crossings`` stopped at the bench's
25-minute time-out whenever more runs than cores shared the machine. A run took 20 to 23 CPU-minutes. Timed by
hand with ngspice on the deck of one crossing corner, each operating point took about 95 s, and the extracted
ref_buf cost about 3 % against its schematic. The bench ran a calibration transient of 11 us and a second
operating point only to measure vtop. The rail now follows the live vtop through a 1 us low-pass in the one
transient, and the run at tt took 14 CPU-minutes with no wrong code (``signoff sim signoff/backuprailgauge.toml
codes --corner tt``, core and buffer extracted). ``make codes5`` then ran its five samples side
by side on 8 cores beside three whole runs, eight ngspice processes in all, and gave no wrong code in any sample.
The awake vtop of the samples lay between 1222.7 and 1235.8 mV.

8 Latch and offset testbenches on the real chain
------------------------------------------------

Both testbenches took their taps from ideal sources on a typed 1.18 V ladder top and biased the tails from ideal
300 nA diodes. The converter's chain gives a ladder top of about 1228 mV and tail currents of 217 to 401 nA over
the corners, so both now drive the comparators as the converter does. bg_core, bg_startup and ref_buf are
simulated as extracted from the drawn core, and the ladder and the comparators as schematics.

The latch testbench has one bg_core, bg_startup, ref_buf and ladder, loaded by a full bank of fifteen
comparators on vbn and vbp from ref_buf. Comparators 1 and 9 are judged in the full range (taps 2 and 18) and
comparators 8 and 15 in the fine range (taps 24 and 31), each on its own 100 kOhm source and supply, and the other
eleven share one source. fine is switched between the ranges through a kit buffer, so that one ladder carries
both ranges with its own load, as in operation. A ladder for each range would need a second buffer and with it a
second core, because bg_core has one ibias output. Two operating points, awake in each range, measure the taps,
and every input is placed 10 mV and 0.5 V either side of its measured tap. One transient then pauses wherever an
input or fine changes. The clock is gated off by a kit gate for the 3 us after the range change, as in a
conversion, and at the end, when en falls and the asleep current is read. The two comparators of the first
testbench that sat asleep with their bias pins tied to the rails were removed, because the judged comparators are
now read asleep behind the sleeping buffer. The offset of comparators 8 and 15 is found by four strobes of
successive approximation over 16 mV, and the decision time is read at 1 mV over the threshold found.

The offset testbench has one bg_core, bg_startup and ref_buf driving two ladders in the fine range, each loaded
by sixteen comparators (eight comp_p on taps 17 to 24, seven comp_n on taps 25 to 31 and one more comp_n on
tap 25 or 26). Every tap then carries one comparator as in the bank, except two taps with two. Two comparators on
every tap would have doubled the kickback that each decision sees at its tap. The second ladder doubles the
buffer's load to about 1.2 uA of its 5.1 uA tail, which lowers vtop by about 12 mV through the buffer's output
resistance of about 20 kOhm, and moves no threshold against its own tap. An operating point measures every tap, and the search of each comparator is placed about its own tap.
The six strobes of the search now run in one transient, 2 us apart, because each strobe had taken a transient of
its own from an operating point, and the operating point of the chain needs about 800 iterations of gmin
stepping. At 1 us between strobes the kick of the last strobe still held the taps up to 0.53 mV off at the next
one, and at 2 us it is below 0.06 mV. The post script fails a run whose pauses do not fall one to a strobe
period.

The latch figures without mismatch are given in the following table (``signoff sim
signoff/backuprailgauge.toml latch --corner CORNER``, runs ended on 2026-12-23 between 22:40 and 22:50 UTC).

======================== ========== ========== ==========
Figure                   tt         ss_cold    ff_hot
======================== ========== ========== ==========
errors_p                 0          0          0
errors_n                 0          0          0
tap 2, mV                76.80      76.83      76.67
tap 18, mV               691.16     691.41     689.97
tap 24, mV               921.54     921.87     919.96
tap 31, mV               1190.32    1190.84    1188.32
vtop, mV                 1228.7     1229.2     1226.6
comp_p current in reset  279 nA     217 nA     375 nA
comp_n current in reset  301 nA     242 nA     401 nA
vbn, mV                  580.4      608.9      545.4
vdd - vbp, mV            1039.8     1083.3     974.7
least overdrive, mV      7.98       7.98       6.70
offset p / n, mV         -0.5/-0.5  -0.5/-0.5  +0.5/-0.5
decision time p / n, ns  9.6/4.5    27.3/6.4   5.7/3.7
asleep p / n, nA         0.77/0.42  1.25/0.43  0.57/0.46
CPU time, s              111        168        123
======================== ========== ========== ==========

The least overdrive is the smallest distance, in the right direction, between an input and its tap as the tap
stands just ahead of a judged strobe. It is below 10 mV because a 0.5 V step of a comparator's own input, made
0.45 us earlier, still holds its tap up to 3.3 mV off at ff_hot. The first testbench read no latch error at any
corner and ran in 49 CPU-seconds at tt. Its asleep current of 0.05 nA was read on comparators that had never
been awake. The asleep current is now read 2 to 3 us after the buffer sleeps, which gives 0.4 to 1.3 nA a
comparator.

The input capacitance is now read at the vin pin through its 100 kOhm source, because the tap pin has no source of
its own. It reads 102 fF (comp_p) and 34 fF (comp_n) at tt, where the first testbench read 94 and 13 fF at the
tap pin.

The operating point leaves the SR latches of the comparators balanced, and each comparator then draws about
5.5 uA (comp_p) and 6.5 uA (comp_n) through its latch at tt, against 0.28 and 0.30 uA once strobed. A transient
that starts asleep from that point read 1.6 and 2.0 uA asleep, against 0.8 and 0.4 nA after a conversion. Every current of the latch
testbench is read from the transient after the latches have been strobed.

The offset sigmas of two mismatch samples at each corner are given in the following table, before and after the
change (``signoff sim signoff/backuprailgauge.toml offset --corner CORNER``, comparators schematic, bg_core,
bg_startup and ref_buf extracted after the change). The runs before ended on 2026-12-23 between 21:41 and
21:51 UTC, and those after between 22:55 and 23:00 UTC.

======== ================== ================== ================== ==================
Corner   comp_p before      comp_p after       comp_n before      comp_n after
======== ================== ================== ================== ==================
tt       3.12 / 2.22 mV     2.00 / 2.22 mV     2.24 / 2.05 mV     2.68 / 2.89 mV
ss_cold  2.85 / 1.98 mV     2.53 / 2.56 mV     2.06 / 2.16 mV     2.61 / 2.96 mV
ff_hot   3.18 / 2.42 mV     1.53 / 2.11 mV     2.16 / 2.26 mV     2.68 / 2.89 mV
======== ================== ================== ================== ==================

Every figure meets the 4 mV limit. The draws are not the same as before, because the deck's devices come in
another order, so a figure can move by the scatter of a 16-draw sigma (about 18 %). The comp_n sigma is higher in
all six samples and in the model bench's own draw (3.26 mV at tt against 2.34 mV), which is more than that
scatter. Its cause has not been isolated. A likely part is that each comp_n tap now has a source resistance of
about 0.2 MOhm against the input's 100 kOhm, so that the kickback of each decision, which mismatch makes
unequal, no longer cancels between the two inputs. The taps stood within 0.06 mV of their operating point ahead
of every strobe. The ladder top was 1227.3 and 1209.5 mV in the two samples at tt, as the core's own mismatch moves
vref.

A run of two samples took 201 CPU-seconds at tt, 305 at ss_cold and 198 at ff_hot, against 138, 187 and 150
before, on a machine shared with other runs. Run side by side on the deck of the first sample at tt, the old
testbench took 48 CPU-seconds and the new one 94. The real core adds its mismatch parameters to the deck, which
raises ngspice's subcircuit expansion from about 34 to 70 s a sample. The latch testbench, run side by side in the
same way at ff_hot, took 39 CPU-seconds before and 70 after.

At the first pause of each transient, after an operating point that needed gmin stepping, ngspice prints
``doAnalyses: Too many iterations without convergence`` where it prints ``pause requested`` at every later
pause. The transient resumes from that point, and the taps, decisions and searches after it agree with those
after the other pauses.

9 Recovery from an overload
---------------------------

At the grid corner g_ff_lv_hot_rchigh (ff, 1.62 V, 70 C, R and C high) the latch testbench read errors_n = 2
(``signoff sim signoff/outside/grid.toml latch --corner g_ff_lv_hot_rchigh``, design e244348, bg_core, bg_startup
and ref_buf extracted, review R46). Comparator 9 decided 1 for an input 10 mV under tap 18, at the strobe 0.45 us
after that input had stepped down from 0.5 V over the tap. The same run at the other corners with 1.62 V, 70 C and
R and C high read errors_n = 2 at g_tt, g_sf and g_fs, and errors_p = 2 at g_fs_lv_hot_rchigh (note 10).

An input far past its tap steers the whole tail current into one load. In comp_n the 2.9 MOhm load dropped
pre_vin onto the tail node (0.54 V on a 0.54 V tail), the pair left saturation and pre_ref sat at the supply, so
that the outputs stood 1.07 V apart. They came back through the loads with a time constant of about 0.2 us, set
mostly by the capacitance of the loads' own poly. The input's step also pulls the tap down through the pair's
gate capacitance, by 17 mV at g_ff_lv_hot_rchigh and 30 mV at g_fs_lv_hot_rchigh, and the tap came back past the
input only 0.1 to 0.2 us ahead of the strobe, which left 2.5 to 3.1 mV of overdrive. At the strobe the outputs
still stood 92 mV the wrong way at g_ff_lv_hot_rchigh. comp_p was at the edge in the same way, with its outputs
0 to 9 mV the right way at the judged strobes of tap 24, where about 65 mV was due. These internal figures come
from scratch transients of the testbench's deck with the preamplifier outputs saved.

An equaliser of the outputs while the clock is low cannot be used (review R55). The strobe is the comparators'
only clock, so it would release at the decision edge, and against 0.2 us the preamplifier would have no gain left
in the 5 to 28 ns of a decision. The overload is limited at its cause instead, in both types.

* An anti-parallel pair of diode-connected transistors across pre_vin and pre_ref holds the outputs' difference
  near one threshold, so that the pair stays saturated and the common mode stays where the loads put it. comp_n
  takes pfet_01v8_lvt 0.42 um by 1 um with the bodies at vdd, and comp_p nfet_01v8_lvt 1 um by 1 um with the
  bodies at vss. With an input 0.5 V past its tap at tt the outputs now stand 0.46 V (comp_n) and 0.43 V
  (comp_p) apart, against 0.88 to 0.94 V and 0.53 to 0.71 V before.
* comp_n's loads were cut from four segments to three a side (2.9 to 2.2 MOhm), because the poly dominates the
  output node and its time constant falls with the square of the length. At tt the preamplifier gain falls from
  10.2 and 10.9 to 7.9 and 8.4 (taps 18 and 31).

Near balance the clamp must not load the outputs. Its small-signal conductance at ff, 70 C is 1.8 nS in comp_n
with the outputs 0.45 V under the supply and 4.5 nS at 0.3 V under, against about 380 nS for one load (1.2 %
at most), and under 0.1 nS in comp_p. The PMOS pair of comp_n leaks most at fs, 70 C, 8.6 to 20 nS, which lowers
that preamplifier's gain by 4 to 6 %. Those figures come from DC runs of the clamp alone and of the preamplifier
alone on the bias lines of the latch testbench. At balance each clamp device has no voltage across it, so its
own mismatch adds no offset.

In scratch transients at g_fs_lv_hot_rchigh, the worst of the failing corners, the clamp with the four-segment
loads left the outputs 8 mV the right way at the failing strobe, and with three segments 22 mV, where 70 and 55 mV
were due. The three-segment loads were kept for that margin.

10 comp_p without gain at the lowest tap, hot with fast PMOS
------------------------------------------------------------

At g_fs_lv_hot_rchigh the latch testbench also read errors_p = 2 (``signoff sim signoff/outside/grid.toml latch
--corner g_fs_lv_hot_rchigh``, design e244348). Comparator 1 decided 0 for an input 10 mV over tap 2 (77 mV), at
the strobe 0.45 us after a step from 0.5 V under the tap, and decided right one strobe later. Its preamplifier had
almost no gain there. The tail gives about 400 nA at the lowest tap, where it has the most drain voltage, and the
2.2 MOhm loads measure 2.5 MOhm with R high at 70 C, so the outputs sat at 0.41 V while the pair's common source
was at 0.46 V. The pair was in triode, with a DC gain of 1.9 against 6.7 at tt. Note 4 met the same limit at
ff_hot, and fs at 70 C, with the lowest PMOS threshold of the grid, is worse.

The load segments were shortened from 725 to 600 um (2.2 to 1.8 MOhm a side). On the bias of the
latch testbench at each of the 40 grid corners, the DC gain of comp_p's preamplifier at tap 2 now lies between
4.5 and 6.6 (before 1.9 to 7.8) and at tap 24 between 4.7 and 6.5 (before 5.6 to 7.7). At tt it is 5.7 and 5.6
at taps 2 and 24, against 6.7 and 6.6. The StrongARM's share of the input offset grows in proportion, from about
1.1 to 1.4 mV. A shorter load would lower the gain at the high taps at ss and 0 C, where the outputs' common mode
is lowest, and a longer one brings back the triode at tap 2.

11 The repaired comparators at the grid's worst corners
-------------------------------------------------------

With the clamps of note 9 and the loads of notes 9 and 10, and with the ref_buf, ladder and bias repairs of the
reference buffer and ladder design notes (sections 15 to 18), the latch bench decided every case right at all 40
grid corners (``make grid``, 2026-12-24, crossing corners record, section 6). The slowest decision was comp_p's
27.9 ns at g_ss_lv_cold_rchigh, and comp_n's at most 6.2 ns. The least overdrive left at a judged strobe was
7.2 mV of the bench's 10 mV, at g_fs_hv_hot_rchigh, against 2.5 to 3.1 mV at the failing strobes before.

The offset and kick benches were run at the two corners that failed before and at the corner of the slowest
decision, with ``signoff sim signoff/outside/grid.toml offset --corner
g_ff_lv_hot_rchigh,g_fs_lv_hot_rchigh,g_ss_lv_cold_rchigh --samples 2`` and the same for kick without samples
(schematic comparators and ladder, extracted core and ref_buf). The figures are given in the following table.

=================== =================== =================== =========== ===========
Corner              comp_p offset       comp_n offset       comp_p      comp_n
                    sigma, mV (two      sigma, mV (two      kickback,   kickback,
                    samples)            samples)            mV          mV
=================== =================== =================== =========== ===========
g_ff_lv_hot_rchigh  2.13 to 2.97        2.55 to 2.79        -0.25       0.75
g_fs_lv_hot_rchigh  2.16 to 2.97        2.55 to 2.79        -0.25       0.50
g_ss_lv_cold_rchigh 2.19 to 3.65        2.68 to 2.85        -0.25       0.50
=================== =================== =================== =========== ===========

Every sigma is under the 4 mV limit. The kickback figures are those of the crossing corners before the repair
(-0.25 and 0.75 mV), to the bench's 0.25 mV step. The offset figures at the three CI corners are in the datasheet. CI does not run the
latch and kick benches, since no row of the converter uses them until the comparators are drawn, so they were run
at those corners by hand (``signoff sim signoff/backuprailgauge.toml latch kick --corner tt,ss_cold,ff_hot``,
same design). The latch bench decided every case right, slowest in 27.9 ns at ss_cold, and the kickback shift was
-0.25 mV for comp_p at each corner and 0.75, 0.50 and 1.00 mV for comp_n at tt, ss_cold and ff_hot.
The model's fine-range DNL yield fell from 1 to 0.9986 to 0.9990 at those corners (model bench of the CI run at
26a03b0), with the lower preamplifier gain of comp_p and the larger segment sigma of the 1.4 MOhm ladder, against
the 0.95 limit.

A case of the project's own converts once from sleep in each range with inputs 0.2 fine-range LSB from four comp_p
and comp_n taps, so that each judged comparator starts in the wake's overload the wrong way (``signoff sim
signoff/outside/wake.toml wake_latch``, run by hand at the three corners above). Every judged comparator decided
right at its first strobe (crossing corners record, section 6).
