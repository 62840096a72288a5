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
