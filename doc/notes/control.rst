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

The control is placed and routed by the stock OpenROAD-flow-scripts on sky130hd. ``python3 logic/flow.py`` runs
the flow's steps synth, floorplan, place, cts and route, its final report and its final GDS, with its inputs in
``logic/flow/`` (config.mk, constraint.sdc, pre_cts.tcl, post_cts.tcl, sta.tcl and pins.tcl). It is the command
bench ``flow``, and writes every output under ``$SIGNOFF_DIR``, or under ``build/flow/`` when run by hand or by
``make logic``. The script then times the routed netlist in OpenSTA with one Liberty corner loaded at a time, the
committed SDC and the flow's OpenRCX SPEF (6_final.spef). It prints the route violations, the derate read back
from the flow's final SDC and from each timing session, the worst setup and hold slack at each corner, and the
timing at the pins (section 10). A failed step, a missing report or an unparsed figure stops it with a non-zero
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
     - 200 ns max and 0 ns min from the mean clock arrival, 0.5 ns input transitions on clk, rst_n, en, range
       and cont, buf_2 drivers on q1 to q15, 20 fF loads and 50 fF on wake, fine and strobe
   * - Exceptions
     - no hold check from ``en`` and ``rst_n`` (both synchronised), no output delay on ``strobe`` (a clock)
   * - Synthesis
     - Yosys with ``read_slang`` (``SYNTH_HDL_FRONTEND = slang``), adders as plain gates
   * - Floorplan
     - 30 % utilisation, square die, placement density 0.50, ports buffered with buf_2
   * - Clock tree
     - ``-no_insertion_delay`` added to the stock ``CTS_ARGS``, one clkbuf_2 and no tree on ``clk``
       (``PRE_CTS_TCL``, section 8), the gated trees from clkbuf_1 and clkbuf_2 (section 11)
   * - Repair
     - ``HOLD_SLACK_MARGIN = 0.35`` (section 9), ``SKIP_CTS_REPAIR_TIMING = 1``, repair in ``POST_CTS_TCL``
   * - Threads
     - ``NUM_CORES = 2``

The tree builder builds one tree under ``reset_clk`` and one under ``core_clk``, and leaves ``clk`` to its root
buffer (section 8). The gated ``strobe_clk`` has a single sink and is left as it is. Because
the port budgets count from the mean clock arrival, the SDC must be read again once the tree exists, so
post_cts.tcl sets ``::clock_tree_built``, sources the SDC, repairs timing and legalises the placement. ``strobe``
is the only unconstrained endpoint that check_setup reports.

The figures of the first run (``signoff sim signoff/backuprailgauge.toml flow --corner tt``) are given in the
following table, and those of the current flow in section 9.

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

7 Input changes at every point of the sequence
==============================================

The logic bench sweeps every input change against the sequence. cont rises, falls, or dips for 1.5 periods
while asleep and at four phases (0.02, 0.3, 0.6 and 0.97 of a period) of each cycle 0 to 7 of a single
conversion, of a continuous wake and of the restart after a range change. range changes at the same points. en
is pulsed for half a period at 20 phases and for one period at 10, held high, and dropped and raised again in
each cycle of a conversion and of the three cycles after it. Reset is asserted at each point of a single
conversion with en held high across its release, and of a continuous wake with cont held high. Monitors check
the following throughout:

- a strobe comes only while wake is high, judged 100 ns after its rising edge and at its falling edge
- a code shown with valid high is the ideal code of the model's input at its strobe, in the range of that strobe
- code and range_q change only while valid is low, with valid low for 480 ns before and after each change
- wake has no pulse or gap shorter than a period, and does not fall once cont has been high for two periods
- with cont high, a code shown valid was strobed within 6 us, and valid is never low for more than 9 us from
  the rise of cont or the last change of the input
- busy and wake are low 9 us after the last rise of en and the fall of cont, and the converter is quiet at the
  end of every case

Six readers on their own clocks (0.37, 1.3 and 7 MHz, each started on a clock edge and offset from one) follow
the reading rule of section 7.7 for 400 us of cont, while vin jumps to a random level every 0.2 to 2.7 us and
range toggles every 41.3 us. A bit that changes within 2 ns of a reader's edge resolves either way at random, and
every code a reader keeps is compared with the model's.

