..
   --------------------------------------------------------------------------
   crossings.rst   block figures at the crossing corners
   --------------------------------------------------------------------------

Crossing corners of backuprailgauge
===================================

The locked corners pair slow devices with the cold end and low supply and fast devices with the hot end and high
supply. The corners below cross those pairings, so that a block that depends on one of them alone is seen at its
worst. They are defined in ``signoff/outside/crossings.toml``, which CI does not read, and run by ``make
crossings``, which calls ``signoff sim signoff/outside/crossings.toml BENCH --corner LIST --samples N`` for each
bench and writes the tables below with ``signoff/outside/table.py``.

1 Corners
---------

The crossing corners are given in the following table. The skewed corners (sf, fs) are run on the comparator and
bank benches alone, whose decisions depend on the balance between the two device types.

================= ======= ======== ====== ============
Corner            Process Supply   Temp   R and C
================= ======= ======== ====== ============
x_ss_cold_hv      ss      1.98 V   0 C    high
x_ff_hot_lv       ff      1.62 V   70 C   low
x_ss_cold_rclow   ss      1.62 V   0 C    low
x_ff_hot_rchigh   ff      1.98 V   70 C   high
x_sf_cold         sf      1.62 V   0 C    typical
x_sf_hot          sf      1.62 V   70 C   typical
x_fs_cold         fs      1.62 V   0 C    typical
x_fs_hot          fs      1.62 V   70 C   typical
================= ======= ======== ====== ============

2 Netlists
----------

bg_core, bg_startup and ref_buf are simulated as extracted from the layout of ``layout/core.py``, and the ladder,
the comparators and the control's gate netlist as their schematics. Every bench ran without mismatch, except offset,
which drew its two mismatch samples at each corner as in CI. The benches were run in three batches of the make
target on the 8 cores of the build machine, on the design of this record. The first codes batch, with the bench's
earlier calibration transient and more runs than cores, timed out at 25 minutes at every corner. It was run again
alone once the calibration run was dropped, and the table gives that run.

3 Figures
---------

The figures of each bench are given in the tables below, as ``signoff sim`` printed them. The offset rows give
the range over the two samples.

vref
~~~~

===============  =========  =======  =============  ==========
corner           condition  vref_mv  line_mv_per_v  inject_na
===============  =========  =======  =============  ==========
x_ss_cold_hv                1241.9   0.7886         0.00098497
x_ff_hot_lv                 1237     0.70672        0.0014309
x_ss_cold_rclow             1239.4   0.77326        0.00060758
x_ff_hot_rchigh             1239.5   0.71811        0.0018595
===============  =========  =======  =============  ==========

tc
~~

===============  =========  ======  ===========  ==================
corner           condition  tc_ppm  vtop_tc_ppm  vtop_line_mv_per_v
===============  =========  ======  ===========  ==================
x_ss_cold_hv     vdd=1.62   9.5662  18.766       2.3608
x_ss_cold_hv     vdd=1.8    9.4475  18.67        2.3608
x_ss_cold_hv     vdd=1.98   9.4086  18.463       2.3608
x_ff_hot_lv      vdd=1.62   9.0352  16.904       2.3599
x_ff_hot_lv      vdd=1.8    8.9122  17.125       2.3599
x_ff_hot_lv      vdd=1.98   8.8751  17.014       2.3599
x_ss_cold_rclow  vdd=1.62   10.418  19.979       2.3663
x_ss_cold_rclow  vdd=1.8    10.284  19.898       2.3663
x_ss_cold_rclow  vdd=1.98   10.247  19.728       2.3663
x_ff_hot_rchigh  vdd=1.62   8.6592  15.682       2.2954
x_ff_hot_rchigh  vdd=1.8    8.7429  15.755       2.2955
x_ff_hot_rchigh  vdd=1.98   8.7856  15.613       2.2955
x_ss_cold_hv                9.4086  18.463       2.3608
x_ff_hot_lv                 9.0352  16.904       2.3599
x_ss_cold_rclow             10.418  19.979       2.3663
x_ff_hot_rchigh             8.7856  15.613       2.2955
===============  =========  ======  ===========  ==================

loop
~~~~

===============  =========  ================
corner           condition  phase_margin_deg
===============  =========  ================
x_ss_cold_hv                67.853
x_ff_hot_lv                 66.623
x_ss_cold_rclow             66.108
x_ff_hot_rchigh             67.9
===============  =========  ================

buffer
~~~~~~

===============  =========  ================  =========  ==============
corner           condition  phase_margin_deg  settle_us  vtop_offset_mv
===============  =========  ================  =========  ==============
x_ss_cold_hv                86.006            3.5667     -9.5117
x_ff_hot_lv                 88.754            2.802      -13.925
x_ss_cold_rclow             86.332            2.9076     -13.239
x_ff_hot_rchigh             87.857            3.6295     -9.9655
===============  =========  ================  =========  ==============

startup
~~~~~~~

===============  =========  =========
corner           condition  settle_us
===============  =========  =========
x_ss_cold_hv     tramp=1u   856.15
x_ss_cold_hv     tramp=1m   550.87
x_ff_hot_lv      tramp=1u   644.84
x_ff_hot_lv      tramp=1m   448.29
x_ss_cold_rclow  tramp=1u   539.28
x_ss_cold_rclow  tramp=1m   361.76
x_ff_hot_rchigh  tramp=1u   973.33
x_ff_hot_rchigh  tramp=1m   664.31
===============  =========  =========

latch
~~~~~

===============  =========  ============  =============  =============
corner           condition  latch_errors  t_decide_p_ns  t_decide_n_ns
===============  =========  ============  =============  =============
x_ss_cold_hv                0             7.4193         3.9655
x_ff_hot_lv                 0             12.132         4.683
x_ss_cold_rclow             0             27.078         5.6557
x_ff_hot_rchigh             0             6.1666         3.5128
x_sf_cold                   0             23.09          5.396
x_sf_hot                    0             13.59          5.3908
x_fs_cold                   0             21.104         4.9887
x_fs_hot                    0             12.889         5.0995
===============  =========  ============  =============  =============

