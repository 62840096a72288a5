..
   --------------------------------------------------------------------------
   datasheet.rst   backuprailgauge datasheet
   --------------------------------------------------------------------------

backuprailgauge: 4-bit two-range storage-rail monitor
======================================================

backuprailgauge measures the storage rail of an energy-harvesting power-management chip in SKY130. A sub-threshold
bandgap runs at all times and draws about 0.3 uA. On a rising edge of ``en`` the conversion control wakes a unity
buffer, a 32-segment ladder and fifteen comparators, takes one sample within 8 us and puts them back to sleep. The
full range spans 0 to the buffered reference vtop (about 1.23 V) in 16 codes, and the fine range spans its upper
half in 16 codes of half the size. The rail reaches the input through the harvester's divider of about 100 kOhm.
The supply is 1.62 to 1.98 V and the temperature 0 to 70 C. There is no trim.

Unless a table names another run, every figure below comes from the clean-clone CI run of the current design
(``bash .ci/run`` at 895bae6) with the core extracted. "Core extracted" means that bg_core, bg_startup and ref_buf
were simulated as extracted from their drawn layout, and the ladder, the comparators and the control's routed
gate netlist as schematics, the control's kit cells extracted from the kit's cell layouts in the whole bench
(section 9). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff,
1.98 V, 70 C, low R and C). Earlier runs and designs are recorded in the layout notes (section 8), not here.

1 Block diagram
---------------

The converter is built from the blocks shown below.

.. code-block:: text

    always on                                   awake only (wake from ctrl)

    bg_startup --pg--+                          +-- ladder: 32 segments from vss to vtop ------+
    bg_core ---------+--vref--> ref_buf --vtop->|   comparator k selects tap 2k (full range)   |
      pnp 1:8, 5T OTA          ibias -> (en)    |   or tap 16+k (fine range)                   |
                               vbn, vbp         +---------------------+------------------------+
                                                                      | r1 .. r15
    vin --[100 kOhm]--> comp_p x 8, comp_n x 7: preamp, StrongARM, SR latch
                                                                      | q1 .. q15
    clk rst_n en range cont --> ctrl (sky130_fd_sc_hd, clock-gated) --> code[3:0] range_q valid busy

The bandgap forces Vref = Vbe1 + (R2/R3) Vt ln 8 with a five-transistor OTA. A DC start-up circuit pulls its
PMOS gates low while vref is low or a replica of the core's current carries none, pulls them low again when the
supply returns after a dropout, and lifts them back to one HVT threshold under vref while vref sits at the supply. The buffer is a single NMOS-input stage whose feedback input is a Kelvin sense of the ladder top.
Comparators 1 to 8 (PMOS input) and 9 to 15 (NMOS input) each have a resistively loaded preamplifier, a StrongARM
latch and an SR latch. The control counts the ones of the fifteen decisions.

2 Ports
-------

The ports of the top level ``backuprailgauge`` are listed in the following table.

=============== ========= ===========================================================================
Port            Direction Function
=============== ========= ===========================================================================
vdd, vss        supply    1.62 to 1.98 V
vin             input     rail through a divider of about 100 kOhm
clk             input     1 MHz clock, free-running
rst_n           input     asynchronous reset, active low, released on the clock
en              input     Sampled on the falling edge of clk. A rise seen while busy is low starts one
                          conversion, and a rise while busy is high may be dropped. en must be high for
                          a clock period plus 10 ns, and low as long between rises. en held high across
                          the release of reset starts nothing.
range           input     0 for the full range, 1 for the fine range. It must be steady from the rise of
                          en (or of cont, asleep) until busy rises. In cont a change restarts the
                          sequence in the new range.
cont            input     Sampled on the falling edge of clk. High at any time, asleep included, it wakes
                          the converter within three periods or continues the conversion under way, and
                          a code is then registered at every rising edge. After it falls at most three
                          more codes come, and busy is low within 9 us.
code0 .. code3  output    code, code0 the least significant bit, changed only on a rising edge of clk
range_q         output    range of the code shown, changed with it
valid           output    Changed on a falling edge of clk. It is low for at least half a period before
                          and after every change of code and range_q, and from cycle 0 of a conversion
                          until its code is registered.