The sweep holds 442 cases besides the directed cases and the readers. CI runs it on the RTL and on the
synthesised gate netlist (bench ``logic``), and ``make logic-routed`` runs it on the routed netlist that the flow
writes. All three give no failure and no unknown output on the control of this section.

Run on the control of 26a03b0 (the last change to rtl/ctrl.sv before this work), the bench gave 3513 failures
on the RTL and 3173 on its gate netlist, in the cases of the following table (both designs failed the same
cases).

.. list-table::
   :header-rows: 1

   * - Case
     - Where
     - Failure
   * - cont rising in a single conversion
     - cycles 2 to 7
     - no code after the first, the old code shown valid while awake (design review R25)
   * - cont falling or dipping in a continuous wake or a restart, cont pulse in a single conversion
     - cycle 2 (cycle 1 for the pulse)
     - a strobe as wake fell, after which the code shown valid was not the last strobe's (R26)
   * - cont rising while asleep, cont dipping in cycles 3 to 7, cont held high across reset
     - every phase and cycle
     - no wake, the old code shown valid with cont high (R47)
   * - every case that converts
     - every cycle
     - code, range_q and valid changed on one edge, and in cont the code changed under a high valid (R48)
   * - readers at 0.37, 1.3 and 7 MHz started on a clock edge
     - 400 us of cont
     - 1, 5 and 146 false codes kept on the RTL (R48)
   * - reset in a single conversion
     - every cycle
     - en held high across the release of reset started a conversion (R48)
   * - range changing in a continuous wake or a restart
     - cycles 0 to 3
     - valid low for longer than 9 us (9.5 us between samples)

On the old control, en pulses of half a period started one conversion when they straddled a rising edge and
none otherwise, pulses of one period and en held high gave one conversion each, and a rise of en while busy was
dropped. That rule is kept (R27) and stated in section 7.7, with the falling edge that samples en now (section
7.5). The 31 checks of en pulses that the old control failed besides those of the table expect that edge.

7.1 cont rising in a single conversion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

strobe_enable was cleared at step 4 while cont_sync was still 0 and never set again, so the control waited at the
capture step for a strobe that never came, awake, with valid high over the old code. The next strobe is now
decided at the edge of each strobe, from cont_sync and the range, so that in cont a strobe comes in every high
half and a code is registered at every edge. If cont_sync rises after that edge but before the capture, the
strobe is armed again at the capture and the next code follows two edges later. If cont is seen only after the
capture, the converter sleeps for one period and wakes again through cycle 0.

7.2 Strobe after wake when cont falls
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When cont_sync fell between the strobe step and the capture, strobe_enable stayed set through the capture edge,
and the clock gate passed one more high half as wake fell. The old bench judged wake in the time step of the
strobe edge and could not see it. strobe_enable for the next high half is now decided one edge ahead, at the
edge of the strobe under way, and the capture ends the sequence only when no strobe was armed for its high half,
so every strobe lies between cycle 0 and the capture that ends the sequence. Because the decision comes one edge
earlier, up to three codes strobed after cont falls are registered. The bench judges wake 100 ns after each
strobe edge.

7.3 cont ignored while asleep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

cont was sampled by flops on the core clock, which stops asleep, and loaded raw at cycle 0. Two flops on the
free-running clock now synchronise it, and cont_sync requests a wake as a rise of en does. With the en
synchroniser cut to two flops (section 7.5), the free-running clock drives four flops instead of three.

7.4 Code changed under a high valid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

code, range_q and valid changed on the same edge in every conversion, and in cont the code was rewritten at every
edge while valid stayed high, so a reader on another clock could keep a code in transition. valid is now a flop
on the falling edge of the core clock. The comparators decide within 28 ns of the strobe's rising edge, so at the
falling edge the count of ones is known. valid falls there when the next edge will register a code or range
that differs from the one shown, and rises at the falling edge after the change, so it is low for half a period
before and after every change. It also falls at cycle 0 of every conversion and rises after its capture. range_q
is registered with the code instead of following fine from cycle 0.

