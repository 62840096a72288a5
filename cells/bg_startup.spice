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

.ends bg_startup
