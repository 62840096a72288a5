# backuprailgauge

backuprailgauge is a 4-bit, two-range flash monitor for the storage rail of an energy-harvesting power-management
chip in SKY130. A sub-threshold bandgap runs at all times. The reference buffer, the 32-segment ladder and fifteen
preamplifier and StrongARM comparators are woken by `en`, take one sample and are put back to sleep by the
conversion control, so the converter draws well under 1.5 uA between samples. The full range spans 0 to the
buffered reference, and the fine range is its upper half. The rail arrives through a divider of about 100 kOhm.
Supply is 1.62 to 1.98 V and temperature 0 to 70 C. There is no trim.

```
 always on                                   awake only (wake from ctrl)

 bg_startup --pg--+                          +-- ladder: 32 segments from vss to vtop ------+
 bg_core ---------+--vref--> ref_buf --vtop->|   comparator k selects tap 2k (full range)   |
   pnp 1:8, 5T OTA          ibias -> (en)    |   or tap 16+k (fine range)                   |
                            vbn, vbp         +---------------------+------------------------+
                                                                   | r1 .. r15
 vin --[100 kOhm]--> comp_p x 8, comp_n x 7: preamp, StrongARM, SR latch
                                                                   | q1 .. q15
 clk rst_n en range cont --> ctrl (sky130_fd_sc_hd, clock-gated) --> code[3:0] range_q valid busy
```

## 1 Results

The sign-off rows of the current design are given in the following table, from its clean-clone CI run
(`bash .ci/run` at 895bae6). bg_core, bg_startup and ref_buf run as extracted from their layout, and the ladder,
the comparators and the control's routed gate netlist as schematics; the whole bench takes the control's kit
cells as extracted from the kit's cell layouts, with the routed wiring. The corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). Rows that the specification sets at typical
alone show only tt, and tc gives the worst of its three supplies.

| Row (bench)                                   | Limit         | tt           | ss_cold    | ff_hot     |
|-----------------------------------------------|---------------|--------------|------------|------------|
| Asleep current (whole), uA (2)                | 1.5 (0.8)     | 0.493        |            |            |
| Average current, en to sleep (whole), uA (2)  | 10            | 9.14         |            |            |
| Same, en at its worst phase (whole), uA (2)   | 10, own row   | 9.62         |            |            |
| Enable to valid code (whole), us              | 10            | 6.48         | 6.48       | 6.48       |
| Wrong codes, three conversions (whole)        | 0             | 0            | 0          | 0          |
| Wrong codes, 32 centres and 4 outside (codes) | 0             | 0            | 0          | 0          |
| Same, two mismatch samples (codes)            | 0, own row    | 0, 0         |            |            |
| Reference sigma, 30 samples (vref), mV        | 10            | 3.50         |            |            |
| Reference TC (tc), ppm/C                      | 120           | 9.27         | 9.62       | 9.07       |
| Line regulation (vref), mV/V                  | 1, stretch    | 0.79         |            |            |
| Start-up, 1 us and 1 ms ramps (startup), us   | 1000          | 286, 78      | 354, 198   | 313, 64    |
| Start-up after a 20 us dropout (dropout), us  | 1000, own row | 269          | 365        | 298        |
| Core loop phase margin (loop), deg            | at least 45   | 64.3         | 65.6       | 63.2       |
| Buffer phase margin (buffer), deg             | at least 45   | 86.47        | 85.50      | 87.28      |
| Buffer settled before the strobe (buffer), us | 1, own row    | 1.66         | 1.24       | 1.78       |
| comp_p offset sigma, two samples (offset), mV | 4, own row    | 2.66, 2.41   | 2.86, 2.89 | 2.52, 2.10 |
| comp_n offset sigma, two samples (offset), mV | 4, own row    | 3.09, 2.72   | 3.08, 2.75 | 3.09, 2.74 |
| Ladder top TC (tc), ppm/C                     | 20, stretch   | 22.0         | 23.0       | 21.3       |
| Ladder top line (tc), mV/V                    | 2, stretch    | 3.83         | 4.24       | 3.67       |
| Fine-range DNL yield (model)                  | at least 0.95 | 0.9986       | 0.9636     | 1.0000     |
| Model ladder top against transistors, mV (1)  | 2             | 0.0035       | 0.0001     | 0.0002     |
| Route violations, control (flow)              | 0             | 0            |            |            |
| Setup slack, slow and fast (flow), ns         | at least 0    | 292.8, 297.5 |            |            |
| Hold slack, slow and fast (flow), ns          | at least 0    | 1.157, 0.293 |            |            |