In cont the code is registered at every edge, as before, and valid stays high while successive strobes agree.
While every strobe changes the code, valid stays low, so a reader gets a code once two successive strobes agree,
at most 2.5 periods after the input stops moving by a code a strobe. A first version registered a code at every
second edge only, with valid high for one period in two. That kept valid high at a fixed share, but it doubled
the codes bench's run to 86 us, and with the routed control that bench then took over 25 minutes at tt. A
storage rail behind the harvester's divider moves by far less than a code a microsecond, so the register at every
edge was kept, and the logic bench counts a gap in valid from the last change of its input.

7.5 en held high across reset, and the synchronisers on the falling edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The en flops came out of reset low, so en held high across the release looked like a rise. They now hold en's
inverse and leave reset low, so en reads high in reset without a set flop, whose kit cell would need an inverter
on the clock. Because valid rises half a period after the code, cycle 0 had to come earlier to keep enable to
valid within 8 us, so the rise is taken from the first flop and the third flop is gone.

A first version sampled en and cont on the rising edge and used the request in the data of the core flops.
request then changed a flop delay after the same edge at which the core flops, clocked through the gate's delay,
sampled it. The routed netlist met hold only through the flow's hold buffers, and the whole bench on the
synthesised netlist, which has none, lost the first en rise at ff_hot (wake never rose; ``signoff sim`` whole at
tt, ss_cold and ff_hot with the core extracted and the synthesised control in place of the routed one). Both synchronisers now
take the falling edge, so request is steady for half a period on each side of every rising edge, and the first
flop has half a period, less a few gate delays, to settle before the core flops and the clock gate's latch
sample it. At 1 MHz that leaves no practical risk of metastability. Enable to valid is 6.0 to 7.0 us, depending
on where en rises against the falling edge.

7.6 Valid low for ten periods after an early range change in cont
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A range change seen before the first capture of a continuous wake restarted the sequence without registering
the code already strobed. That code is now registered and shown valid, in the range it was strobed in, and valid
stays high until half a period after the first strobe in the new range.

7.7 Rules at the pins
~~~~~~~~~~~~~~~~~~~~~

Reading. code and range_q change only on a rising clock edge, and valid is low for at least half a clock period
before and after each change. A controller on its own clock samples valid, code and range_q on the same edge
through synchronisers of equal length and keeps a code sampled with valid high. Such a code was stable for half a
period on each side of the sample, whatever the controller's clock. For a single conversion the controller raises
en while busy is low, waits for valid to be low and then high, and reads the code, which was strobed after en
rose. In cont valid is high while successive strobes agree, and a code shown valid is that of the last strobe.
valid stays low while every strobe changes the code.

en. en is sampled at every falling clock edge, and a rise is seen when en is low at one falling edge and high at
the next. en must therefore stay high for at least one clock period plus 10 ns, and low as long between rises. A
rise seen while busy is low starts one conversion, whose cycle 0 is the next rising edge, and valid rises 6.0 to
7.0 us after en. A rise while busy is high may be dropped, and the code then shown belongs to the conversion under
way. en held high gives one conversion, and en held high across the release of reset gives none.

cont and range. cont passes a two-flop synchroniser on the falling edge of the free-running clock. High at any
time, asleep included, it wakes the converter within three periods or continues the conversion under way, and
the converter then stays awake and registers a code at every edge. After cont falls, at most three more codes
are registered, and busy is low within 9 us. cont held high across the release of reset starts continuous conversion. range is
sampled into fine at cycle 0 without a synchroniser, so it must be steady from the rise of en (or of cont, asleep)
until busy rises. A later change takes effect at the next conversion, or in cont passes a two-flop synchroniser
and restarts the sequence at cycle 1, so that the first code in the new range is registered five edges after the
restart.

8 No tree on the free-running clock
===================================