busy            output    high from cycle 0 until the edge after the last code is registered
=============== ========= ===========================================================================

A controller on its own clock samples valid, code and range_q on the same edge through synchronisers of equal
length and keeps a code sampled with valid high, which was then steady for half a period on each side of the
sample. For a single conversion it raises en while busy is low, waits for valid to fall and rise again, and reads
the code, which was strobed after en rose. In cont valid stays high while successive strobes agree, and a code
shown valid is that of the last strobe. While every strobe changes the code valid stays low, so an input that
moves by a code or more every microsecond is read only once it slows. The control's logic bench checks these
rules (section 9).

3 Ranges and code thresholds
----------------------------

Comparator k (k = 1 to 15) compares vin with tap 2k of the ladder in the full range and with tap 16 + k in the
fine range, and the code is the number of comparators whose input is above their tap. The threshold of code k is
therefore k/16 of vtop in the full range and (16 + k)/32 of vtop in the fine range. Code 0 covers every input
below the first threshold, including 0 V, and code 15 every input above the last, including inputs above vtop.
The thresholds are given in the following table, as fractions of vtop and in millivolts at the vtop of section 6
at tt. The measured thresholds differ from these by each comparator's offset and by the tap errors (section 8).

====== ============ ============ ============ ============
Code   Full, x vtop Full, mV     Fine, x vtop Fine, mV
====== ============ ============ ============ ============
1      1/16         76.5         17/32        650.2
2      2/16         153.0        18/32        688.5
3      3/16         229.5        19/32        726.7
4      4/16         306.0        20/32        765.0
5      5/16         382.5        21/32        803.2
6      6/16         459.0        22/32        841.5
7      7/16         535.5        23/32        879.7
8      8/16         612.0        24/32        918.0
9      9/16         688.5        25/32        956.2
10     10/16        765.0        26/32        994.5
11     11/16        841.5        27/32        1032.7
12     12/16        918.0        28/32        1071.0
13     13/16        994.5        29/32        1109.2
14     14/16        1071.0       30/32        1147.5
15     15/16        1147.5       31/32        1185.7
====== ============ ============ ============ ============

The full-range LSB is vtop/16 (76.5 mV at tt) and the fine-range LSB vtop/32 (38.3 mV).

The whole bench converts three times from sleep, at a code centre of each range and again in the full range
with en at its worst phase for the average current (section 5). The codes bench holds the converter in
``cont`` and steps vin through the 16 centres of each range, to 1.2 vtop and to 0 V. The wrong codes they read are
given in the following table.

============================================= ========= ========= ========= =========
Wrong codes                                   tt        ss_cold   ff_hot    Limit
============================================= ========= ========= ========= =========
Three conversions from sleep (whole)          0         0         0         0
32 centres and 4 steps outside (codes)        0         0         0         0
Same, two mismatch samples (codes)            0, 0                          0
============================================= ========= ========= ========= =========

.. image:: plots/transfer.png

*Code against vin at tt. The staircase is the model's, with the parameters fitted by the model bench at tt; the
points are the codes read by the codes bench at the 16 centres of each range (core extracted), from the CI run of
26a03b0. The codes bench of c5a92b2 read the same codes.*

4 Timing
--------

A conversion runs on the rising edges of the 1 MHz clock as given in the following table. en and cont are
sampled on the falling edges, and cycle 0 is the first rising edge after the falling edge that sees a rise of en
or a high cont.

======== ==========================================================================================
Cycle    Action
======== ==========================================================================================
0        range is sampled into the selectors, wake and busy rise, and valid falls half a period later
1 to 3   buffer, ladder, bias lines and preamplifiers settle
4        the comparators are strobed in the clock's high half and their SR latches hold the result, and
         wake falls at the falling edge that ends the strobe unless cont holds the converter awake
5        code and range_q are registered, and valid rises half a period later
6        busy falls
======== ==========================================================================================

