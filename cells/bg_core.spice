* ----------------------------------------------------------------------------
* bg_core.spice   sub-threshold op-amp-regulated bandgap core
* ----------------------------------------------------------------------------

.subckt bg_core vdd vss vref amp pg ibias

* ---- Mirrors ---------------------------------------------------------------
* Every pg leg is built from one unit, pfet_01v8 W=20 L=20 at about 20 nA.
* Standard Vt keeps pg at 0.62 V at ss, 1.62 V, 0 C and 1.12 V at ff, 1.98 V, 70 C,
* inside the OTA output range, and matches twice as well as the LVT device.
xp1a    vref   pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ P1, IC 0.08, gm/ID 17, 2000 um2: sigma(dI/I) 0.32 % against P2
xp1b    vref   pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp1c    vref   pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp1d    vref   pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp1e    vref   pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp2a    nc     pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ P2
xp2b    nc     pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp2c    nc     pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp2d    nc     pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xp2e    nc     pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xpbias  ibias  pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ ibias, 20 nA PTAT, flows at all times
xptail  nbias  pg     vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ OTA tail reference, 20 nA

* ---- Resistors -------------------------------------------------------------
* Unit res_high_po_0p35 L=100 um, 94 kOhm and 0.35 % sigma. R3 takes 6 units, so
* I = Vt ln 8 / R3 is 95 nA at 27 C. R2 and R2' take 69 units each, the count
* that centres the box of the temperature sweep.
xra1    vref   ra1    vss   sky130_fd_pr__res_high_po_0p35 l=100 $ R2, 69 units
xra2    ra1    ra2    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra3    ra2    ra3    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra4    ra3    ra4    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra5    ra4    ra5    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra6    ra5    ra6    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra7    ra6    ra7    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra8    ra7    ra8    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra9    ra8    ra9    vss   sky130_fd_pr__res_high_po_0p35 l=100
xra10   ra9    ra10   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra11   ra10   ra11   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra12   ra11   ra12   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra13   ra12   ra13   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra14   ra13   ra14   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra15   ra14   ra15   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra16   ra15   ra16   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra17   ra16   ra17   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra18   ra17   ra18   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra19   ra18   ra19   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra20   ra19   ra20   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra21   ra20   ra21   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra22   ra21   ra22   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra23   ra22   ra23   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra24   ra23   ra24   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra25   ra24   ra25   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra26   ra25   ra26   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra27   ra26   ra27   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra28   ra27   ra28   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra29   ra28   ra29   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra30   ra29   ra30   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra31   ra30   ra31   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra32   ra31   ra32   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra33   ra32   ra33   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra34   ra33   ra34   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra35   ra34   ra35   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra36   ra35   ra36   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra37   ra36   ra37   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra38   ra37   ra38   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra39   ra38   ra39   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra40   ra39   ra40   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra41   ra40   ra41   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra42   ra41   ra42   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra43   ra42   ra43   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra44   ra43   ra44   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra45   ra44   ra45   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra46   ra45   ra46   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra47   ra46   ra47   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra48   ra47   ra48   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra49   ra48   ra49   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra50   ra49   ra50   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra51   ra50   ra51   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra52   ra51   ra52   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra53   ra52   ra53   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra54   ra53   ra54   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra55   ra54   ra55   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra56   ra55   ra56   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra57   ra56   ra57   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra58   ra57   ra58   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra59   ra58   ra59   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra60   ra59   ra60   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra61   ra60   ra61   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra62   ra61   ra62   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra63   ra62   ra63   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra64   ra63   ra64   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra65   ra64   ra65   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra66   ra65   ra66   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra67   ra66   ra67   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra68   ra67   ra68   vss   sky130_fd_pr__res_high_po_0p35 l=100
xra69   ra68   na     vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb1    nc     rb1    vss   sky130_fd_pr__res_high_po_0p35 l=100 $ R2', sets P2 at the drain voltage of P1
xrb2    rb1    rb2    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb3    rb2    rb3    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb4    rb3    rb4    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb5    rb4    rb5    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb6    rb5    rb6    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb7    rb6    rb7    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb8    rb7    rb8    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb9    rb8    rb9    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb10   rb9    rb10   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb11   rb10   rb11   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb12   rb11   rb12   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb13   rb12   rb13   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb14   rb13   rb14   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb15   rb14   rb15   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb16   rb15   rb16   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb17   rb16   rb17   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb18   rb17   rb18   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb19   rb18   rb19   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb20   rb19   rb20   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb21   rb20   rb21   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb22   rb21   rb22   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb23   rb22   rb23   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb24   rb23   rb24   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb25   rb24   rb25   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb26   rb25   rb26   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb27   rb26   rb27   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb28   rb27   rb28   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb29   rb28   rb29   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb30   rb29   rb30   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb31   rb30   rb31   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb32   rb31   rb32   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb33   rb32   rb33   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb34   rb33   rb34   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb35   rb34   rb35   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb36   rb35   rb36   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb37   rb36   rb37   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb38   rb37   rb38   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb39   rb38   rb39   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb40   rb39   rb40   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb41   rb40   rb41   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb42   rb41   rb42   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb43   rb42   rb43   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb44   rb43   rb44   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb45   rb44   rb45   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb46   rb45   rb46   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb47   rb46   rb47   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb48   rb47   rb48   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb49   rb48   rb49   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb50   rb49   rb50   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb51   rb50   rb51   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb52   rb51   rb52   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb53   rb52   rb53   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb54   rb53   rb54   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb55   rb54   rb55   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb56   rb55   rb56   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb57   rb56   rb57   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb58   rb57   rb58   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb59   rb58   rb59   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb60   rb59   rb60   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb61   rb60   rb61   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb62   rb61   rb62   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb63   rb62   rb63   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb64   rb63   rb64   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb65   rb64   rb65   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb66   rb65   rb66   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb67   rb66   rb67   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb68   rb67   rb68   vss   sky130_fd_pr__res_high_po_0p35 l=100
xrb69   rb68   nb     vss   sky130_fd_pr__res_high_po_0p35 l=100
xrc1    nb     rc1    vss   sky130_fd_pr__res_high_po_0p35 l=100 $ R3, 6 units, sigma 0.14 %
xrc2    rc1    rc2    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrc3    rc2    rc3    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrc4    rc3    rc4    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrc5    rc4    rc5    vss   sky130_fd_pr__res_high_po_0p35 l=100
xrc6    rc5    ne     vss   sky130_fd_pr__res_high_po_0p35 l=100