The stock clock tree balanced the latency of the three clock gates and the en synchroniser. It built a tree of
clkbuf_8 cells under ``clk`` and inserted ten delay buffers (delaybuf_0_clk to delaybuf_9_clk) to match the
gates, so 25 cells sat on the free-running clock in the routed netlist of d7acdc2 (17 clkbuf_8, a clkbuf_1, a
clkinvlp_2, three flops and the three gates). All of them toggle asleep. The whole bench on that routed netlist
read 1.066, 1.197 and 1.364 uA asleep at tt, ss_cold and ff_hot, against 0.308, 0.260 and 0.407 uA on the synthesised
netlist in CI.

pre_cts.tcl now drives the free-running clock through one clkbuf_2 (``clock_root``) and tells the tree builder to
skip its net, and ``-no_insertion_delay`` keeps the builder from padding the gated trees. The trees under
``core_clk`` and ``reset_clk`` are built as before. Eight cells sit on the free-running clock: the root buffer,
the four synchroniser flops of en and cont and the three gates. netlist_spice.py counts them in the routed
netlist at every ``make``, and a unit test fails unless a single buffer drives them. The skew between
the root and the gated trees is repaired on the data paths (section 9).

The asleep current of the whole bench with the routed control and with the synthesised one is given in the
following table (routed netlist of this section's control, core extracted).

.. list-table::
   :header-rows: 1

   * - Asleep current, uA
     - tt
     - ss_cold
     - ff_hot
   * - Routed control of d7acdc2
     - 1.066
     - 1.197
     - 1.364
   * - Synthesised netlist of this control
     - 0.319
     - 0.268
     - 0.422
   * - Routed netlist of this control
     - 0.352
     - 0.298
     - 0.458

The routed netlist of this control draws 30 to 36 nA more than its synthesised netlist. How that splits between
the root buffer, the port and hold buffers and the wiring was not measured. The runs were ``signoff sim
signoff/backuprailgauge.toml whole --corner tt,ss_cold,ff_hot --samples 0``, each on a build whose control
netlist was the one named. d7acdc2's routed netlist was written from that commit's flow (its 6_final.v) by this
control's logic/netlist_spice.py.

9 Hold margin
=============

The flow repaired hold with a margin of 0.1 ns, and the worst hold slack at the fast corner was 0.10 ns, on the
enable of the strobe clock gate. ``HOLD_SLACK_MARGIN`` is now 0.35 ns, and the 5 % derate is kept. The repair
inserted 29 delay cells in the CI run of c5a92b2. The worst slacks from the flow bench's OpenSTA runs on the routed
netlist with the OpenRCX parasitics are given in the following table, for d7acdc2 from a run of ``make flow`` on
that commit and for this control from the CI run of c5a92b2.

.. list-table::
   :header-rows: 1

   * - Slack, ns
     - d7acdc2
     - This control
   * - Setup, slow
     - 793.67
     - 293.35
   * - Hold, slow
     - 0.530
     - 1.068
   * - Setup, fast
     - 798.02
     - 297.99
   * - Hold, fast
     - 0.102
     - 0.341

The setup slack is about 300 ns smaller because valid is launched by the falling edge and budgeted 200 ns at its
port, like every output, and en and cont are sampled on the falling edge. The first repair with the larger margin took sky130_fd_sc_hd__dlygate4sd3_1 as its
hold buffer. In the kit's ngspice models each of these cells drew 70 nA at ss and 0 C, against 5 pA for a buf_2
and 7 pA for the other delay cells, so the 35 of them raised the whole bench's asleep current at ss_cold from
0.27 to 2.76 uA. The cell's 0.42 by 0.5 um HVT pfets fall in a model bin whose parameter check fails (negative
Pclm and Dsub), which the kit's ngspice set-up leaves unchecked. The flow now lists the cell in
``DONT_USE_CELLS``, and the repair takes clkdlybuf4s50_1, which draws 7 pA there.

10 Pin timing
=============

``logic/flow/pins.tcl`` times the routed netlist at each Liberty corner with the flow's parasitics and the SDC's
transitions, loads and derate, but with zero port budgets and no clock uncertainty. Each setup or hold slack then
reads as the pin's own setup or hold time, and each output slack as its clock-to-output time. en and cont are timed
from the falling edge that samples them and valid from the falling edge that launches it. The flow bench prints
the table, and the datasheet (section 4) gives it.