With cont high the converter stays awake, strobes in every high half and registers a code at every rising edge,
which the codes bench uses. A change of range in cont restarts the sequence at cycle 1 in the new range, because
the comparators' tails slew with the taps, and the first code in the new range is registered five edges later.

The time from en to valid in the whole bench, where en rises 20 ns after a rising edge, is given in the following
table. en rising just after a falling edge is seen a period later, so enable to valid is 6.0 to 7.0 us.

============================================= ========= ========= ========= =========
Figure                                        tt        ss_cold   ff_hot    Limit
============================================= ========= ========= ========= =========
Enable to valid code, us                      6.48      6.48      6.48      10
============================================= ========= ========= ========= =========

The timing at the digital pins is given in the following table, from OpenSTA on the routed control with the
flow's parasitics at the Liberty corners ss, 100 C, 1.60 V (slow) and ff, -40 C, 1.95 V (fast), with 0.5 ns input
transitions, 20 fF loads, the 5 % derate and no clock uncertainty (flow bench of the CI run). en and cont are timed
from the falling edge of clk that samples them, valid from the falling edge that launches it, and every other
pin from the rising edge. A negative setup or hold time means that the pin may change that long after or before
the edge. range is also bound by the rule of section 2, and rst_n is asserted asynchronously.

=========== ========================= ========= =========
Pin         Figure, ns                Slow      Fast
=========== ========================= ========= =========
en          Setup                         0.273    -0.042
en          Hold                          0.262     0.149
range       Setup                         1.108     0.465
range       Hold                         -0.352    -0.195
cont        Setup                         0.298     0.032
cont        Hold                          0.405     0.248
rst_n       Recovery                     -1.187    -0.412
rst_n       Removal                       1.555     0.528
code[3:0]   Clock to output, max          2.835     0.972
code[3:0]   Clock to output, min          2.430     0.856
valid       Clock to output, max          2.635     0.995
valid       Clock to output, min          2.316     0.856
busy        Clock to output, max          2.712     0.927
busy        Clock to output, min          2.345     0.826
range_q     Clock to output, max          2.769     0.944
range_q     Clock to output, min          2.418     0.853
clk         Period, min                   3.450     1.310
clk         High time, min                0.941     0.251
clk         Low time, min                 0.721     0.291
=========== ========================= ========= =========

The control alone would run at periods down to the figure above, and with a high or low time down to those
given. The converter is characterised at 1 MHz with a 50 % duty cycle only, because the settling of the buffer,
the ladder and the comparators before the strobe (section 7) and the time from en to valid scale with the period.

5 Supply current and energy
---------------------------

The supply currents from the whole bench are given in the following table. In that bench the control's kit cells
are extracted from the kit's cell layouts, with their junction areas and in-cell capacitance, each routed net
carries its capacitance from the flow, and each output drives 20 fF and a kit inverter. The average is taken from
the rising edge of ``en`` until the supply current, averaged over one clock period, is within 10 % of its asleep
level again. It is given at the worst phase of ``en``, 30 ns before the falling edge of clk that samples it, which
gives the shortest window, and at the phase of section 4, 20 ns after a rising edge. The current while awake is
averaged while wake is high, and the energy of one conversion is the supply charge over the same window as the
average, times vdd, less the asleep current over that time.

=========================================== ========= ========= ========= ==============
Current                                     tt        ss_cold   ff_hot    Limit
=========================================== ========= ========= ========= ==============
Asleep, bandgap running (uA)                0.493     0.423     0.614     1.5 (0.8)
Averaged, en to sleep, worst phase (uA)     9.62      7.53      12.56     10 (tt)
Averaged, en 20 ns after a rising edge (uA) 9.14      7.02      11.78
Awake, wake high (uA)                       13.70     10.37     17.85
One conversion, above asleep (pJ) (1)       115.5     80.9      166.3
Window of the average (us)                  7.03, 7.48
=========================================== ========= ========= ========= ==============

(1) At the worst phase. At the other phase the figures are 116.4, 80.0 and 165.3 pJ.

.. image:: plots/supply_current.png