* ---- Diodes ----------------------------------------------------------------
* Separate instances, so that each Q2 draws its own mismatch
xq1     vss    vss    na     sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q1, 95 nA
xq2a    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40 $ Q2, 12 nA each
xq2b    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h    vss    vss    ne     sky130_fd_pr__pnp_05v5_W3p40L3p40

* ---- OTA -------------------------------------------------------------------
* Each input is two devices in series, which halves DIBL and doubles the area.
* sigma(Vos) is 0.12 mV from the pair and 0.17 mV from the load, 0.21 mV in all.
xm1a    amp    na     s1     vss   sky130_fd_pr__nfet_01v8  w=40  l=20  ad=11.6  as=11.6  pd=81.16  ps=81.16  $ pair, 20 nA, IC 0.01, gm/ID 23, 1600 um2 a side
xm1b    s1     na     tail   vss   sky130_fd_pr__nfet_01v8  w=40  l=20  ad=11.6  as=11.6  pd=81.16  ps=81.16
xm2a    mir    nb     s2     vss   sky130_fd_pr__nfet_01v8  w=40  l=20  ad=11.6  as=11.6  pd=81.16  ps=81.16
xm2b    s2     nb     tail   vss   sky130_fd_pr__nfet_01v8  w=40  l=20  ad=11.6  as=11.6  pd=81.16  ps=81.16
xm3a    amp    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58  $ load, three units, gm/ID 16, 1200 um2 a side
xm3b    amp    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xm3c    amp    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xm4a    mir    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xm4b    mir    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xm4c    mir    mir    vdd    vdd   sky130_fd_pr__pfet_01v8  w=20  l=20  ad=5.8   as=5.8   pd=40.58  ps=40.58
xmtd    nbias  nbias  vss    vss   sky130_fd_pr__nfet_01v8  w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ tail diode, IC 0.04
xmta    tail   nbias  vss    vss   sky130_fd_pr__nfet_01v8  w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58   $ tail, 2 x 20 nA
xmtb    tail   nbias  vss    vss   sky130_fd_pr__nfet_01v8  w=4   l=8   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---- Compensation ----------------------------------------------------------
* The OTA output amp leaves the cell and the level above joins it to pg, so the
* loop bench can open the loop at the ports on an extracted netlist too.
xcc     pg     vdd    sky130_fd_pr__cap_mim_m3_1 w=80 l=80 $ 12.8 pF, 60 deg at every corner

* ---- vref decoupling -------------------------------------------------------
* Holds vref while the buffer pair takes its gate charge at wake. It sits on the
* loop's positive path only, where Cv with R2 leaves a slow doublet in the
* start-up: 8.2 pF held vref 1 mV off for 700 us after a fast ramp, 2 pF for
* about 150 us, so it is kept at 2 pF and the buffer's vin is shielded instead.
xcv     vref   vss    sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.05 pF, 1024 um2

.ends bg_core
