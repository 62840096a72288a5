model vtop: core, start-up, buffer and ladder loaded by the comparator bank
* ----------------------------------------------------------------------------
* vtop.sp   ladder top of the whole reference chain on transistors
* ----------------------------------------------------------------------------
* model/bench.py puts the header and the netlist after the title line. The
* bank is in reset with its input at mid-scale, so it loads the taps as in a
* conversion before the strobe.

* ---- The level above the cells, for comp_bank --------------------------------
.include cells/backuprailgauge.spice

vsup    vdd     0      {vdd}

* ---- Reference chain, awake, fine range --------------------------------------
xcore   vdd     0      vref   pg     pg     ibias  bg_core
xstart  vdd     0      vref   pg     bg_startup
xbuf    vdd     0      vdd    vref   vtop   vtop   ibias  vbn    vbp    ref_buf
xladder vdd     0      vtop   vdd
+       r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 ladder

* ---- Comparator bank ---------------------------------------------------------
vsin    sin     0      {vdd/2}
rsin    sin     vin    100k
xbank   vdd     0      vin
+       r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vbn vbp 0
+       q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 comp_bank

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata vtop_op.txt v(vref) v(vtop)
.endc
.end