*Supply current over a full-range conversion from sleep at each phase of en, whole bench at tt, core extracted,
control's cells extracted, from ``signoff sim signoff/backuprailgauge.toml whole --corner tt`` on the design of
895bae6, whose figures at tt equal the CI run's. The dashed lines mark the return to sleep.*

6 Reference and full scale
--------------------------

vref is the bandgap's output and vtop, the buffered ladder top, is the converter's full scale. The figures are
given in the following table.

=========================================================== ========= ========= ========= =========
Figure                                                      tt        ss_cold   ff_hot    Limit
=========================================================== ========= ========= ========= =========
vref (tc bench, corner supply), mV                          1240.0    1241.6    1237.0
vtop (tc bench, corner supply), mV                          1223.2    1224.1    1220.8
vref TC, box over 0 to 70 C, worst supply (tc), ppm/C       9.27      9.62      9.07      120
vtop TC, box over 0 to 70 C, worst supply (tc), ppm/C       22.0      23.0      21.3      20 (aim)
vref line, 1.62 to 1.98 V (vref), mV/V                      0.79                          1 (aim)
vtop line, 1.62 to 1.98 V (tc), mV/V                        3.83      4.24      3.67      2 (aim)
vref sigma, 30 mismatch samples (vref), mV                  3.50                          10
vref excursion during a conversion (whole), mV              4.73      3.76      5.81      1 (aim)
vref at the strobe from its value at en (whole), mV         -0.10     -0.13     +0.21     0.3 (aim)
vtop spread, 5 mismatch samples (codes), mV (1)             1222.7 to 1235.8
=========================================================== ========= ========= ========= =========

(1) From ``make codes5`` recorded at e544d96, before the start-up repair, and not rerun since.

The ladder top's TC and line regulation miss their aims at every corner, as the reference buffer and ladder design
notes (sections 10, 12 and 17) record. Both rose when the start mirror of the buffer became LVT and again when the
ladder was cut to 1.4 MOhm for the wake, which gives the ladder a larger share of the buffer's tail. The reference
sigma is an estimate from 30 samples. vref dips about a microsecond after wake, because the buffer's input pair
takes its charge before the returning device gives it back, and it is back within 0.21 mV of its value at en by
the strobe. In the CI run of c5a92b2 the largest dip of each conversion came instead as wake fell at cycle 5,
after the strobe, and it was 0.7 to 1.4 mV larger than the dip after wake in the run of 26a03b0. Its cause has
not been traced yet. The excursion is above the 1 mV once aimed at, because vref's capacitor
was cut to 2.05 pF for the start-up.

.. image:: plots/reference_drift.png

*vref (solid) and vtop (dashed) over 0 to 70 C at each corner's supply, tc bench, core extracted.*

7 Start-up and stability
------------------------

The start-up is judged after a supply ramp from 0 V and after a dropout. After the ramp, vref settles within
1 mV of its final value (startup bench). For the dropout, the supply falls from the corner's value to 0 V in 1 us,
stays there for 20 us and returns in 1 us, with the core loaded as in the converter and the converter asleep, and
vref settles within 1 mV of its value before the fall (dropout bench). These figures hold for a dropout to 0 V.
After a dip that stops between about 0.5 and 0.9 V, vref settles more slowly, and at 1.62 V and 0 C it can take
longer than 1000 us. The times are given in the following table. The phase margins come from Tian's method at
the ports where the loops close (loop and buffer benches).

========================================== ========= ========= ========= =============
Figure                                     tt        ss_cold   ff_hot    Limit
========================================== ========= ========= ========= =============
Start-up after a 1 us ramp, us             286       354       313       1000
Start-up after a 1 ms ramp, us             78        198       64        1000
Start-up after a 20 us dropout, us         269       365       298       1000 (project)
Core loop phase margin, deg                64.3      65.6      63.2      at least 45
Buffer phase margin, deg                   86.47     85.50     87.28     at least 45
Buffer settling from wake, us (1)          2.34      2.76      2.22
Buffer settled before the strobe, us       1.66      1.24      1.78      1 (project)
========================================== ========= ========= ========= =============

(1) vtop and every tap that a comparator can select, in both ranges, within 1 mV of the awake operating point of
the same chain. The slowest was tap 30 of the full range at tt and ff_hot and tap 21 of the fine range at ss_cold.

