==========================================
Conversion control and whole-circuit notes
==========================================

Each note gives a failure met in the conversion control or the whole-circuit benches, its cause and the fix.
The Icarus figures come from the logic bench, the others from the whole and codes benches on the schematic.

1 Strobe unknown in reset
=========================

The reset test in Icarus found ``strobe`` unknown during the first high half of the clock after power-up. The
latch inside sky130_fd_sc_hd__dlclkp holds whatever it had until its first low half, and the gated clock passes
that unknown straight out. The strobe is now ANDed with the synchronised reset, so it is low from the moment
``rst_n`` is asserted. The same test also showed every output unknown before the first clock edge when
``rst_n`` was low from time zero, because the flops' asynchronous clear only reacts to an edge in RTL
simulation. The test now starts ``rst_n`` unknown, as the pin is at power-up, and asserts it 0.5 ns later.

2 Flops capturing wrongly at reltol 1e-3
========================================

The first whole-circuit runs took over 10 minutes at the configuration's reltol of 1e-4, so the whole bench
was tried at 1e-3. The control then misbehaved at transistor level although it passed alone and in Icarus: one
flop of the step counter missed the first gated clock edge, and with Gear integration the clock gate produced a
pulse on a falling clock edge. The time steps across the 2 ns clock edges had grown to 0.5 ns, too coarse for
the race between a flop's clock-to-output delay and the next flop's hold. The whole and codes benches now keep
reltol at 1e-4 and use KLU, which brought a run from over 10 minutes to about 4.

A maximum time step of 100 ns, tried later to shorten CI (``tran 20n 45u 0 100n``, whole at tt with the core
extracted), failed the same way: valid rose 10 us after en, two codes were wrong, and the run still took 8.4
CPU-minutes. The benches keep the default maximum step, which is the 20 ns print step.

3 Probing a port
================

``v(xdut.busy)`` names no vector, because ``busy`` is a port of the top level and ngspice only names inner nets
through the instance. The benches probe the top-level net instead.

4 First fine code after a range change in cont
==============================================

The codes bench at ss_cold and ff_hot read fine-range code 0 as 1 on the first strobe after a range change.
Holding off a single strobe gave the taps a full cycle, but comparator 1 had just seen its tap move from 0.08 V
to 0.64 V with its input moving the other way, and its pair's common source must slew about 0.5 V on a 300 nA
tail. A range change in cont now restarts the sequence at cycle 1, as after a wake, so the first strobe on the
new taps comes four cycles later and valid stays low for five.

5 Place and route with the stock flow
=====================================

The control is placed and routed by the stock OpenROAD-flow-scripts on sky130hd, separately from the netlist
that ``make logic`` writes for the transistor-level decks. ``python3 logic/flow.py`` runs the flow's steps
synth, floorplan, place, cts and route and its final report, with its inputs in ``logic/flow/`` (config.mk,
constraint.sdc, post_cts.tcl and sta.tcl). It is the command bench ``flow``, and writes every output under
``$SIGNOFF_DIR``, or under ``build/flow/`` when run by hand. The script then times the routed netlist in OpenSTA
with one Liberty corner loaded at a time, the committed SDC and the flow's OpenRCX SPEF (6_final.spef). It prints
the route violations, the derate read back from the flow's final SDC and from each timing session, and the worst
setup and hold slack at each corner. A failed step, a missing report or an unparsed figure stops it with a non-zero
exit.

The settings of the flow are given in the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - ``clk``, 1000 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - Derate
     - 0.95 early and 1.05 late, on cell and net delays (``set_timing_derate`` in the SDC)
   * - Corners
     - slow sky130_fd_sc_hd__ss_100C_1v60 and fast sky130_fd_sc_hd__ff_n40C_1v95 (``CORNERS = slow fast``)
   * - Ports
     - 200 ns max and 0 ns min from the mean clock arrival, buf_2 drivers, 10 fF loads and 50 fF on wake, fine
       and strobe
   * - Exceptions
     - no hold check from ``en`` and ``rst_n`` (both synchronised), no output delay on ``strobe`` (a clock)
   * - Synthesis
     - Yosys with ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``), adders as plain gates
   * - Floorplan
     - 30 % utilisation, square die, placement density 0.50, ports buffered with buf_2
   * - Repair
     - ``HOLD_SLACK_MARGIN = 0.1``, ``SKIP_CTS_REPAIR_TIMING = 1``, repair in ``POST_CTS_TCL``
   * - Threads
     - ``NUM_CORES = 2``

The tree builder drives the three clock gates and the ``en`` synchroniser from ``clk`` and builds one tree under
``reset_clk`` and one under ``core_clk``. The gated ``strobe_clk`` has a single sink and is left as it is. Because
the port budgets count from the mean clock arrival, the SDC must be read again once the tree exists, so
post_cts.tcl sets ``::clock_tree_built``, sources the SDC, repairs timing and legalises the placement. ``strobe``
is the only unconstrained endpoint that check_setup reports.

The figures of ``signoff sim signoff/backuprailgauge.toml flow --corner tt`` are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Detailed-route violations
     - 0
     - 0
   * - Derate, %
     - 5
     - at least 5
   * - Setup slack, slow, ns
     - 793.67
     - at least 0
   * - Hold slack, slow, ns
     - 0.530
     - at least 0
   * - Setup slack, fast, ns
     - 798.02
     - at least 0
   * - Hold slack, fast, ns
     - 0.102
     - at least 0

Synthesis gave 140 cells (1339 um2). The routed block holds 243 cells without fill, 50 of them tap cells, on a
4733 um2 die, and the repair after the tree inserted 4 hold buffers. The worst hold path at the fast corner ends
on the enable of the strobe clock gate, which the 0.1 ns margin leaves at 0.10 ns. The flow's own timing, with
both corners in one session, gave a worst hold slack of 0.097 ns. The run took 196 s of wall time and 264
CPU-seconds.

6 Flow run time
===============

The first run took 295 CPU-seconds, about half of it in the router's pin access, which the global and the
detailed router each run. Yosys had mapped the encoder onto eleven full adders and a half adder, and with those
cells removed from the placed design the pin access took 37 s instead of 76 s. The adders are now mapped to plain
gates (``ADDER_MAP_FILE`` empty), which costs 180 um2 and brought a run to about 240 CPU-seconds. The placer had
also buffered every port but ``clk`` with sky130_fd_sc_hd__clkdlybuf4s15_1, a clock delay cell, so
``BUFFER_PORTS_ARGS`` now names buf_2.
