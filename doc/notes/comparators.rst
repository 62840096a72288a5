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