offset
~~~~~~

===============  =========  =================  =================
corner           condition  offset_p_sigma_mv  offset_n_sigma_mv
===============  =========  =================  =================
x_ss_cold_hv     mismatch   1.8074..2.8255     2.0494..2.2127
x_ff_hot_lv      mismatch   2.8954..3.8896     2.2472..2.3229
x_ss_cold_rclow  mismatch   2.909..3.497       2.136..2.1909
x_ff_hot_rchigh  mismatch   1.7877..2.8018     2.0494..2.2574
x_sf_cold        mismatch   2.1756..2.81       2.0494..2.1203
x_sf_hot         mismatch   1.9621..2.849      2.0494..2.2472
x_fs_cold        mismatch   2.9889..3.8161     2.0494..2.1203
x_fs_hot         mismatch   2.6458..3.4034     2.0494..2.2472
===============  =========  =================  =================

kick
~~~~

===============  =========  =========  =========
corner           condition  kick_p_mv  kick_n_mv
===============  =========  =========  =========
x_ss_cold_hv                -0.25      0.75
x_ff_hot_lv                 -0.25      0.75
x_ss_cold_rclow             -0.25      0.75
x_ff_hot_rchigh             -0.25      0.75
x_sf_cold                   -0.25      0.75
x_sf_hot                    -0.25      0.75
x_fs_cold                   -0.25      0.75
x_fs_hot                    -0.25      0.75
===============  =========  =========  =========

codes
~~~~~

===============  =========  ===========
corner           condition  code_errors
===============  =========  ===========
x_ss_cold_hv                0
x_ff_hot_lv                 0
x_ss_cold_rclow             0
x_ff_hot_rchigh             0
x_sf_cold                   0
x_sf_hot                    0
x_fs_cold                   0
x_fs_hot                    0
===============  =========  ===========

4 Findings
----------

Every row held at every crossing corner, and no block stopped working. The crossings closest to a limit are
the following.

* Start-up after a 1 us supply ramp took 973 us at x_ff_hot_rchigh, against the 1000 us limit, and 856 us at
  x_ss_cold_hv. The settling is set by the slow core loop (unity gain near 2.3 kHz there) and the 8.2 pF on vref.
  No case was added to the project's configuration, and the margin is recorded here.
* vtop_tc_ppm read 19.98 at x_ss_cold_rclow, just inside its 20 ppm/C aim, and vtop_line_mv_per_v read 2.30 to 2.37
  at every crossing corner, above its 2 mV/V aim (a stretch row, listed in signoff/pending).
* The comp_p offset sigma reached 3.89 mV at x_ff_hot_lv and 3.82 mV at x_fs_cold, against 4 mV.
* A codes run took 20 to 23 CPU-minutes at these corners, near the bench's 25-minute time-out when a run does not
  have a core of its own.

The kickback shift was -0.25 mV for comp_p and 0.75 mV for comp_n at every crossing corner, and the latch bench
decided every case, slowest in 27 ns (comp_p at x_ss_cold_rclow).

5 Corner grid
-------------

Sections 1 to 4 were run on the design at 49f615b. The grid below was run on the current design, after the
start-up repair, the buffer bench on the real core and the layout repairs, by ``make grid``. It calls ``signoff
sim signoff/outside/grid.toml BENCH --corner LIST`` for the startup, loop and buffer benches at 40 corners, and for
tc at the ten pairs of process and R and C, since tc sweeps the supply and the temperature itself. Every process
(tt, ss, ff, sf, fs) is run at 1.62 and 1.98 V (lv, hv), at 0 and 70 C (cold, hot), and with R and C both low or
both high (rclow, rchigh). bg_core, bg_startup and ref_buf are extracted, without mismatch. The tables are
written by ``signoff/outside/table.py build/grid`` from the logs of that run (2026-12-23).

The findings are the following.

* Start-up settles within 360 us after either ramp at every grid corner (359.6 us at g_ss_lv_cold_rchigh after
  the 1 us ramp, the slowest). Before the repair the same grid gave 1022.5 us at g_fs_lv_hot_rchigh and 885 to
  1022 us at every corner with R and C high (bandgap design notes, section 10).
* The core loop keeps 61.7 to 66.9 degrees of phase margin, least at g_ss_hv_cold_rclow.
* The buffer's settling leaves less than 1 us before the strobe at 21 of the 40 corners, every corner with R and C
  high and g_ff_lv_hot_rclow. The bench of that time judged vtop and tap 19 alone against the last sample of a
  12 us run, which was itself 0.7 to 0.8 mV low (design review R43), so these figures are wrong both ways.
  Section 6 gives the wake judged at every tap on the design after the repairs. The least margins are -0.32 us at g_ff_lv_hot_rchigh, -0.14 us at
  g_fs_lv_hot_rchigh, 0.07 us at g_sf_lv_cold_rchigh, 0.17 us at g_ss_lv_cold_rchigh and 0.23 us at
  g_sf_hv_cold_rchigh. The row buffer_strobe_margin is listed in signoff/pending (reference buffer and ladder
  design notes, section 11). The buffer's phase margin stays between 85.6 and 90.0 degrees.
* The reference TC stays between 8.7 and 12.6 ppm/C. The ladder top's TC reaches 22.0 ppm/C at sf with R and C
  low and 21.1 ppm/C with them high, over its 20 ppm/C aim, and its line regulation is 3.2 to 3.8 mV/V against
  the 2 mV/V aim, higher than the 2.3 to 2.6 mV/V of the design at 49f615b because the start mirror of ref_buf is
  now LVT (reference buffer and ladder design notes, section 12). Both are stretch rows.

