* ----------------------------------------------------------------------------
* ladder.spice   32-segment reference ladder and 2:1 tap selectors
* ----------------------------------------------------------------------------

.subckt ladder vdd vss vtop fine r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15

* ---- Segments ----
* 43.9 kOhm each, 1.40 MOhm in all, so that the taps charge the comparator
* inputs within the wake at ss, 1.62 V, 0 C. The 63 um2 body gives a segment
* sigma of 0.26 %, from the kit's res_high_po matching of 2.06 % um, which is
* 0.1 mV on a fine-range LSB.
xr1     t1    vss   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr2     t2    t1    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr3     t3    t2    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr4     t4    t3    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr5     t5    t4    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr6     t6    t5    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr7     t7    t6    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr8     t8    t7    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr9     t9    t8    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr10    t10   t9    vss  sky130_fd_pr__res_high_po_0p69 l=92
xr11    t11   t10   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr12    t12   t11   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr13    t13   t12   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr14    t14   t13   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr15    t15   t14   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr16    t16   t15   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr17    t17   t16   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr18    t18   t17   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr19    t19   t18   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr20    t20   t19   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr21    t21   t20   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr22    t22   t21   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr23    t23   t22   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr24    t24   t23   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr25    t25   t24   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr26    t26   t25   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr27    t27   t26   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr28    t28   t27   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr29    t29   t28   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr30    t30   t29   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr31    t31   t30   vss  sky130_fd_pr__res_high_po_0p69 l=92
xr32    vtop  t31   vss  sky130_fd_pr__res_high_po_0p69 l=92

* ---- Range inverter ----
xmfp    finb  fine  vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn    finb  fine  vss   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Tap selectors ----
* The comparator inputs are gates, so minimum switches settle in nanoseconds
* and add little junction capacitance to the taps.
xmf1n   t2    finb  r1    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf1p   t2    fine  r1    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh1n   t17   fine  r1    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh1p   t17   finb  r1    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2n   t4    finb  r2    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf2p   t4    fine  r2    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh2n   t18   fine  r2    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh2p   t18   finb  r2    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf3n   t6    finb  r3    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf3p   t6    fine  r3    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh3n   t19   fine  r3    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh3p   t19   finb  r3    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf4n   t8    finb  r4    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf4p   t8    fine  r4    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh4n   t20   fine  r4    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh4p   t20   finb  r4    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf5n   t10   finb  r5    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf5p   t10   fine  r5    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh5n   t21   fine  r5    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh5p   t21   finb  r5    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf6n   t12   finb  r6    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf6p   t12   fine  r6    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh6n   t22   fine  r6    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh6p   t22   finb  r6    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf7n   t14   finb  r7    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf7p   t14   fine  r7    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh7n   t23   fine  r7    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh7p   t23   finb  r7    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf8n   t16   finb  r8    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf8p   t16   fine  r8    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh8n   t24   fine  r8    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh8p   t24   finb  r8    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf9n   t18   finb  r9    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf9p   t18   fine  r9    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh9n   t25   fine  r9    vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh9p   t25   finb  r9    vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf10n  t20   finb  r10   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf10p  t20   fine  r10   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh10n  t26   fine  r10   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh10p  t26   finb  r10   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf11n  t22   finb  r11   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf11p  t22   fine  r11   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh11n  t27   fine  r11   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh11p  t27   finb  r11   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf12n  t24   finb  r12   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf12p  t24   fine  r12   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh12n  t28   fine  r12   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh12p  t28   finb  r12   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf13n  t26   finb  r13   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf13p  t26   fine  r13   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh13n  t29   fine  r13   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh13p  t29   finb  r13   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf14n  t28   finb  r14   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf14p  t28   fine  r14   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh14n  t30   fine  r14   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh14p  t30   finb  r14   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf15n  t30   finb  r15   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmf15p  t30   fine  r15   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh15n  t31   fine  r15   vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmh15p  t31   finb  r15   vdd  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Wire load estimate ----
cw1    t1    vss  2f
cw2    t2    vss  2f
cw3    t3    vss  2f
cw4    t4    vss  2f
cw5    t5    vss  2f
cw6    t6    vss  2f
cw7    t7    vss  2f
cw8    t8    vss  2f
cw9    t9    vss  2f
cw10   t10   vss  2f
cw11   t11   vss  2f
cw12   t12   vss  2f
cw13   t13   vss  2f
cw14   t14   vss  2f
cw15   t15   vss  2f
cw16   t16   vss  2f
cw17   t17   vss  2f
cw18   t18   vss  2f
cw19   t19   vss  2f
cw20   t20   vss  2f
cw21   t21   vss  2f
cw22   t22   vss  2f
cw23   t23   vss  2f
cw24   t24   vss  2f
cw25   t25   vss  2f
cw26   t26   vss  2f
cw27   t27   vss  2f
cw28   t28   vss  2f
cw29   t29   vss  2f
cw30   t30   vss  2f
cw31   t31   vss  2f
cwf    finb  vss  1f

.ends ladder