11 Average current with the cells as drawn
==========================================

The whole bench took the control's kit cells from the kit's SPICE netlists, which carry no junction areas or
in-cell wiring, and raised en 20 ns after a rising edge of clk only. It read 9.33 uA from en to sleep at tt in the
CI run of a4486e2. With each kit cell extracted by Magic from the kit's cell layout, each routed net's SPEF
capacitance, 20 fF on each output and a third conversion with en 30 ns before the falling edge that samples it,
the same design read 10.06 uA at the present phase and 10.70 uA at the late one, over windows of 7.48 and 7.03
us (whole bench at tt, core extracted, 2026-12-25T02:19Z). The converter stayed awake for five periods at
14.07 uA, and the control's cells charged about twice what the kit's netlists give.

A deck that runs the routed control alone at tt (ngspice, the kit's models, ideal comparator outputs for code 5,
en at the late phase; written by hand in /tmp and not kept) gives the control's own charge in the window of a
conversion and asleep, as in the following table.

.. list-table::
   :header-rows: 1

   * - Control netlist
     - Conversion window, 7.03 us (pC)
     - Asleep, 5 us (pC)
   * - Kit's SPICE cells, wake falling as the last strobe ends
     - 5.43
     - 0.48
   * - Extracted cells and wiring, the same control
     - 10.13
     - 1.07
   * - Extracted cells and wiring, gated trees of clkbuf_2
     - 7.71
     - 1.08

Two changes were made, each judged on the whole bench at tt with the core extracted.

1. wake falls at the falling edge that ends the last strobe of a conversion instead of at the capture edge half a
   period later. The comparators' SR latches hold their decisions without bias, so the buffer, the ladder and the
   preamplifiers drew their awake current through a half period that decided nothing. A flop on the falling
   edge of the core clock, ``quiet``, is set under the condition on which the capture edge clears ``awake``, with
   cont_meta standing for the cont_sync of that edge, so that cont and range behave as before. The average at
   the late phase fell to 9.96 uA and the energy from 129.4 to 119.9 pJ (2026-12-25T02:41Z).
2. The flow's tree builder chose clkbuf_16 cells for the gated trees of ``core_clk`` and ``reset_clk``, three on
   each, for about twenty flops at 1 MHz. CTS_ARGS now gives it clkbuf_2 for the root and clkbuf_1 and clkbuf_2
   for the tree. The control's charge in a conversion fell by 2.42 pC, the hold slack at the fast corner from
   0.341 to 0.293 ns, and the average at the late phase to 9.62 uA (2026-12-25T03:08Z).

The synthesis after the first change mapped the encoder to more and smaller gates, 260 cells against 217, which
raised the asleep current at tt by about 10 nA. The changes leave the analog cells alone, so the ladder top's TC
and line regulation, the buffer's settling before the strobe and the start-up are unchanged. The whole bench read
the planned codes with both changes at the three CI corners and at g_ff_lv_hot_rchigh, g_sf_lv_cold_rclow and
g_fs_hv_hot_rchigh of the grid (``signoff sim signoff/outside/grid.toml whole``), whose late-phase averages were
9.22, 9.43 and 10.24 uA. The third conversion, ten microseconds after the second, drew within 1.7 % of the
energy of the first, which starts after 25 us asleep.

The CI run of 895bae6 read the same figures at tt and ff_hot, and at ss_cold the same asleep current and late
average but 7.02 uA, 10.37 uA and 80.0 pJ for the first conversion's average, awake current and energy, against
7.12 uA, 10.53 uA and 81.2 pJ in the run above. The two runs' netlists held the same elements, with the
capacitors of bg_core (extracted by signoff) and of the control's cells (extracted by Magic here) listed in
other orders, so ngspice took other time steps. extract_cells.py now writes its capacitors in one order, nodes
sorted; signoff's own extraction still lists bg_core's in an order that changes from run to run. The CI run of
1400c6d, with that order, read the same late averages at the three corners and at tt 9.10 uA, 13.64 uA and
115.9 pJ for the first conversion, against 9.14 uA, 13.70 uA and 116.4 pJ at 895bae6.