startup
~~~~~~~

===================  =========  =========
corner               condition  settle_us
===================  =========  =========
g_tt_lv_cold_rclow   tramp=1u   334.84
g_tt_lv_cold_rclow   tramp=1m   108.91
g_tt_lv_cold_rchigh  tramp=1u   354.81
g_tt_lv_cold_rchigh  tramp=1m   185.73
g_tt_lv_hot_rclow    tramp=1u   287.38
g_tt_lv_hot_rclow    tramp=1m   38.403
g_tt_lv_hot_rchigh   tramp=1u   347.21
g_tt_lv_hot_rchigh   tramp=1m   94.082
g_tt_hv_cold_rclow   tramp=1u   323.12
g_tt_hv_cold_rclow   tramp=1m   60.36
g_tt_hv_cold_rchigh  tramp=1u   289.37
g_tt_hv_cold_rchigh  tramp=1m   104.74
g_tt_hv_hot_rclow    tramp=1u   313.51
g_tt_hv_hot_rclow    tramp=1m   60.454
g_tt_hv_hot_rchigh   tramp=1u   274.49
g_tt_hv_hot_rchigh   tramp=1m   107.66
g_ss_lv_cold_rclow   tramp=1u   332.03
g_ss_lv_cold_rclow   tramp=1m   120.18
g_ss_lv_cold_rchigh  tramp=1u   359.61
g_ss_lv_cold_rchigh  tramp=1m   198.68
g_ss_lv_hot_rclow    tramp=1u   298.06
g_ss_lv_hot_rclow    tramp=1m   109.69
g_ss_lv_hot_rchigh   tramp=1u   358.05
g_ss_lv_hot_rchigh   tramp=1m   98.831
g_ss_hv_cold_rclow   tramp=1u   319.04
g_ss_hv_cold_rclow   tramp=1m   59.043
g_ss_hv_cold_rchigh  tramp=1u   288.42
g_ss_hv_cold_rchigh  tramp=1m   100.56
g_ss_hv_hot_rclow    tramp=1u   313.46
g_ss_hv_hot_rclow    tramp=1m   59.181
g_ss_hv_hot_rchigh   tramp=1u   278.54
g_ss_hv_hot_rchigh   tramp=1m   103.89
g_ff_lv_cold_rclow   tramp=1u   340.88
g_ff_lv_cold_rclow   tramp=1m   118.13
g_ff_lv_cold_rchigh  tramp=1u   353.73
g_ff_lv_cold_rchigh  tramp=1m   188.72
g_ff_lv_hot_rclow    tramp=1u   279.47
g_ff_lv_hot_rclow    tramp=1m   51.209
g_ff_lv_hot_rchigh   tramp=1u   341.29
g_ff_lv_hot_rchigh   tramp=1m   94.69
g_ff_hv_cold_rclow   tramp=1u   328.79
g_ff_hv_cold_rclow   tramp=1m   63.379
g_ff_hv_cold_rchigh  tramp=1u   292.28
g_ff_hv_cold_rchigh  tramp=1m   109.33
g_ff_hv_hot_rclow    tramp=1u   315.58
g_ff_hv_hot_rclow    tramp=1m   62.637
g_ff_hv_hot_rchigh   tramp=1u   273.19
g_ff_hv_hot_rchigh   tramp=1m   112.14
g_sf_lv_cold_rclow   tramp=1u   334.86
g_sf_lv_cold_rclow   tramp=1m   145.16
g_sf_lv_cold_rchigh  tramp=1u   354.96
g_sf_lv_cold_rchigh  tramp=1m   214.81
g_sf_lv_hot_rclow    tramp=1u   284.48
g_sf_lv_hot_rclow    tramp=1m   95.663
g_sf_lv_hot_rchigh   tramp=1u   340.91
g_sf_lv_hot_rchigh   tramp=1m   96.166
g_sf_hv_cold_rclow   tramp=1u   320.87
g_sf_hv_cold_rclow   tramp=1m   63.584
g_sf_hv_cold_rchigh  tramp=1u   285.86
g_sf_hv_cold_rchigh  tramp=1m   103.59
g_sf_hv_hot_rclow    tramp=1u   309.37
g_sf_hv_hot_rclow    tramp=1m   59.837
g_sf_hv_hot_rchigh   tramp=1u   267.69
g_sf_hv_hot_rchigh   tramp=1m   106.68
g_fs_lv_cold_rclow   tramp=1u   338.91
g_fs_lv_cold_rclow   tramp=1m   24.032
g_fs_lv_cold_rchigh  tramp=1u   354.1
g_fs_lv_cold_rchigh  tramp=1m   164.65
g_fs_lv_hot_rclow    tramp=1u   290.02
g_fs_lv_hot_rclow    tramp=1m   55.161
g_fs_lv_hot_rchigh   tramp=1u   354.33
g_fs_lv_hot_rchigh   tramp=1m   93.888
g_fs_hv_cold_rclow   tramp=1u   326.48
g_fs_hv_cold_rclow   tramp=1m   60.166
g_fs_hv_cold_rchigh  tramp=1u   293.96
g_fs_hv_cold_rchigh  tramp=1m   106
g_fs_hv_hot_rclow    tramp=1u   319.48
g_fs_hv_hot_rclow    tramp=1m   61.805
g_fs_hv_hot_rchigh   tramp=1u   283.93
g_fs_hv_hot_rchigh   tramp=1m   109.69
===================  =========  =========

loop
~~~~

