* ----------------------------------------------------------------------------
* comp_p.spice   PMOS-input comparator for the lower taps
* ----------------------------------------------------------------------------
.subckt comp_p vdd vss vin vtap vbias clk q

* ---- Preamplifier ------------------------------------------------------------
* The tail mirrors the vbp diode through vbias, which is parked at vdd asleep.
xtail  ptail   vbias   vdd     vdd  sky130_fd_pr__pfet_01v8      w=4   l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1:1 with the vbp diode, 300 nA

* Pair bodies are tied to vdd. The body effect lifts the sources at the lowest
* taps, which keeps the pair saturated down to 0.075 V.
xinv1  pre_vin vin     ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58  $ 3 x 20 um2, sigma 2.0 mV pair, IC 0.1
xinv2  pre_vin vin     ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58
xinv3  pre_vin vin     ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58
xinr1  pre_ref vtap    ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58
xinr2  pre_ref vtap    ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58
xinr3  pre_ref vtap    ptail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=10  l=2    ad=2.90  as=2.90  pd=20.58 ps=20.58

* Loads in three segments a side, so that the poly capacitance is spread
xlv1   pre_vin lv1     vss          sky130_fd_pr__res_high_po_0p35 l=600   $ 1.8 MOhm a side, 0.27 V at 150 nA, gain 5.6
xlv2   lv1     lv2     vss          sky130_fd_pr__res_high_po_0p35 l=600
xlv3   lv2     vss     vss          sky130_fd_pr__res_high_po_0p35 l=600
xlr1   pre_ref lr1     vss          sky130_fd_pr__res_high_po_0p35 l=600
xlr2   lr1     lr2     vss          sky130_fd_pr__res_high_po_0p35 l=600
xlr3   lr2     vss     vss          sky130_fd_pr__res_high_po_0p35 l=600

* ---- Output clamp ------------------------------------------------------------
* An input far past its tap steers the whole tail into one load. The
* anti-parallel pair holds the outputs within about 0.45 V of each other, so
* that they recover within a strobe period, and leaks under 0.2 nS near balance.
xclv   pre_vin pre_vin pre_ref vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xclr   pre_ref pre_ref pre_vin vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Clock inverter ----------------------------------------------------------
* Every logic device here is 0.5 um long. At 0.15 um a comparator leaks about
* 160 nA asleep at ff, 70 C, and speed is of no concern within 500 ns.
xckp   clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xckn   clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- StrongARM latch, outputs reset low --------------------------------------
xsat   stail   clkb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=4   l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xsas   mid_set pre_vin stail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ sigma 5.4 mV pair, 1.0 mV behind the preamp
xsar   mid_rst pre_ref stail   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
xscps  set     rst     mid_set vdd  sky130_fd_pr__pfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ in series with the input, sigma 4.1 mV pair
xscpr  rst     set     mid_rst vdd  sky130_fd_pr__pfet_01v8      w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xscns  set     rst     vss     vss  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sigma 3.4 mV pair
xscnr  rst     set     vss     vss  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xsrs1  set     clkb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xsrr1  rst     clkb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xsrs2  mid_set clkb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xsrr2  mid_rst clkb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- Output buffers ----------------------------------------------------------
* Two inverters a side keep the SR latch off the StrongARM outputs. The latch
* input capacitance depends on the state it holds and would favour the last
* decision by about 4 mV.
xb1ps  bufs    set     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1ns  bufs    set     vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb2ps  sset    bufs    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2ns  sset    bufs    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb1pr  bufr    rst     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1nr  bufr    rst     vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb2pr  srst    bufr    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2nr  srst    bufr    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- NOR SR latch ------------------------------------------------------------
* qh = nor(srst, qbh), qbh = nor(sset, qh)
xnqp1  nq1     srst    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnqp2  qh      qbh     nq1     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnqn1  qh      srst    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xnqn2  qh      qbh     vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbp1  nb1     sset    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbp2  qbh     qh      nb1     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbn1  qbh     sset    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xnbn2  qbh     qh      vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- Output inverter ---------------------------------------------------------
xoutp  q       qbh     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xoutn  q       qbh     vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- Wire load estimate ------------------------------------------------------
cwptail  ptail    vss  2f
cwprev   pre_vin  vss  3f
cwprer   pre_ref  vss  3f
cwstail  stail    vss  1f
cwmids   mid_set  vss  1f
cwmidr   mid_rst  vss  1f
cwset    set      vss  1f
cwrst    rst      vss  1f
cwqh     qh       vss  1f
cwqbh    qbh      vss  1f

.ends comp_p
