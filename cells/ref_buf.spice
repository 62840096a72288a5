* ----------------------------------------------------------------------------
* ref_buf.spice   reference buffer and comparator bias lines
* ----------------------------------------------------------------------------

.subckt ref_buf vdd vss en vin vout fb ibias vbn vbp

* ---- Enable inverter ----
xmenp  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenn  enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Bias diode ----
* ibias runs into this diode stack whether awake or asleep, so the core's ibias
* leg never moves and the line is biased at wake. ib1 carries 36 um2 of gate
* and ibias 3 um2, because every mirror gate here is charged through 0.5 uS at
* wake.
xmd    ib1   ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58       ; unit
xmdc   ibias ibias ib1   vss  sky130_fd_pr__nfet_01v8      w=0.5   l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58     ; cascode bias, same current density as xmac

* ---- Start mirror, 160 nA ----
* At wake ns rises about 0.45 V to its working level, and xmac's gate charge
* pushed ibias up by 80 mV. The 20 nA diode took a microsecond to pull it
* back, and every bias line and vtop moved with it. enb falls at the same
* edge, and xmce takes about as much charge back.
xmce   enb   ibias sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05                                                     ; 2.8 fF
* Eight copies of the diode unit. Units of another length than the diode made
* the ratio rise 10 % from 0 to 70 C, and the cascode holds ns near ib1, which
* the supply otherwise moved through DIBL by 3 % over 1.62 to 1.98 V.
xma0   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58       ; 3 x 3 with xmd in the centre
xma1   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma3   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma5   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma6   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xma7   ns    ib1   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xmac   ma    ibias ns    vss  sky130_fd_pr__nfet_01v8      w=2     l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58       ; cascode
xmas   pa    en    ma    vss  sky130_fd_pr__nfet_01v8      w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58       ; switch
xmpa   pa    pa    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; LVT leaves xmac 0.3 V of Vds at ss, 1.62 V, 0 C
xmpb   pa    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vdd

* ---- vbn line, 320 nA ----
xmn0   vbn   pa    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; 1:2, sigma 5 % on the ratio
xmn1   vbn   pa    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbn   vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58       ; diode of the comp_n tails
xmpn   vbn   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vss

* ---- vbp line, 320 nA ----
xmsk   vbp   vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58       ; copy of the vbn diode
xmbp   vbp   vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=4     l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58       ; diode of the comp_p tails
xmpp   vbp   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at vdd

* ---- Tail, 5.1 uA ----
* Sixteen copies of the vbn diode, in four quads. Their gates start at vss, so
* they turn on already saturated and put no charge back on the line. The tail
* is twice the first cut's to halve the ladder's share of it, and so the drop
* of vtop below vin and its drift.
xmt0   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9   tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt11  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt13  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt14  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt15  tail  vbn   vss   vss  sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Buffer ----
* The pair keeps the first cut's 4 um2 a side, because its gate charge is taken
* from vref at wake. The short channel is harmless under the cascode, and
* W/L = 16 keeps it in weak inversion at twice the current. The load is long
* because M4's drain follows the supply while M3's does not, and the change of
* its current is the larger part of vtop's line. W/L = 3 keeps x at 0.86 V at
* ss, 1.62 V, 0 C, above the cascode's floor.
xm1    d1    vin   tail  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.5  ad=2.32 as=2.32 pd=17.16 ps=17.16     ; gm/ID 22 at 2.6 uA, 4 um2
xm2    d2    fb    tail  vss  sky130_fd_pr__nfet_01v8      w=8     l=0.5  ad=2.32 as=2.32 pd=17.16 ps=17.16
xm3    x     x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=30    l=10   ad=8.70 as=8.70 pd=61.16 ps=61.16
xm4    vout  x     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=30    l=10   ad=8.70 as=8.70 pd=61.16 ps=61.16
xmpx   x     en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; mirror off asleep
xmpo   vout  enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; vout low asleep

* ---- Pair cascode ----
* Holds both pair drains 0.2 V above the tail, so x no longer reaches the pair
* through DIBL as the supply moves. vcas is the tail plus the Vgs of a narrow
* standard-Vt diode, and the LVT cascode's lower Vgs leaves the pair its
* headroom at every corner. Asleep, xmcw opens the diode and vcas is parked on
* the ibias diode stack, about 0.2 V under its awake level whatever the supply.
* Parked at vdd, it held d1 0.8 V above its awake level, and d1's fall at wake
* drew a supply-dependent charge from vref through xm1's overlap. The charge
* lands on the ibias stack at sleep, not on vref.
xm1c   x     vcas  d1    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=1    ad=4.64 as=4.64 pd=33.16 ps=33.16     ; Vds 0.14 V at ss, 1.62 V, 0 C
xm2c   vout  vcas  d2    vss  sky130_fd_pr__nfet_01v8_lvt  w=16    l=1    ad=4.64 as=4.64 pd=33.16 ps=33.16
xmcd   vcas  vcas  cs    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; level shift, 80 to 100 nA
xmcw   cs    en    tail  vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; open asleep
xmcs   vcas  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1     l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58       ; from the vbp line
xmcp   vcas  en    ibias vdd  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; park at the ibias diodes

* ---- Wake charge return ----
* At wake xm1's gate takes about 3 fC from vref as the tail falls from its
* asleep level, and vref then recovers only with the core's 25 us time
* constant. This finger hangs on vin with vout on both sides. Asleep vout is
* low and it is inverted, awake it sits at zero Vgs, so it returns the charge
* as vtop rises and takes it back at sleep. Both follow the same threshold, so
* the return tracks over process and temperature. Its width allows for the
* drawn vin-to-vout and vin-to-fb wiring (1.2 fF), which returns the rest.
xmk    vout  vin   vout  vss  sky130_fd_pr__nfet_01v8      w=0.56  l=0.5  ad=0.162 as=0.162 pd=1.70 ps=1.70

.ends ref_buf