===================  =========  ================
corner               condition  phase_margin_deg
===================  =========  ================
g_tt_lv_cold_rclow              61.961
g_tt_lv_cold_rchigh             65.623
g_tt_lv_hot_rclow               63.201
g_tt_lv_hot_rchigh              66.821
g_tt_hv_cold_rclow              61.835
g_tt_hv_cold_rchigh             65.527
g_tt_hv_hot_rclow               63.022
g_tt_hv_hot_rchigh              66.68
g_ss_lv_cold_rclow              61.863
g_ss_lv_cold_rchigh             65.512
g_ss_lv_hot_rclow               63.15
g_ss_lv_hot_rchigh              66.749
g_ss_hv_cold_rclow              61.741
g_ss_hv_cold_rchigh             65.421
g_ss_hv_hot_rclow               62.969
g_ss_hv_hot_rchigh              66.609
g_ff_lv_cold_rclow              62.08
g_ff_lv_cold_rchigh             65.752
g_ff_lv_hot_rclow               63.285
g_ff_lv_hot_rchigh              66.918
g_ff_hv_cold_rclow              61.953
g_ff_hv_cold_rchigh             65.655
g_ff_hv_hot_rclow               63.104
g_ff_hv_hot_rchigh              66.774
g_sf_lv_cold_rclow              61.893
g_sf_lv_cold_rchigh             65.566
g_sf_lv_hot_rclow               63.096
g_sf_lv_hot_rchigh              66.742
g_sf_hv_cold_rclow              61.778
g_sf_hv_cold_rchigh             65.479
g_sf_hv_hot_rclow               62.925
g_sf_hv_hot_rchigh              66.607
g_fs_lv_cold_rclow              62.05
g_fs_lv_cold_rchigh             65.7
g_fs_lv_hot_rclow               63.366
g_fs_lv_hot_rchigh              66.94
g_fs_hv_cold_rclow              61.92
g_fs_hv_cold_rchigh             65.601
g_fs_hv_hot_rclow               63.175
g_fs_hv_hot_rchigh              66.791
===================  =========  ================

buffer
~~~~~~

===================  =========  ================  =========  ================  ==============
corner               condition  phase_margin_deg  settle_us  strobe_margin_us  vtop_offset_mv
===================  =========  ================  =========  ================  ==============
g_tt_lv_cold_rclow              86.692            2.7288     1.2712            -12.717
g_tt_lv_cold_rchigh             86.903            3.7083     0.29169           -12.22
g_tt_lv_hot_rclow               89.106            2.2698     1.7302            -11.668
g_tt_lv_hot_rchigh              89.173            3.1842     0.81582           -11.177
g_tt_hv_cold_rclow              86.431            2.6473     1.3527            -11.787
g_tt_hv_cold_rchigh             86.643            3.5718     0.42822           -11.269
g_tt_hv_hot_rclow               87.541            2.6583     1.3417            -10.791
g_tt_hv_hot_rchigh              87.819            3.5572     0.44283           -10.31
g_ss_lv_cold_rclow              86.29             2.843      1.157             -12.912
g_ss_lv_cold_rchigh             86.449            3.8339     0.16609           -12.431
g_ss_lv_hot_rclow               88.832            2.3672     1.6328            -11.815
g_ss_lv_hot_rchigh              88.882            3.2919     0.70807           -11.337
g_ss_hv_cold_rclow              86.167            2.6842     1.3158            -11.948
g_ss_hv_cold_rchigh             86.307            3.6183     0.38167           -11.444
g_ss_hv_hot_rclow               87.395            2.6953     1.3047            -10.927
g_ss_hv_hot_rchigh              87.597            3.6044     0.3956            -10.456
g_ff_lv_cold_rclow              87.109            2.648      1.352             -12.542
g_ff_lv_cold_rchigh             87.414            3.6043     0.39574           -12.026
g_ff_lv_hot_rclow               89.335            3.1357     0.86426           -11.53
g_ff_lv_hot_rchigh              89.439            4.3171     -0.31713          -11.021
g_ff_hv_cold_rclow              86.683            2.6136     1.3864            -11.636
g_ff_hv_cold_rchigh             86.968            3.5302     0.46979           -11.104
g_ff_hv_hot_rclow               87.707            2.6102     1.3898            -10.654
g_ff_hv_hot_rchigh              88.081            3.4916     0.50842           -10.164
g_sf_lv_cold_rclow              85.63             2.8992     1.1008            -12.884
g_sf_lv_cold_rchigh             85.909            3.9261     0.073848          -12.37
g_sf_lv_hot_rclow               88.126            2.4521     1.5479            -11.803
g_sf_lv_hot_rchigh              88.272            3.4355     0.56451           -11.311
g_sf_hv_cold_rclow              85.65             2.8131     1.1869            -11.833
g_sf_hv_cold_rchigh             85.796            3.774      0.22596           -11.329
g_sf_hv_hot_rclow               86.931            2.7889     1.2111            -10.866
g_sf_hv_hot_rchigh              87.159            3.7168     0.28318           -10.395
g_fs_lv_cold_rclow              87.573            2.569      1.431             -12.62
g_fs_lv_cold_rchigh             87.843            3.5054     0.49461           -12.1
g_fs_lv_hot_rclow               89.925            2.9418     1.0582            -11.482
g_fs_lv_hot_rchigh              89.995            4.1428     -0.14282          -10.943
g_fs_hv_cold_rclow              87.237            2.4951     1.5049            -11.732
g_fs_hv_cold_rchigh             87.551            3.3872     0.6128            -11.199
g_fs_hv_hot_rclow               88.167            2.5366     1.4634            -10.603
g_fs_hv_hot_rchigh              88.512            3.411      0.58898           -10.096
===================  =========  ================  =========  ================  ==============

tc
~~

