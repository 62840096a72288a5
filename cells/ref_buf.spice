* ----------------------------------------------------------------------------
* ref_buf.spice   reference buffer and comparator bias lines
* ----------------------------------------------------------------------------

.subckt ref_buf vdd vss en vin vout fb ibias vbn vbp

* ---- Enable inverter ----
xmenp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Bias diode ----
* ibias runs into this one diode whether awake or asleep, so the core's ibias
* leg never moves and the line is biased at wake. Only 28 um2 of gate hangs on
* it, because every mirror gate here is charged through 0.5 uS at wake.
xmd    ibias ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=8    ad=0.29 as=0.29 pd=2.58 ps=2.58       ; IC 0.15 at 20 nA

* ---- Start mirror, 160 nA ----
* L=4 units give 1.58 times the L=8 diode, within 5 % at every corner (simulated)
xma0   ma    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1   ma    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2   ma    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3   ma    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4   ma    ibias vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmas   pa    en    ma    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58       ; switch
xmpa   pa    pa    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; IC 0.24, small so that 160 nA charges it in 0.2 us
xmpb   pa    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vdd

* ---- vbn line, 320 nA ----
xmn0   vbn   pa    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 1:2, sigma 7 % on the ratio
xmn1   vbn   pa    vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn   vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58       ; diode of the comp_n tails
xmpn   vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vss

* ---- vbp line, 320 nA ----
xmsk   vbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58       ; copy of the vbn diode
xmbp   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; diode of the comp_p tails
xmpp   vbp   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vdd

* ---- Tail, 2.5 uA ----
* Eight copies of the vbn diode. Their gates start at vss, so they turn on
* already saturated and put no charge back on the line.
xmt0   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Buffer ----
* The pair is kept small on purpose. Its gate charge grows by about 0.8 fC per
* um2 as the tail falls from 0.9 V asleep to 0.55 V awake, and all of it is
* taken from vref at wake and handed back at sleep.
xm1    x     vin   tail  vss  sky130_fd_pr__nfet_01v8      w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; IC 0.3 at 1.28 uA, gm/ID 21, 4 um2, sigma 2.4 mV a pair
xm2    vout  fb    tail  vss  sky130_fd_pr__nfet_01v8      w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3    x     x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=6    ad=1.74 as=1.74 pd=12.58 ps=12.58     ; IC 10, gm/ID 7.5, adds 0.87 mV to the offset
xm4    vout  x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6     l=6    ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpx   x     en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; mirror off asleep
xmpo   vout  enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; vout low asleep

* ---- Wire load estimate ----
cwx    x     vss   5f
cwt    tail  vss   3f
cwf    fb    vss   2f
cwp    vbp   vss   10f
cwn    vbn   vss   10f
cwa    pa    vss   3f

.ends ref_buf
