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
  high and g_ff_lv_hot_rclow. The least margins are -0.32 us at g_ff_lv_hot_rchigh, -0.14 us at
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