===================  =========  ======  ===========  ==================
corner               condition  tc_ppm  vtop_tc_ppm  vtop_line_mv_per_v
===================  =========  ======  ===========  ==================
g_tt_lv_cold_rclow   vdd=1.62   9.7296  18.206       3.3686
g_tt_lv_cold_rclow   vdd=1.8    9.6311  17.976       3.3685
g_tt_lv_cold_rclow   vdd=1.98   9.5946  17.402       3.3686
g_tt_lv_cold_rchigh  vdd=1.62   8.9191  17.174       3.4455
g_tt_lv_cold_rchigh  vdd=1.8    8.8209  16.775       3.4455
g_tt_lv_cold_rchigh  vdd=1.98   8.781   16.158       3.4455
g_ss_lv_cold_rclow   vdd=1.62   10.411  19.524       3.4617
g_ss_lv_cold_rclow   vdd=1.8    10.297  19.165       3.4617
g_ss_lv_cold_rclow   vdd=1.98   10.259  18.485       3.4617
g_ss_lv_cold_rchigh  vdd=1.62   9.567   18.464       3.543
g_ss_lv_cold_rchigh  vdd=1.8    9.4636  17.93        3.543
g_ss_lv_cold_rchigh  vdd=1.98   9.4247  17.237       3.543
g_ff_lv_cold_rclow   vdd=1.62   9.0142  17.033       3.3008
g_ff_lv_cold_rclow   vdd=1.8    8.9246  16.94        3.3008
g_ff_lv_cold_rclow   vdd=1.98   8.8881  16.42        3.3008
g_ff_lv_cold_rchigh  vdd=1.62   8.723   16.031       3.3652
g_ff_lv_cold_rchigh  vdd=1.8    8.7487  15.743       3.3652
g_ff_lv_cold_rchigh  vdd=1.98   8.7905  15.182       3.3653
g_sf_lv_cold_rclow   vdd=1.62   12.561  22.048       3.7506
g_sf_lv_cold_rclow   vdd=1.8    12.352  21.286       3.7506
g_sf_lv_cold_rclow   vdd=1.98   12.297  20.574       3.7506
g_sf_lv_cold_rchigh  vdd=1.62   11.94   21.148       3.7361
g_sf_lv_cold_rchigh  vdd=1.8    11.74   20.353       3.7361
g_sf_lv_cold_rchigh  vdd=1.98   11.683  19.601       3.7361
g_fs_lv_cold_rclow   vdd=1.62   9.3024  17.159       3.2253
g_fs_lv_cold_rclow   vdd=1.8    9.2768  17.241       3.2253
g_fs_lv_cold_rclow   vdd=1.98   9.3     16.746       3.2253
g_fs_lv_cold_rchigh  vdd=1.62   9.3136  16.195       3.2812
g_fs_lv_cold_rchigh  vdd=1.8    9.31    16.028       3.2808
g_fs_lv_cold_rchigh  vdd=1.98   9.3478  15.479       3.2807
===================  =========  ======  ===========  ==================

6 Corner grid after the wake and overload repairs
-------------------------------------------------

The grid was run again by ``make grid`` on the design after the repairs of the wake and the comparators (ref_buf
with the returned wake charge and the quiet ibias line, the 1.4 MOhm ladder, and both comparator types with clamped
preamplifier outputs; reference buffer and ladder design notes, sections 14 to 18, and comparator design notes,
sections 9 and 10). The make target calls ``signoff sim signoff/outside/grid.toml BENCH --corner LIST`` for the
startup, loop, buffer and latch benches at the 40 corners and for tc at the ten pairs of process and R and C, on
the 8 cores of the build machine (2026-12-24, 06:07 to 06:28 UTC). bg_core, bg_startup and ref_buf are extracted,
and the ladder, the comparators and the control as schematics, without mismatch. The buffer bench now judges vtop
and every selectable tap of both ranges against an operating point of the awake chain (review R43). The startup
and loop tables of this run are the same, figure for figure, as those of section 5 and are not repeated. The
tables below are written by ``signoff/outside/table.py build/grid buffer latch tc`` from the logs of this run.
slowest_range is 0 for the full range and 1 for the fine range, and slowest_tap_number 32 stands for vtop.

The findings are the following.

* The buffer leaves at least 1 us between the settling of every selectable tap and the strobe at every grid corner.
  The least margins are 1.092 us at g_sf_lv_hot_rchigh (vtop, full range), 1.102 us at g_ff_lv_hot_rchigh (vtop,
  fine range), 1.165 us at g_ff_lv_cold_rchigh (tap 30, full range), 1.187 us at g_sf_lv_cold_rchigh (tap 18,
  fine range) and 1.216 us at g_sf_hv_hot_rchigh (vtop, full range). Judged the same way, the design before the
  repairs (e244348) missed the 1 us margin at 38 of the 40 corners, by up to -10.65 us at g_ff_hv_hot_rchigh
  (reference buffer and ladder design notes, section 14). vref at the strobe is -0.28 to +0.29 mV from its awake
  operating point, and the buffer's phase margin is 84.9 to 88.3 degrees.
* The latch bench decides every case right at every corner (errors_p and errors_n 0). Before the comparator repair
  it read errors_n = 2 at g_tt, g_ff, g_sf and g_fs with 1.62 V, 70 C and R and C high, and errors_p = 2 at
  g_fs_lv_hot_rchigh (comparator design notes, section 9). The least overdrive left at a judged strobe is 7.16 mV,
  at g_fs_hv_hot_rchigh, of the bench's 10 mV, and the slowest decision is comp_p's 27.9 ns at
  g_ss_lv_cold_rchigh.
* The reference TC stays between 8.7 and 12.6 ppm/C. The ladder top's TC is 18.6 to 26.7 ppm/C (worst at
  g_sf_lv_cold_rclow, 1.62 V) and its line regulation 3.8 to 4.4 mV/V, both over their stretch aims of 20 ppm/C and
  2 mV/V, and both higher than in section 5 because the 1.4 MOhm ladder takes a larger share of the buffer's tail
  (reference buffer and ladder design notes, section 17). Both rows are listed in signoff/pending.

