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
xns     sense  vref   vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense, trips at 0.45 to 0.58 V

* ---- Injector --------------------------------------------------------------
xni     pg     sense  vss    vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off leakage 1.8 pA at ff, 1.98 V, 70 C

* ---- pg clamp --------------------------------------------------------------
* The injector leaves pg 0.3 V under its final value and vref at the rail, and
* the OTA alone then needs 250 us to pull pg back. This diode lifts pg to one
* HVT threshold under vref while vref sits near vdd. Settled, it has 0.12 to
* 0.62 V across it, far under its threshold, so it leaks no more than 0.1 mV
* of vref.
xpc     pg     pg     vref   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2  ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clamp, body at vdd

.ends bg_startup
