wake_latch first decisions after a wake from sleep, inputs 0.2 LSB from the taps
* ----------------------------------------------------------------------------
* wake_latch.sp   single conversions from sleep near the thresholds
* ----------------------------------------------------------------------------
.include cells/bg_core.spice
.include cells/bg_startup.spice
.include cells/ref_buf.spice
.include cells/ladder.spice
.include cells/comp_p.spice
.include cells/comp_n.spice

* The chain of latch.sp drives a full bank. Each conversion starts asleep,
* wakes at 1 us and strobes once 4 us later, as the control does in cycle 4.
* While the taps rise from 0 V past an input just under them, that
* comparator's preamplifier is overloaded the wrong way, and it must recover
* before the strobe. Comparators 1, 8, 9 and 15 sit 0.2 fine LSB under their
* taps and 7 and 10 as far over theirs, each on its own 100 kOhm source. Two
* operating points, awake in each range, measure the taps. One transient from
* sleep converts in the full range, a second one in the fine range.

.options klu

* ---- Supply ------------------------------------------------------------------
vdd     vdd     0   {vdd}

* ---- Enable, range and strobe through kit buffers ----------------------------
* venop holds the chain awake for the operating points and is 0 V in the
* transients, where venw wakes it.
venop   ensrc   enw {vdd}
venw    enw     0   pwl(0 0 1u 0 1.002u {vdd})
vfine   finesrc 0   0
vstb    stbsrc  0   pwl(0 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0)
xen     ensrc   0 0 vdd vdd en     sky130_fd_sc_hd__buf_1
xfine   finesrc 0 0 vdd vdd fine   sky130_fd_sc_hd__buf_1
xstb    stbsrc  0 0 vdd vdd clk    sky130_fd_sc_hd__buf_4

* ---- Reference, buffer and ladder --------------------------------------------
xcore   vdd 0 vref pg pg ibias bg_core
xstart  vdd 0 vref pg bg_startup
xbuf    vdd 0 en vref vtop vtop ibias vbn vbp ref_buf
xladder vdd 0 vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

* wire load estimate, as in the top level and the bank
cvref   vref    0   20f
cvtop   vtop    0   30f
cibias  ibias   0   10f
cen     en      0   20f
cfine   fine    0   30f
cvbn    vbn     0   40f
cvbp    vbp     vdd 40f
cclk    clk     0   60f

* ---- Judged comparators on their own sources ---------------------------------
vin1    sin1    0   0.05
vin7    sin7    0   0.5
vin8    sin8    0   0.6
vin9    sin9    0   0.7
vin10   sin10   0   0.8
vin15   sin15   0   1.1
rin1    sin1    in1     100k
rin7    sin7    in7     100k
rin8    sin8    in8     100k
rin9    sin9    in9     100k
rin10   sin10   in10    100k
rin15   sin15   in15    100k
xc1     vdd 0 in1  r1  vbp clk q1  comp_p
xc7     vdd 0 in7  r7  vbp clk q7  comp_p
xc8     vdd 0 in8  r8  vbp clk q8  comp_p
xc9     vdd 0 in9  r9  vbn clk q9  comp_n
xc10    vdd 0 in10 r10 vbn clk q10 comp_n
xc15    vdd 0 in15 r15 vbn clk q15 comp_n

* ---- The rest of the bank on a shared input ----------------------------------
vsb     sb      0   0.6
rsb     sb      vin     100k
cvin    vin     0   60f
xc2     vdd 0 vin r2  vbp clk q2  comp_p
xc3     vdd 0 vin r3  vbp clk q3  comp_p
xc4     vdd 0 vin r4  vbp clk q4  comp_p
xc5     vdd 0 vin r5  vbp clk q5  comp_p
xc6     vdd 0 vin r6  vbp clk q6  comp_p
xc11    vdd 0 vin r11 vbn clk q11 comp_n
xc12    vdd 0 vin r12 vbn clk q12 comp_n
xc13    vdd 0 vin r13 vbn clk q13 comp_n
xc14    vdd 0 vin r14 vbn clk q14 comp_n

* ---- Loads of the ctrl inputs ------------------------------------------------
cq1     q1      0   5f
cq2     q2      0   5f
cq3     q3      0   5f
cq4     q4      0   5f
cq5     q5      0   5f
cq6     q6      0   5f
cq7     q7      0   5f
cq8     q8      0   5f
cq9     q9      0   5f
cq10    q10     0   5f
cq11    q11     0   5f
cq12    q12     0   5f
cq13    q13     0   5f
cq14    q14     0   5f
cq15    q15     0   5f