Single conversions from sleep near the thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This case is the project's own and is run by hand, never by CI, with ``signoff sim signoff/outside/wake.toml
wake_latch --corner g_ff_lv_hot_rchigh,g_fs_lv_hot_rchigh,g_ss_lv_cold_rchigh -j 3`` (2026-12-24, 06:29 UTC,
same design and netlists as above). ``benches/wake_latch.sp`` drives a full bank from the chain, starts asleep,
wakes at 1 us and strobes once 4 us later, as the control does, in each range. Comparators 1, 8, 9 and 15 stand
on their own inputs 0.2 fine-range LSB (7.65 mV, 0.1 full-range LSB) under their taps as the awake operating
point gives them, and 7 and 10 as far over theirs, so that each comp_p and comp_n sees the wake's overload the
wrong way: the taps rise from 0 V past the inputs under them. ``benches/post_wake_latch.py`` reads each judged
output 0.45 and 0.95 us after the strobe, and the taps 5 ns before it. The corners are the two where the latch
bench failed before the comparator repair and the one with the slowest decision. The other corners of the grid were
not run.

==================== ======== ======== ================ ================ =======
corner               errors_p errors_n overdrive_min_mv tap_error_max_mv step_mv
==================== ======== ======== ================ ================ =======
g_ff_lv_hot_rchigh   0        0        7.22             0.45             7.65
g_fs_lv_hot_rchigh   0        0        7.51             0.16             7.66
g_ss_lv_cold_rchigh  0        0        7.50             0.16             7.65
==================== ======== ======== ================ ================ =======

Every judged comparator decided right at its first strobe after the wake. The taps stood within 0.45 mV of their
awake values at the strobe, so at least 7.2 mV of the 7.65 mV step was left as overdrive.

buffer
~~~~~~

===================  =========  ================  =========  ================  ==================  =============  ====================  ==============
corner               condition  phase_margin_deg  settle_us  strobe_margin_us  slowest_tap_number  slowest_range  vref_strobe_error_mv  vtop_offset_mv
===================  =========  ================  =========  ================  ==================  =============  ====================  ==============
g_tt_lv_cold_rclow              85.936            2.1235     1.8765            30                  0              -0.16894              -17.917
g_tt_lv_cold_rchigh             85.988            2.6898     1.3102            30                  0              -0.06506              -17.222
g_tt_lv_hot_rclow               87.459            2.0806     1.9194            30                  0              -0.10327              -16.39
g_tt_lv_hot_rchigh              87.474            2.6621     1.3379            30                  0              0.038118              -15.72
g_tt_hv_cold_rclow              85.901            2.0562     1.9438            30                  0              -0.15925              -16.762
g_tt_hv_cold_rchigh             85.953            2.553      1.4469            30                  0              -0.055143             -16.038
g_tt_hv_hot_rclow               87.118            2.0315     1.9685            30                  0              -0.096194             -15.35
g_tt_hv_hot_rchigh              87.225            2.5463     1.4537            30                  0              0.04515               -14.684
g_ss_lv_cold_rclow              85.461            2.0306     1.9694            28                  0              -0.23492              -18.161
g_ss_lv_cold_rchigh             85.495            2.7603     1.2397            21                  1              -0.12812              -17.486
g_ss_lv_hot_rclow               87.167            1.9568     2.0432            30                  0              -0.21658              -16.569
g_ss_lv_hot_rchigh              87.158            2.5764     1.4236            18                  1              -0.081154             -15.916
g_ss_hv_cold_rclow              85.59             1.9616     2.0384            28                  0              -0.22432              -16.962
g_ss_hv_cold_rchigh             85.551            2.5395     1.4605            18                  1              -0.11788              -16.256
g_ss_hv_hot_rclow               86.956            1.9054     2.0946            28                  0              -0.2083               -15.514
g_ss_hv_hot_rchigh              86.988            2.4272     1.5728            18                  1              -0.072914             -14.861
g_ff_lv_cold_rclow              86.365            2.2335     1.7665            32                  1              -0.094722             -17.698
g_ff_lv_cold_rchigh             86.466            2.8353     1.1647            30                  0              0.010564              -16.979
g_ff_lv_hot_rclow               87.716            2.2586     1.7414            31                  1              0.043297              -16.216
g_ff_lv_hot_rchigh              87.771            2.8981     1.1019            32                  1              0.18589               -15.524
g_ff_hv_cold_rclow              86.217            2.1749     1.8251            31                  1              -0.085187             -16.577
g_ff_hv_cold_rchigh             86.354            2.7014     1.2987            30                  0              0.019666              -15.834
g_ff_hv_hot_rclow               87.277            2.2178     1.7822            30                  1              0.049482              -15.181
g_ff_hv_hot_rchigh              87.454            2.7839     1.2161            32                  1              0.19206               -14.502
g_sf_lv_cold_rclow              84.92             2.1673     1.8327            28                  0              -0.049519             -18.072
g_sf_lv_cold_rchigh             84.995            2.8127     1.1872            18                  1              0.059943              -17.359
g_sf_lv_hot_rclow               86.647            2.2462     1.7538            30                  0              0.14277               -16.522
g_sf_lv_hot_rchigh              86.704            2.9083     1.0917            32                  0              0.28417               -15.85
g_sf_hv_cold_rclow              85.143            2.1042     1.8958            30                  0              -0.037271             -16.778
g_sf_hv_cold_rchigh             85.132            2.6496     1.3504            18                  1              0.069844              -16.072
g_sf_hv_hot_rclow               86.495            2.1966     1.8034            32                  1              0.15005               -15.41
g_sf_hv_hot_rchigh              86.547            2.7841     1.216             32                  0              0.29129               -14.757
g_fs_lv_cold_rclow              86.876            2.1136     1.8864            30                  0              -0.27426              -17.831
g_fs_lv_cold_rchigh             86.97             2.6847     1.3153            30                  0              -0.16212              -17.109
g_fs_lv_hot_rclow               88.251            1.9973     2.0027            32                  1              -0.27675              -16.163
g_fs_lv_hot_rchigh              88.274            2.5275     1.4725            32                  1              -0.1423               -15.435
g_fs_hv_cold_rclow              86.695            2.0484     1.9516            30                  1              -0.26312              -16.731
g_fs_hv_cold_rchigh             86.837            2.556      1.444             30                  0              -0.15153              -15.989
g_fs_hv_hot_rclow               87.754            1.9567     2.0433            31                  1              -0.26689              -15.129
g_fs_hv_hot_rchigh              87.931            2.4259     1.5741            32                  0              -0.13328              -14.43
===================  =========  ================  =========  ================  ==================  =============  ====================  ==============

