* ----------------------------------------------------------------------------
* backuprailgauge.spice   top level and comparator bank
* ----------------------------------------------------------------------------
* Decks include this file and build/logic/ctrl_routed.spice, the routed control.

* ---- Comparator bank ---------------------------------------------------------
* Each comparator's vbias pin is its tail bias line, vbp for the PMOS-input
* ones and vbn for the NMOS-input ones. Both lines are parked off while asleep.
.subckt comp_bank vdd vss vin r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp clk
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
xc1  vdd vss vin r1  vbp clk q1  comp_p
xc2  vdd vss vin r2  vbp clk q2  comp_p
xc3  vdd vss vin r3  vbp clk q3  comp_p
xc4  vdd vss vin r4  vbp clk q4  comp_p
xc5  vdd vss vin r5  vbp clk q5  comp_p
xc6  vdd vss vin r6  vbp clk q6  comp_p
xc7  vdd vss vin r7  vbp clk q7  comp_p
xc8  vdd vss vin r8  vbp clk q8  comp_p
xc9  vdd vss vin r9  vbn clk q9  comp_n
xc10 vdd vss vin r10 vbn clk q10 comp_n
xc11 vdd vss vin r11 vbn clk q11 comp_n
xc12 vdd vss vin r12 vbn clk q12 comp_n
xc13 vdd vss vin r13 vbn clk q13 comp_n
xc14 vdd vss vin r14 vbn clk q14 comp_n
xc15 vdd vss vin r15 vbn clk q15 comp_n

* wire load estimate, vin runs past fifteen cells and each line about 400 um
cvin  vin  vss 60f
cvbn  vbn  vss 40f
cvbp  vbp  vdd 40f
cclk  clk  vss 60f
.ends comp_bank

* ---- Top level ---------------------------------------------------------------
.subckt backuprailgauge vdd vss vin clk rst_n en range cont code0 code1 code2 code3 range_q valid busy

* always on
xcore   vdd vss vref pg pg ibias bg_core
xstart  vdd vss vref pg bg_startup

* awake only
xbuf    vdd vss wake vref vtop vtop ibias vbn vbp ref_buf
xladder vdd vss vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder
xbank   vdd vss vin r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp strobe
+       q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comp_bank

* control
xctrl   vdd vss clk rst_n en range cont q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+       code0 code1 code2 code3 range_q valid busy wake fine strobe ctrl

* wire load estimate, block-to-block routes of 100 to 300 um
cvref   vref  vss 20f
cvtop   vtop  vss 30f
cibias  ibias vss 10f
cwake   wake  vss 20f
cfine   fine  vss 30f
.ends backuprailgauge
