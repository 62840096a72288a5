model ladder mismatch: segment voltages of 8 ladders, each its own draw
* ----------------------------------------------------------------------------
* ladder_mm.sp   segment mismatch draws of the ladder
* ----------------------------------------------------------------------------
* model/bench.py puts the header, the mismatch switch with its seed, the
* netlist and vtop_ladder after the title line. Every instance draws its own
* 32 segments, read at the inner taps t1 to t31 of the schematic.

vsup    vdd     0      {vdd}
vtop    vtop    0      {vtop_ladder}

* ---- Ladders ------------------------------------------------------------------
xl1   vdd 0 vtop 0 u1_1 u1_2 u1_3 u1_4 u1_5 u1_6 u1_7 u1_8 u1_9 u1_10 u1_11 u1_12 u1_13 u1_14 u1_15 ladder
xl2   vdd 0 vtop 0 u2_1 u2_2 u2_3 u2_4 u2_5 u2_6 u2_7 u2_8 u2_9 u2_10 u2_11 u2_12 u2_13 u2_14 u2_15 ladder
xl3   vdd 0 vtop 0 u3_1 u3_2 u3_3 u3_4 u3_5 u3_6 u3_7 u3_8 u3_9 u3_10 u3_11 u3_12 u3_13 u3_14 u3_15 ladder
xl4   vdd 0 vtop 0 u4_1 u4_2 u4_3 u4_4 u4_5 u4_6 u4_7 u4_8 u4_9 u4_10 u4_11 u4_12 u4_13 u4_14 u4_15 ladder
xl5   vdd 0 vtop 0 u5_1 u5_2 u5_3 u5_4 u5_5 u5_6 u5_7 u5_8 u5_9 u5_10 u5_11 u5_12 u5_13 u5_14 u5_15 ladder
xl6   vdd 0 vtop 0 u6_1 u6_2 u6_3 u6_4 u6_5 u6_6 u6_7 u6_8 u6_9 u6_10 u6_11 u6_12 u6_13 u6_14 u6_15 ladder
xl7   vdd 0 vtop 0 u7_1 u7_2 u7_3 u7_4 u7_5 u7_6 u7_7 u7_8 u7_9 u7_10 u7_11 u7_12 u7_13 u7_14 u7_15 ladder
xl8   vdd 0 vtop 0 u8_1 u8_2 u8_3 u8_4 u8_5 u8_6 u8_7 u8_8 u8_9 u8_10 u8_11 u8_12 u8_13 u8_14 u8_15 ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata ladder_mm_1.txt v(vtop) v(xl1.t1) v(xl1.t2) v(xl1.t3) v(xl1.t4) v(xl1.t5) v(xl1.t6) v(xl1.t7) v(xl1.t8) v(xl1.t9) v(xl1.t10) v(xl1.t11) v(xl1.t12) v(xl1.t13) v(xl1.t14) v(xl1.t15) v(xl1.t16) v(xl1.t17) v(xl1.t18) v(xl1.t19) v(xl1.t20) v(xl1.t21) v(xl1.t22) v(xl1.t23) v(xl1.t24) v(xl1.t25) v(xl1.t26) v(xl1.t27) v(xl1.t28) v(xl1.t29) v(xl1.t30) v(xl1.t31)
wrdata ladder_mm_2.txt v(vtop) v(xl2.t1) v(xl2.t2) v(xl2.t3) v(xl2.t4) v(xl2.t5) v(xl2.t6) v(xl2.t7) v(xl2.t8) v(xl2.t9) v(xl2.t10) v(xl2.t11) v(xl2.t12) v(xl2.t13) v(xl2.t14) v(xl2.t15) v(xl2.t16) v(xl2.t17) v(xl2.t18) v(xl2.t19) v(xl2.t20) v(xl2.t21) v(xl2.t22) v(xl2.t23) v(xl2.t24) v(xl2.t25) v(xl2.t26) v(xl2.t27) v(xl2.t28) v(xl2.t29) v(xl2.t30) v(xl2.t31)
wrdata ladder_mm_3.txt v(vtop) v(xl3.t1) v(xl3.t2) v(xl3.t3) v(xl3.t4) v(xl3.t5) v(xl3.t6) v(xl3.t7) v(xl3.t8) v(xl3.t9) v(xl3.t10) v(xl3.t11) v(xl3.t12) v(xl3.t13) v(xl3.t14) v(xl3.t15) v(xl3.t16) v(xl3.t17) v(xl3.t18) v(xl3.t19) v(xl3.t20) v(xl3.t21) v(xl3.t22) v(xl3.t23) v(xl3.t24) v(xl3.t25) v(xl3.t26) v(xl3.t27) v(xl3.t28) v(xl3.t29) v(xl3.t30) v(xl3.t31)
wrdata ladder_mm_4.txt v(vtop) v(xl4.t1) v(xl4.t2) v(xl4.t3) v(xl4.t4) v(xl4.t5) v(xl4.t6) v(xl4.t7) v(xl4.t8) v(xl4.t9) v(xl4.t10) v(xl4.t11) v(xl4.t12) v(xl4.t13) v(xl4.t14) v(xl4.t15) v(xl4.t16) v(xl4.t17) v(xl4.t18) v(xl4.t19) v(xl4.t20) v(xl4.t21) v(xl4.t22) v(xl4.t23) v(xl4.t24) v(xl4.t25) v(xl4.t26) v(xl4.t27) v(xl4.t28) v(xl4.t29) v(xl4.t30) v(xl4.t31)
wrdata ladder_mm_5.txt v(vtop) v(xl5.t1) v(xl5.t2) v(xl5.t3) v(xl5.t4) v(xl5.t5) v(xl5.t6) v(xl5.t7) v(xl5.t8) v(xl5.t9) v(xl5.t10) v(xl5.t11) v(xl5.t12) v(xl5.t13) v(xl5.t14) v(xl5.t15) v(xl5.t16) v(xl5.t17) v(xl5.t18) v(xl5.t19) v(xl5.t20) v(xl5.t21) v(xl5.t22) v(xl5.t23) v(xl5.t24) v(xl5.t25) v(xl5.t26) v(xl5.t27) v(xl5.t28) v(xl5.t29) v(xl5.t30) v(xl5.t31)
wrdata ladder_mm_6.txt v(vtop) v(xl6.t1) v(xl6.t2) v(xl6.t3) v(xl6.t4) v(xl6.t5) v(xl6.t6) v(xl6.t7) v(xl6.t8) v(xl6.t9) v(xl6.t10) v(xl6.t11) v(xl6.t12) v(xl6.t13) v(xl6.t14) v(xl6.t15) v(xl6.t16) v(xl6.t17) v(xl6.t18) v(xl6.t19) v(xl6.t20) v(xl6.t21) v(xl6.t22) v(xl6.t23) v(xl6.t24) v(xl6.t25) v(xl6.t26) v(xl6.t27) v(xl6.t28) v(xl6.t29) v(xl6.t30) v(xl6.t31)
wrdata ladder_mm_7.txt v(vtop) v(xl7.t1) v(xl7.t2) v(xl7.t3) v(xl7.t4) v(xl7.t5) v(xl7.t6) v(xl7.t7) v(xl7.t8) v(xl7.t9) v(xl7.t10) v(xl7.t11) v(xl7.t12) v(xl7.t13) v(xl7.t14) v(xl7.t15) v(xl7.t16) v(xl7.t17) v(xl7.t18) v(xl7.t19) v(xl7.t20) v(xl7.t21) v(xl7.t22) v(xl7.t23) v(xl7.t24) v(xl7.t25) v(xl7.t26) v(xl7.t27) v(xl7.t28) v(xl7.t29) v(xl7.t30) v(xl7.t31)
wrdata ladder_mm_8.txt v(vtop) v(xl8.t1) v(xl8.t2) v(xl8.t3) v(xl8.t4) v(xl8.t5) v(xl8.t6) v(xl8.t7) v(xl8.t8) v(xl8.t9) v(xl8.t10) v(xl8.t11) v(xl8.t12) v(xl8.t13) v(xl8.t14) v(xl8.t15) v(xl8.t16) v(xl8.t17) v(xl8.t18) v(xl8.t19) v(xl8.t20) v(xl8.t21) v(xl8.t22) v(xl8.t23) v(xl8.t24) v(xl8.t25) v(xl8.t26) v(xl8.t27) v(xl8.t28) v(xl8.t29) v(xl8.t30) v(xl8.t31)
.endc
.end