latch
~~~~~

===================  =========  ========  ========  =============  =============
corner               condition  errors_p  errors_n  t_decide_p_ns  t_decide_n_ns
===================  =========  ========  ========  =============  =============
g_tt_lv_cold_rclow              0         0         19.578         5.5504
g_tt_lv_cold_rchigh             0         0         23.656         5.559
g_tt_lv_hot_rclow               0         0         11.809         5.5474
g_tt_lv_hot_rchigh              0         0         13.423         5.5599
g_tt_hv_cold_rclow              0         0         6.3804         3.7452
g_tt_hv_cold_rchigh             0         0         6.9139         3.7471
g_tt_hv_hot_rclow               0         0         6.1254         3.9482
g_tt_hv_hot_rchigh              0         0         6.5729         3.9484
g_ss_lv_cold_rclow              0         0         22.533         6.2239
g_ss_lv_cold_rchigh             0         0         27.916         6.2476
g_ss_lv_hot_rclow               0         0         13.125         6.2198
g_ss_lv_hot_rchigh              0         0         15.05          6.2232
g_ss_hv_cold_rclow              0         0         6.9667         4.1205
g_ss_hv_cold_rchigh             0         0         7.5616         4.1211
g_ss_hv_hot_rclow               0         0         6.6009         4.3256
g_ss_hv_hot_rchigh              0         0         7.0821         4.3272
g_ff_lv_cold_rclow              0         0         16.913         5.0079
g_ff_lv_cold_rchigh             0         0         20.098         5.0107
g_ff_lv_hot_rclow               0         0         10.647         5.0317
g_ff_lv_hot_rchigh              0         0         11.981         5.0376
g_ff_hv_cold_rclow              0         0         5.9135         3.4543
g_ff_hv_cold_rchigh             0         0         6.3788         3.4528
g_ff_hv_hot_rclow               0         0         5.7512         3.6692
g_ff_hv_hot_rchigh              0         0         6.1383         3.6688
g_sf_lv_cold_rclow              0         0         20.383         5.7292
g_sf_lv_cold_rchigh             0         0         25.034         5.7263
g_sf_lv_hot_rclow               0         0         11.953         5.6264
g_sf_lv_hot_rchigh              0         0         13.731         5.6283
g_sf_hv_cold_rclow              0         0         6.4461         3.7573
g_sf_hv_cold_rchigh             0         0         7.0362         3.758
g_sf_hv_hot_rclow               0         0         6.1123         3.9283
g_sf_hv_hot_rchigh              0         0         6.5859         3.9276
g_fs_lv_cold_rclow              0         0         18.792         5.476
g_fs_lv_cold_rchigh             0         0         22.211         5.4897
g_fs_lv_hot_rclow               0         0         11.635         5.5625
g_fs_lv_hot_rchigh              0         0         13.009         5.5479
g_fs_hv_cold_rclow              0         0         6.3496         3.7532
g_fs_hv_cold_rchigh             0         0         6.8425         3.7492
g_fs_hv_hot_rclow               0         0         6.154          3.9857
g_fs_hv_hot_rchigh              0         0         6.5426         3.9841
===================  =========  ========  ========  =============  =============

tc
~~

===================  =========  ======  ===========  ==================
corner               condition  tc_ppm  vtop_tc_ppm  vtop_line_mv_per_v
===================  =========  ======  ===========  ==================
g_tt_lv_cold_rclow   vdd=1.62   9.7296  22.598       3.992
g_tt_lv_cold_rclow   vdd=1.8    9.631   22.089       3.992
g_tt_lv_cold_rclow   vdd=1.98   9.594   21.188       3.992
g_tt_lv_cold_rchigh  vdd=1.62   8.9191  21.35        4.0898
g_tt_lv_cold_rchigh  vdd=1.8    8.8208  20.632       4.0895
g_tt_lv_cold_rchigh  vdd=1.98   8.7808  19.679       4.0898
g_ss_lv_cold_rclow   vdd=1.62   10.411  24.125       4.1135
g_ss_lv_cold_rclow   vdd=1.8    10.297  23.441       4.1135
g_ss_lv_cold_rclow   vdd=1.98   10.259  22.458       4.1135
g_ss_lv_cold_rchigh  vdd=1.62   9.567   22.89        4.2165
g_ss_lv_cold_rchigh  vdd=1.8    9.4635  22.02        4.2165
g_ss_lv_cold_rchigh  vdd=1.98   9.4246  20.983       4.2165
g_ff_lv_cold_rclow   vdd=1.62   9.0142  21.219       3.8986
g_ff_lv_cold_rclow   vdd=1.8    8.9245  20.889       3.8986
g_ff_lv_cold_rclow   vdd=1.98   8.8881  20.069       3.8986
g_ff_lv_cold_rchigh  vdd=1.62   8.7243  19.992       3.9823
g_ff_lv_cold_rchigh  vdd=1.8    8.7486  19.426       3.9823
g_ff_lv_cold_rchigh  vdd=1.98   8.7907  18.553       3.9823
g_sf_lv_cold_rclow   vdd=1.62   12.561  26.675       4.4245
g_sf_lv_cold_rclow   vdd=1.8    12.352  25.521       4.4245
g_sf_lv_cold_rclow   vdd=1.98   12.297  24.437       4.4245
g_sf_lv_cold_rchigh  vdd=1.62   11.939  25.556       4.4199
g_sf_lv_cold_rchigh  vdd=1.8    11.74   24.363       4.4199
g_sf_lv_cold_rchigh  vdd=1.98   11.683  23.23        4.4198
g_fs_lv_cold_rclow   vdd=1.62   9.3027  21.82        3.815
g_fs_lv_cold_rclow   vdd=1.8    9.2767  21.682       3.8149
g_fs_lv_cold_rclow   vdd=1.98   9.3     20.885       3.8149
g_fs_lv_cold_rchigh  vdd=1.62   9.3136  20.698       3.8901
g_fs_lv_cold_rchigh  vdd=1.8    9.3098  20.258       3.8901
g_fs_lv_cold_rchigh  vdd=1.98   9.3478  19.393       3.8901
===================  =========  ======  ===========  ==================


