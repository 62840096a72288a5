* ----------------------------------------------------------------------------
* comp_n.spice   NMOS-input comparator for the upper taps
* ----------------------------------------------------------------------------
.subckt comp_n vdd vss vin vtap vbias clk q

* ---- Preamplifier ------------------------------------------------------------
* The tail mirrors the vbn diode through vbias, which is parked at vss asleep.
xtail  ptail   vbias   vss     vss  sky130_fd_pr__nfet_01v8      w=2   l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1:1 with the vbn diode, 300 nA
xinv   pre_vin vin     ptail   vss  sky130_fd_pr__nfet_01v8_lvt  w=5   l=2    ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 10 um2, sigma 2.4 mV pair, IC 0.1, gm/ID 25
xinr   pre_ref vtap    ptail   vss  sky130_fd_pr__nfet_01v8_lvt  w=5   l=2    ad=1.45  as=1.45  pd=10.58 ps=10.58

* Loads in three segments a side, so that the poly capacitance is spread
xlv1   vdd     lv1     vss          sky130_fd_pr__res_high_po_0p35 l=725   $ 2.2 MOhm a side, 0.33 V at 150 nA, gain 8
xlv2   lv1     lv2     vss          sky130_fd_pr__res_high_po_0p35 l=725
xlv3   lv2     pre_vin vss          sky130_fd_pr__res_high_po_0p35 l=725
xlr1   vdd     lr1     vss          sky130_fd_pr__res_high_po_0p35 l=725
xlr2   lr1     lr2     vss          sky130_fd_pr__res_high_po_0p35 l=725
xlr3   lr2     pre_ref vss          sky130_fd_pr__res_high_po_0p35 l=725

* ---- Output clamp ------------------------------------------------------------
* An input far past its tap steers the whole tail into one load. Unclamped,
* pre_vin fell onto the tail node and the outputs took 0.2 us a time constant
* to come back. The anti-parallel pair holds them within 0.3 to 0.5 V of each
* other, and near balance it conducts at most 5 % of a load's conductance.
xclv   pre_ref pre_ref pre_vin vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42
xclr   pre_vin pre_vin pre_ref vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---- Clock buffer ------------------------------------------------------------
* Every logic device here is 0.5 um long. At 0.15 um a comparator leaks about
* 170 nA asleep at ff, 70 C, and speed is of no concern within 500 ns.
xckp1  clkb    clk     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xckn1  clkb    clk     vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xckp2  clkd    clkb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xckn2  clkd    clkb    vss     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- StrongARM latch, outputs reset high -------------------------------------
xsat   stail   clkd    vss     vss  sky130_fd_pr__nfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsas   mid_set pre_ref stail   vss  sky130_fd_pr__nfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sigma 4.8 mV pair, 0.5 mV behind the preamp
xsar   mid_rst pre_vin stail   vss  sky130_fd_pr__nfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xscns  setb    rstb    mid_set vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xscnr  rstb    setb    mid_rst vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xscps  setb    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xscpr  rstb    setb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xsrs1  setb    clkd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrr1  rstb    clkd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrs2  mid_set clkd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xsrr2  mid_rst clkd    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Output buffers ----------------------------------------------------------
* Two inverters a side keep the SR latch off the StrongARM outputs. The latch
* input capacitance depends on the state it holds and would favour the last
* decision by about 4 mV.
xb1ps  bufs    setb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1ns  bufs    setb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb2ps  ssetb   bufs    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2ns  ssetb   bufs    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb1pr  bufr    rstb    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb1nr  bufr    rstb    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58
xb2pr  srstb   bufr    vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2nr  srstb   bufr    vss     vss  sky130_fd_pr__nfet_01v8      w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58  ps=1.58

* ---- NAND SR latch -----------------------------------------------------------
* qh = nand(ssetb, qbh), qbh = nand(srstb, qh)
xnqp1  qh      ssetb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnqp2  qh      qbh     vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnqn1  qh      ssetb   nq1     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnqn2  nq1     qbh     vss     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbp1  qbh     srstb   vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbp2  qbh     qh      vdd     vdd  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbn1  qbh     srstb   nb1     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbn2  nb1     qh      vss     vss  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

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
cwsetb   setb     vss  1f
cwrstb   rstb     vss  1f
cwqh     qh       vss  1f
cwqbh    qbh      vss  1f

.ends comp_n