(1) Met as computed, but the comparison cannot fail yet (design review R31, open).
(2) With the control's kit cells extracted from their layouts and its routed wiring; en rises 20 ns after a rising
edge of clk, or at its worst phase, 30 ns before the falling edge that samples it (datasheet, section 5).

The converter's configuration and those of bg_core, bg_startup and ref_buf end SIGNOFF PASS, and every planted
fault is caught. The stretch rows of the ladder top's TC and line regulation are unmet and are listed in
`signoff/pending` with the cells not drawn yet and the CI run time, which is over its 30-minute aim since the
converter's benches simulate the routed control. The datasheet, doc/datasheet.rst, gives these figures with their
conditions, together with the ranges, timing, currents, areas, curves, the grid of 40 corners and the figures that
no row holds. Earlier runs, their times and the figures of earlier designs are kept in the layout notes
(doc/notes/layout.rst, section 8).

## 2 Ports

The top level `backuprailgauge` (cells/backuprailgauge.spice) has the ports listed in the following table.

| Port          | Direction | Function                                                                       |
|---------------|-----------|--------------------------------------------------------------------------------|
| vdd, vss      | supply    | 1.62 to 1.98 V                                                                 |
| vin           | input     | rail through a divider of about 100 kOhm                                       |
| clk           | input     | 1 MHz clock, free-running                                                      |
| rst_n         | input     | asynchronous reset, active low, released on the clock                          |
| en            | input     | a rise, sampled on the falling clock edge, starts one conversion               |
| range         | input     | 0 for the full range (0 to vtop), 1 for the fine range (vtop/2 to vtop)        |
| cont          | input     | 1 wakes the converter or keeps it awake, with a code at every clock edge       |
| code0 .. code3| output    | code, code0 the least significant bit                                          |
| range_q       | output    | range of the code shown                                                        |
| valid         | output    | low for half a clock period before and after every change of the code          |
| busy          | output    | high from cycle 0 until the edge after the last code                           |

A conversion takes six to seven clock periods from `en` to `valid`. The rules for en, range and cont, the way to
read a code on another clock and the timing at every digital pin are given in the datasheet (sections 2 and 4).

## 3 Cells and configurations

Each leaf block is one SPICE subcircuit in `cells/`, with the ports given in the following table. bg_core,
bg_startup and ref_buf are drawn by `layout/core.py` (gdstk), and their schematic sizes follow the drawing. The
other cells keep an estimate of their wiring as small capacitors.

| Cell       | Ports                                     | Drawn |
|------------|-------------------------------------------|-------|
| bg_core    | vdd vss vref amp pg ibias                 | yes   |
| bg_startup | vdd vss vref pg                           | yes   |
| ref_buf    | vdd vss en vin vout fb ibias vbn vbp      | yes   |
| ladder     | vdd vss vtop fine r1 .. r15               | no    |
| comp_p     | vdd vss vin vtap vbias clk q              | no    |
| comp_n     | vdd vss vin vtap vbias clk q              | no    |

The top level joins bg_core's OTA output `amp` to `pg` and ties ref_buf's feedback input `fb` to the ladder top as
a Kelvin sense. The loop and buffer benches break those two joins with a Tian probe, so they run unchanged on the
schematic and on the extracted netlist.