The start-up from 0 V and after a dropout, the loop, the buffer, the latch bench and tc were also run at a grid of
40 corners inside the ranges (tt, ss, ff, sf and fs at 1.62 and 1.98 V, 0 and 70 C, with R and C both low or both
high; tc at the ten pairs of process and R and C). Dropouts of 1, 2, 5, 100 and 1000 us were run as well at the 20
corners at 0 C, where the core can be left starved. The extremes are given in the following table, core
extracted. The start-up, dropout, loop and tc rows come from the runs on the current start-up (crossing corners
record, section 7), and the buffer and latch rows from ``make grid`` before the start-up changed (section 6),
because the start-up moves the settled vref and ibias by under 0.05 mV and 0.01 nA at the CI corners.

============================================ ================ ====================== =============
Figure at the 40 grid corners                Worst or range   Worst corner           Limit
============================================ ================ ====================== =============
Start-up after either ramp, us               354.1            g_ss_lv_cold_rchigh    1000
Start-up after a 1 to 1000 us dropout, us    384.9            g_ss_lv_cold_rchigh    1000 (project)
Core loop phase margin, deg                  61.8             g_ss_hv_cold_rclow     at least 45
Buffer phase margin, deg                     84.9 to 88.3                            at least 45
Buffer settled before the strobe, us         1.09             g_sf_lv_hot_rchigh     1 (project)
vref at the strobe from its awake value, mV  -0.28 to +0.29                          0.3 (aim)
Wrong or unresolved decisions (latch)        0                                       0
Slowest decision (latch), ns                 27.9             g_ss_lv_cold_rchigh
vref TC, box over 0 to 70 C, ppm/C           7.61 to 12.64                           120
vtop TC, box over 0 to 70 C, ppm/C           18.7 to 26.8     g_sf_lv_cold_rclow     20 (aim)
vtop line, 1.62 to 1.98 V, mV/V              3.84 to 4.45     g_sf_lv_cold_rchigh    2 (aim)
============================================ ================ ====================== =============

Every selectable tap of both ranges, and vtop, settles within 1 mV of its awake value at least 1 us before the
strobe at every grid corner, judged against an operating point of the awake chain. The ladder top's TC and line
regulation miss their aims; both rows are on the pending list.

.. image:: plots/startup.png

*vref after a 1 us and a 1 ms supply ramp at tt, startup bench, core extracted.*

8 Offsets, linearity and noise
------------------------------

The offset bench draws two mismatch samples of the bank, with the taps and bias lines from the real chain, and
searches the threshold of every comparator. The offset sigma of each comparator type in each sample is given in
the following table.

===================================== =========== =========== =========== =============
Offset sigma, two samples (offset)    tt          ss_cold     ff_hot      Limit
===================================== =========== =========== =========== =============
comp_p, mV                            2.66, 2.41  2.86, 2.89  2.52, 2.10  4
comp_n, mV                            3.09, 2.72  3.08, 2.75  3.09, 2.74  4
===================================== =========== =========== =========== =============

The model bench fits the model to block runs made at the same corner and draws 20,000 converters with a fixed
seed (converter model notes). Its block runs drive every block from the real chain of core, buffer and ladder.
The fitted parameters and the model's figures are given in the following table.

===================================== =========== =========== =========== =============
Figure                                tt          ss_cold     ff_hot      Limit
===================================== =========== =========== =========== =============
Fine-range DNL yield, 20,000 draws    0.9986      0.9636      1.0000      at least 0.95
Model vtop to transistors, mV (2)     0.0035      0.0001      0.0002      at most 2
Model vtop, mV                        1223.95     1224.10     1222.11
Buffer offset, mV                     -0.103      -0.456      0.165
Buffer output resistance, kOhm        18.46       21.60       15.63
Ladder resistance, kOhm               1403.4      1552.5      1244.8
Segment sigma, %                      0.259       0.259       0.259
comp_p offset mean and sigma, mV      -0.06, 3.63 -0.50, 4.89 0.19, 2.75
comp_n offset mean and sigma, mV      -0.31, 2.48 -0.31, 2.48 -0.38, 2.50
Kickback shift, comp_p and comp_n, mV -1, 1       -1, 1       -1, 1
vtop noise estimate, uV rms           578         544         620
===================================== =========== =========== =========== =============