.save v(vdd) v(vtop) v(en) v(clk) v(r1) v(r7) v(r8) v(r9) v(r10) v(r15) v(sin1) v(sin7) v(sin8) v(sin9) v(sin10)
+     v(sin15) v(q1) v(q7) v(q8) v(q9) v(q10) v(q15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- Plan --------------------------------------------------------------------
* Every vector is made before the first analysis, so that it lives in the
* constant plot and outlasts each analysis.
let supply = 0
let lsb    = 0
let step   = 0
let vin    = 0
let tap1   = 0
let tap7   = 0
let tap8   = 0
let tap9   = 0
let tap10  = 0
let tap15  = 0
echo "wake 1e-6" > wake_plan.txt
echo "strobe 5e-6" >> wake_plan.txt
echo "check 0.45e-6 0.95e-6" >> wake_plan.txt

* ---- Taps awake, full range --------------------------------------------------
op
let supply = v(vdd)
let tap1 = v(r1)
let tap7 = v(r7)
let tap8 = v(r8)
let tap9 = v(r9)
let tap10 = v(r10)
let tap15 = v(r15)
let lsb = v(vtop) / 32
let step = 0.2 * lsb
let vin = v(vtop)
echo "vtop_full $&vin" >> wake_plan.txt
echo "lsb $&lsb" >> wake_plan.txt

* ---- Full range, under taps 2, 16, 18 and 30, over taps 14 and 20 ------------
let vin = tap1 - step
alter vin1 dc = $&vin
echo "full 1 $&tap1 $&vin 0" >> wake_plan.txt
let vin = tap7 + step
alter vin7 dc = $&vin
echo "full 7 $&tap7 $&vin 1" >> wake_plan.txt
let vin = tap8 - step
alter vin8 dc = $&vin
echo "full 8 $&tap8 $&vin 0" >> wake_plan.txt
let vin = tap9 - step
alter vin9 dc = $&vin
echo "full 9 $&tap9 $&vin 0" >> wake_plan.txt
let vin = tap10 + step
alter vin10 dc = $&vin
echo "full 10 $&tap10 $&vin 1" >> wake_plan.txt
let vin = tap15 - step
alter vin15 dc = $&vin
echo "full 15 $&tap15 $&vin 0" >> wake_plan.txt

* ---- Taps awake, fine range --------------------------------------------------
alter vfine dc = $&supply
op
let tap1 = v(r1)
let tap7 = v(r7)
let tap8 = v(r8)
let tap9 = v(r9)
let tap10 = v(r10)
let tap15 = v(r15)
let vin = v(vtop)
echo "vtop_fine $&vin" >> wake_plan.txt

* ---- Full-range conversion from sleep ----------------------------------------
alter vfine dc = 0
alter venop dc = 0
tran 2n 6.2u
wrdata wake_full.txt v(q1) v(q7) v(q8) v(q9) v(q10) v(q15) v(r1) v(r7) v(r8) v(r9) v(r10) v(r15)
+ v(sin1) v(sin7) v(sin8) v(sin9) v(sin10) v(sin15) v(vtop)

* ---- Fine range, under taps 17, 24, 25 and 31, over taps 23 and 26 -----------
let vin = tap1 - step
alter vin1 dc = $&vin
echo "fine 1 $&tap1 $&vin 0" >> wake_plan.txt
let vin = tap7 + step
alter vin7 dc = $&vin
echo "fine 7 $&tap7 $&vin 1" >> wake_plan.txt
let vin = tap8 - step
alter vin8 dc = $&vin
echo "fine 8 $&tap8 $&vin 0" >> wake_plan.txt
let vin = tap9 - step
alter vin9 dc = $&vin
echo "fine 9 $&tap9 $&vin 0" >> wake_plan.txt
let vin = tap10 + step
alter vin10 dc = $&vin
echo "fine 10 $&tap10 $&vin 1" >> wake_plan.txt
let vin = tap15 - step
alter vin15 dc = $&vin
echo "fine 15 $&tap15 $&vin 0" >> wake_plan.txt

* ---- Fine-range conversion from sleep ----------------------------------------
alter vfine dc = $&supply
tran 2n 6.2u
wrdata wake_fine.txt v(q1) v(q7) v(q8) v(q9) v(q10) v(q15) v(r1) v(r7) v(r8) v(r9) v(r10) v(r15)
+ v(sin1) v(sin7) v(sin8) v(sin9) v(sin10) v(sin15) v(vtop)
.endc
.end