The sign-off configurations are given in the following table.

| Configuration                  | Kind   | Judges                                                                      |
|--------------------------------|--------|-----------------------------------------------------------------------------|
| signoff/backuprailgauge.toml   | models | every row of the converter, with the three drawn cells extracted            |
| signoff/bg_core.toml           | analog | bg_core's DRC, LVS, TC and reference value, and two planted layout faults   |
| signoff/bg_startup.toml        | analog | bg_startup's and bg_core's DRC and LVS, and start-up with both extracted    |
| signoff/ref_buf.toml           | analog | ref_buf's DRC, LVS and phase margin                                         |

A one-cell configuration extracts only the cells it lists, and the other drawn cells then run as bare schematics
without wiring capacitance. signoff/bg_startup.toml lists bg_core too, so that its start-up row runs with both
extracted, and adds the corner fs, 1.62 V, 70 C with R and C high. `signoff/outside/` holds four configurations
that CI does not read: the crossing corners, the grid of 40 corners inside the ranges, single conversions from
sleep with inputs a fraction of an LSB from the thresholds (these three recorded in the crossing corners record) and the
drift terms of the ladder top on the schematic.

## 4 Tools

The machine must provide the sign-off command `signoff`, ngspice, Yosys (with `read_slang`), Icarus Verilog,
Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` (with OpenROAD and OpenSTA), the sky130A kit under
`$PDK_ROOT`, and `/usr/bin/python3` with its venv module (Debian's python3-venv). `make` makes `build/venv` from
that Python, with the system's packages visible, installs pytest and gdstk from PyPI into it, and numpy where the
system has none. `make` puts the venv first on PATH, so the unit tests, the benches' post scripts and the command
benches run in it. `make plots` runs klayout's Python, `$PYTHON_EXE`, and `make curves` keeps matplotlib in a venv
of its own, `build/plotenv`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Rows
not met yet stand in `signoff/pending` with their reasons and make the verdict SIGNOFF OPEN.

## 5 Commands

Two commands cover a fresh clone, with nothing installed by hand.

```
make demo    # the whole-converter bench at tt, core extracted, about 21 CPU-minutes
make test    # unit tests, every configuration in signoff/ side by side, then signoff/pending (what CI runs)
```

Both first build what they need: the venv, the control's synthesised and routed netlists (`make logic`, which
runs the stock OpenROAD flow in about two CPU-minutes) and the drawn cells' GDS (`make layout`). `make demo` prints the whole bench's figures (code errors, enable to valid, vtop, currents and
energy). `make test` is the whole sign-off (its run times are in the layout notes, section 8.1) and ends non-zero
when a unit test or a configuration fails.

For daily work, `make quick` runs the unit tests and the buffer bench at tt into `build/quick`, and `make unit` the
unit tests alone. Like `signoff sim`, `make quick` ends non-zero when a row of its bench misses. One bench at one corner is run with
`signoff sim signoff/backuprailgauge.toml BENCH --corner tt --out build/NAME`.

The following targets are not run by CI.

| Target              | Does                                                                                 |
|---------------------|--------------------------------------------------------------------------------------|
| `make flow`         | places and routes the control with the stock OpenROAD flow into `build/flow`         |
| `make logic-routed` | the control's logic bench on the routed netlist that `make logic` writes             |
| `make plots`        | writes the layout views into doc/plots                                               |
| `make -j5 datasheet-runs`, `make curves` | makes the runs behind the datasheet's curves, then draws them and prints the figures it quotes |
| `make crossings`    | each block's shortest bench at the crossing corners                                  |
| `make grid`         | start-up from 0 V and after a dropout, loop, buffer, latch and tc at the 40 grid corners |
| `make codes5`       | the code centres with five mismatch samples at tt                                    |
| `make terms`        | the drift terms of the ladder top on the schematic                                   |
