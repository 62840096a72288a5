model ladder: tap fractions through the selectors in both ranges
* ----------------------------------------------------------------------------
* ladder.sp   tap fractions and total resistance of the ladder
* ----------------------------------------------------------------------------
* model/bench.py puts the header, the netlist and vtop_ladder after the title
* line. The comparator inputs are gates, so no current flows in the selectors.

vsup    vdd     0      {vdd}

* ---- Full range --------------------------------------------------------------
vtopf   topf    0      {vtop_ladder}
xfull   vdd     0      topf   0
+       f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 ladder

* ---- Fine range --------------------------------------------------------------
vtoph   toph    0      {vtop_ladder}
xfine   vdd     0      toph   vdd
+       h1 h2 h3 h4 h5 h6 h7 h8 h9 h10 h11 h12 h13 h14 h15 ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
wrdata ladder_op.txt v(topf) i(vtopf) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(toph) i(vtoph) v(h1) v(h2) v(h3) v(h4) v(h5) v(h6) v(h7) v(h8) v(h9) v(h10) v(h11) v(h12) v(h13) v(h14) v(h15)
.endc
.end