(2) Met as computed, but the comparison cannot fail yet (design review R31, open).

The noise figure is an estimate. ngspice has no periodic noise analysis, so the output noise of the core and the
buffer from ``.noise`` is integrated from 1 Hz up to the noise bandwidth of the faster preamplifier. Most of it is
flicker noise of the core below 1 kHz, which a conversion sees as a slow shift of the full scale, and which moves
no code width. The kickback shift is resolved in 1 mV steps.

The mismatch of the offset bench and of the model's block runs is drawn device by device in the order of the
netlist, and the core and its start-up come before the bank. Any change to a cell ahead of the bank therefore
draws other offsets. The start-up redrawn at a4486e2 moved the model's comp_p sigma at ss_cold from 3.36 to
4.89 mV and the yield from 0.9986 to 0.9636. Seven inert devices added to the earlier start-up moved the same two
figures, on the schematic, from 5.06 to 3.05 mV and from 0.950 to 0.9999 (``signoff sim
signoff/backuprailgauge.toml model --corner ss_cold --schematic``). The yield thus rests on the 16 draws of each
comparator type that the block run makes, and its margin over 0.95 is not a stable figure.

9 Conversion control
--------------------

The control is synthesised to sky130_fd_sc_hd and placed and routed by the kit's stock OpenROAD flow, whose
routed netlist every whole-circuit bench simulates at transistor level: the whole bench with each kit cell
extracted by Magic from the kit's cell layout (junction areas and in-cell capacitance) and each routed net's
capacitance from the flow's SPEF, the codes bench with the kit's SPICE netlists of the cells, which carry
neither. Its logic bench runs in Icarus on the RTL
and the synthesised netlist and sweeps every input change against the sequence (442 cases, with six readers on
their own clocks in cont). The routed timing with a 1 MHz clock and a 5 % derate (flow bench of the CI run) is
given in the following table. The flow repairs hold with a 0.35 ns margin, and only a root buffer, the four
synchroniser flops of en and cont and the three clock gates take the free-running clock. The gated clock trees
are built from clkbuf_2 cells.

=========================================== ========== =============
Figure                                      Value      Limit
=========================================== ========== =============
Detailed-route violations                   0          0
Derate, %                                   5          at least 5
Setup slack, slow corner (ss, 100 C), ns    292.77     at least 0
Hold slack, slow corner, ns                 1.157      at least 0
Setup slack, fast corner (ff, -40 C), ns    297.47     at least 0
Hold slack, fast corner, ns                 0.293      at least 0
=========================================== ========== =============

10 Area
-------

The areas are given in the following table. bg_core, bg_startup and ref_buf are drawn, and their areas are the
ones that signoff reports, which are the bounding boxes of their GDS. The control's is the die of its routed block
in the flow bench. The ladder and the comparators are not drawn, so their areas are estimates: the sum of their
device areas in the schematic, times the drawn-to-device ratio of bg_core (3.0, resistor arrays) at the low end and
of ref_buf (9.4, small devices) at the high end. ``make curves`` prints both (doc/plots/curves.py).

================= ================== ====================================
Cell              Area, um2          Source
================= ================== ====================================
bg_core           68 959             drawn (CELL.area_um2)
bg_startup        591                drawn (CELL.area_um2)
ref_buf           7 478              drawn (CELL.area_um2)
ctrl              6 050              die of the stock flow's routed block
ladder            6 100 to 19 200    estimate
comp_p, 8 of them 34 200 to 107 700  estimate
comp_n, 7 of them 32 800 to 103 300  estimate
Total             156 000 to 313 000 drawn and estimates
================= ================== ====================================

.. image:: plots/bg_core.png

.. image:: plots/bg_startup.png

.. image:: plots/ref_buf.png

*bg_core, bg_startup and ref_buf as drawn by layout/core.py (``make plots``).*
