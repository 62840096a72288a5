* ----------------------------------------------------------------------------
* bg_startup.spice   DC start-up of the bandgap core
* ----------------------------------------------------------------------------

.subckt bg_startup vdd vss vref pg

* ---- vref sense ------------------------------------------------------------
* The pull-up is gated by vref itself, so the branch starves once the core runs.
* The diode shares vdd - vref with it, which keeps the branch under 10 nA at ff,
* 1.98 V, 70 C (4.4 nA simulated).
xpd     top    top    vdd    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode, W/L 0.02
xpu     sense  vref   top    vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, off as vref rises
xns     sense  vref   mid    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense, trips at 0.45 to 0.58 V

* ---- Core current sense ------------------------------------------------------
* A supply dropout can leave vref near 0.5 V, over the sense's trip, with pg
* high and the OTA's tail starved. The sense is therefore released only while a
* replica of a pg leg carries current as well.
xnc     mid    nd     vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current sense, 1:1 with the diode
xpr     nd     pg     vdd    vdd   sky130_fd_pr__pfet_01v8     w=2.2  l=4.4 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ replica, half the W/L of a pg unit, 20 nA at tt
xnd     nd     nd     vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ diode

* ---- Injector --------------------------------------------------------------
xni     pg     sense  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage 1.8 pA at ff, 1.98 V, 70 C

* ---- Dropout kick ----------------------------------------------------------
* In the starved state every node moves at picoamperes, so the sense alone
* takes milliseconds to fire and lets go after a weak injection. The kick node
* is lifted by the supply's return and while pg sits a threshold over vref,
* holds its charge, and drives a second injector until the replica carries
* current. It couples about half of a supply step, under the injector's
* threshold for steps inside the supply range.
xpg     kick   vref   pg     vdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up from pg
xcp     vdd    kick   vdd    vdd   sky130_fd_pr__pfet_01v8     w=4    l=4  ad=1.16   as=1.16   pd=8.58 ps=8.58 $ coupling from vdd, about 0.14 pF
xnk     kick   nd     vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ release, mirror of the replica
xnj     pg     kick   vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second injector, as xni

* ---- pg clamp --------------------------------------------------------------
* The injector leaves pg 0.3 V under its final value and vref at the rail, and
* the OTA alone then needs 250 us to pull pg back. This diode lifts pg to one
* HVT threshold under vref while vref sits near vdd. Settled, it has 0.12 to
* 0.62 V across it, far under its threshold, so it leaks no more than 0.1 mV
* of vref.
xpc     pg     pg     vref   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clamp, body at vdd

.ends bg_startup