7 Start-up after a supply dropout
---------------------------------

The dropout bench (Bandgap design notes, section 11) was run at the 40 grid corners with ``signoff sim
signoff/outside/grid.toml startup dropout --corner LIST -j 5``, and at the 20 corners at 0 C with ``--at
tdrop=1u,2u,5u,100u,1m`` as well, on the start-up of that section (2026-12-24). bg_core,
bg_startup and ref_buf are extracted, and the ladder and the comparators are schematics, without mismatch. ``make
grid`` now runs the dropout bench at the 40 corners after the startup bench. The table below is written by
``signoff/outside/table.py`` from the log of the 20 us run.

The findings are the following.

* vref comes back within 1 mV of its value before the dropout at every corner, in 245.8 to 364.8 us after a 20 us
  dropout, slowest at g_ss_lv_cold_rchigh (ss_cold). Before the repair (0ce7f6c), vref rested at 500 to 511 mV at
  g_tt, g_ss and g_sf at 1.62 V and 0 C and at g_sf_hv_cold with either R and C, and settled in 1743.9 us at
  g_ff_lv_cold_rclow. The other 31 corners settled in 249 to 935 us.
* After dropouts of 1, 2, 5, 100 and 1000 us the 100 runs at 0 C settle in 216.8 to 384.9 us. The slowest is
  g_ss_lv_cold_rchigh after 1 us.
* The start-up from 0 V settles in 264.3 to 354.1 us after the 1 us ramp and 22.7 to 228.1 us after the 1 ms ramp
  (267.7 to 359.6 and 24.0 to 214.8 us before). The loop's least phase margin is 61.8 degrees, at
  g_ss_hv_cold_rclow, and the reference TC 7.6 to 12.6 ppm/C. The buffer and latch benches were not run again.
  At the three CI corners the settled vref and ibias moved by under 0.05 mV and 0.01 nA (vref bench).

dropout
~~~~~~~

===================  =========  =========  ========
corner               condition  settle_us  final_mv
===================  =========  =========  ========
g_tt_lv_cold_rclow              318.1      1238.2
g_tt_lv_cold_rchigh             330.33     1240.4
g_tt_lv_hot_rclow               266.08     1238.3
g_tt_lv_hot_rchigh              319.18     1240.5
g_tt_hv_cold_rclow              307.49     1238.5
g_tt_hv_cold_rchigh             269.14     1240.7
g_tt_hv_hot_rclow               295.45     1238.6
g_tt_hv_hot_rchigh              253.15     1240.8
g_ss_lv_cold_rclow              294.49     1239.3
g_ss_lv_cold_rchigh             364.81     1241.6
g_ss_lv_hot_rclow               273.02     1239.6
g_ss_lv_hot_rchigh              324.98     1241.8
g_ss_hv_cold_rclow              304.02     1239.6
g_ss_hv_cold_rchigh             268.2      1241.9
g_ss_hv_hot_rclow               294.31     1239.9
g_ss_hv_hot_rchigh              255.66     1242.1
g_ff_lv_cold_rclow              316.95     1237
g_ff_lv_cold_rchigh             324.53     1239.2
g_ff_lv_hot_rclow               259.73     1237
g_ff_lv_hot_rchigh              315.52     1239.2
g_ff_hv_cold_rclow              312.67     1237.2
g_ff_hv_cold_rchigh             271.1      1239.5
g_ff_hv_hot_rclow               298.16     1237.3
g_ff_hv_hot_rchigh              252.23     1239.5
g_sf_lv_cold_rclow              280.47     1235.6
g_sf_lv_cold_rchigh             354.23     1237.8
g_sf_lv_hot_rclow               263.84     1236.2
g_sf_lv_hot_rchigh              311.39     1238.4
g_sf_hv_cold_rclow              311.69     1235.9
g_sf_hv_cold_rchigh             266.9      1238.1
g_sf_hv_hot_rclow               292.67     1236.5
g_sf_hv_hot_rchigh              245.76     1238.7
g_fs_lv_cold_rclow              314.69     1239.1
g_fs_lv_cold_rchigh             325.15     1241.4
g_fs_lv_hot_rclow               266.91     1239.1
g_fs_lv_hot_rchigh              325.27     1241.3
g_fs_hv_cold_rclow              309.96     1239.4
g_fs_hv_cold_rchigh             273.2      1241.7
g_fs_hv_hot_rclow               300.9      1239.4
g_fs_hv_hot_rchigh              261.19     1241.7
===================  =========  =========  ========
