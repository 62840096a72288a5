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
which drew its two mismatch samples at each corner as in CI. The runs were made once, on the design of this
record, with the runs of all the benches of one kind side by side on the 8 cores of the build machine.

3 Figures
---------

@@TABLES@@

4 Findings
----------

@@FINDINGS@@
