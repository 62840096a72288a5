# ----------------------------------------------------------------------------
# test_logic_tools.py   SPICE writer and testbench figure reader
# ----------------------------------------------------------------------------
import json
import os
import subprocess
import sys

import pytest

import netlist_spice
import run_bench

ORDERS = {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
          "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
          "sky130_fd_sc_hd__fill_1": ["VGND", "VNB", "VPB", "VPWR"],
          "sky130_fd_sc_hd__tapvpwrvgnd_1": ["VGND", "VPWR"],
          "sky130_fd_sc_hd__decap_3": ["VGND", "VNB", "VPB", "VPWR"],
          "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
          "sky130_fd_sc_hd__dlclkp_1": ["CLK", "GATE", "VGND", "VNB", "VPB", "VPWR", "GCLK"],
          "sky130_fd_sc_hd__clkbuf_2": ["A", "VGND", "VNB", "VPB", "VPWR", "X"]}
OUTPUTS = {"sky130_fd_sc_hd__inv_1": {"Y"}, "sky130_fd_sc_hd__conb_1": {"HI", "LO"}}
DEVICES = {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__conb_1": 2, "sky130_fd_sc_hd__fill_1": 0,
           "sky130_fd_sc_hd__tapvpwrvgnd_1": 0, "sky130_fd_sc_hd__decap_3": 2}
DIRECTIONS = {"sky130_fd_sc_hd__dfrtp_1": {"input": {"CLK", "D", "RESET_B"}, "output": {"Q"}},
              "sky130_fd_sc_hd__dlclkp_1": {"input": {"CLK", "GATE"}, "output": {"GCLK"}},
              "sky130_fd_sc_hd__clkbuf_2": {"input": {"A"}, "output": {"X"}},
              "sky130_fd_sc_hd__inv_1": {"input": {"A"}, "output": {"Y"}}}


def netlist(cells):
    return {"modules": {"ctrl": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "q[1]": {"direction": "output", "bits": [3]},
                  "q[2]": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2]}, "q[1]": {"bits": [3]}, "q[2]": {"bits": [4]}},
        "cells": cells}}}


def test_pins_follow_the_kit_order_and_supplies():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}},
             "u2": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [4]}}}
    lines, ports, dropped = netlist_spice.convert(netlist(cells), "ctrl", ORDERS, OUTPUTS)
    assert ports == ["a", "q1", "q2"]
    assert not dropped
    assert lines[0] == ".subckt ctrl vdd vss a q1 q2"
    assert lines[1] == "x0 a vss vss vdd vdd q1 sky130_fd_sc_hd__inv_1"
    assert lines[2] == "x1 vss vss vdd vdd q2 open_1_lo sky130_fd_sc_hd__conb_1"
    assert lines[-1] == ".ends ctrl"


def test_unknown_cell_or_open_input_fails():
    with pytest.raises(ValueError):
        netlist_spice.convert(netlist({"u1": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}),
                              "ctrl", ORDERS, OUTPUTS)
    with pytest.raises(ValueError):
        netlist_spice.convert(netlist({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}}),
                              "ctrl", ORDERS, OUTPUTS)
    with pytest.raises(ValueError):
        netlist_spice.convert(netlist({}), "other", ORDERS, OUTPUTS)


def test_cells_without_devices_are_dropped_and_counted():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}},
             "u2": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [4]}},
             "fill_a": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}},
             "fill_b": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}},
             "tap": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}},
             "decap": {"type": "sky130_fd_sc_hd__decap_3", "connections": {}}}
    lines, _, dropped = netlist_spice.convert(netlist(cells), "ctrl", ORDERS, OUTPUTS, DEVICES)
    assert dropped == {"sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    # the decap holds devices, so it stays, on the supplies alone
    assert lines[1] == "x0 vss vss vdd vdd sky130_fd_sc_hd__decap_3"
    assert [line.split()[-1] for line in lines[2:-1]] == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__conb_1"]


def test_a_cell_without_devices_or_count_is_refused():
    wired = {"fill": {"type": "sky130_fd_sc_hd__fill_1", "connections": {"VPWR": [2]}}}
    with pytest.raises(ValueError):
        netlist_spice.convert(netlist(wired), "ctrl", ORDERS, OUTPUTS, DEVICES)
    signal = dict(ORDERS, sky130_fd_sc_hd__probe_1=["A", "VGND", "VPWR"])
    probe = {"p": {"type": "sky130_fd_sc_hd__probe_1", "connections": {"A": [2]}}}
    with pytest.raises(ValueError):
        netlist_spice.convert(netlist(probe), "ctrl", signal, OUTPUTS, dict(DEVICES, sky130_fd_sc_hd__probe_1=0))


def test_ports_follow_the_reference_order():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}}
    lines, ports, _ = netlist_spice.convert(netlist(cells), "ctrl", ORDERS, OUTPUTS, DEVICES,
                                            order=["q2", "a", "q1"])
    assert ports == ["q2", "a", "q1"]
    assert lines[0] == ".subckt ctrl vdd vss q2 a q1"
    for order in (["a", "q1"], ["a", "q1", "q2", "q3"], ["a", "q1", "q9"]):
        with pytest.raises(ValueError):
            netlist_spice.convert(netlist(cells), "ctrl", ORDERS, OUTPUTS, DEVICES, order=order)


def test_an_output_left_open_by_the_router_is_named():
    cells = {"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": []}}}
    lines, _, _ = netlist_spice.convert(netlist(cells), "ctrl", ORDERS, OUTPUTS, DEVICES)
    assert lines[1] == "x0 a vss vss vdd vdd open_0_y sky130_fd_sc_hd__inv_1"


def test_clock_cells_run_through_buffers_and_stop_at_sinks():
    cells = {"root": {"type": "sky130_fd_sc_hd__clkbuf_2", "connections": {"A": [2], "X": [10]}},
             "sync": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [10], "D": [3], "RESET_B": [3], "Q": [11]}},
             "gate": {"type": "sky130_fd_sc_hd__dlclkp_1", "connections": {"CLK": [10], "GATE": [11], "GCLK": [12]}},
             "leaf": {"type": "sky130_fd_sc_hd__clkbuf_2", "connections": {"A": [12], "X": [13]}},
             "core": {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [13], "D": [11], "RESET_B": [3], "Q": [4]}},
             "data": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [11], "Y": [14]}}}
    found = netlist_spice.clock_cells(netlist(cells), "ctrl", "a", DIRECTIONS)
    assert sorted(found) == ["gate", "root", "sync"]
    with pytest.raises(ValueError):
        netlist_spice.clock_cells(netlist(cells), "ctrl", "clk", DIRECTIONS)


def test_kit_files_are_read(tmp_path):
    spice = tmp_path / "kit.spice"
    spice.write_text(".subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR\n.ends\n"
                     ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n* comment\n"
                     "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                     "+ ad=0.1\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    orders, devices = netlist_spice.kit_cells(spice)
    assert orders["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert devices == {"sky130_fd_sc_hd__fill_1": 0, "sky130_fd_sc_hd__inv_1": 2}
    verilog = tmp_path / "kit.v"
    verilog.write_text("module sky130_fd_sc_hd__dlclkp_1 (\n    GCLK,\n    GATE,\n    CLK\n);\n"
                       "    output GCLK;\n    input  GATE;\n    input  CLK ;\nendmodule\n")
    assert netlist_spice.kit_directions(verilog) == {
        "sky130_fd_sc_hd__dlclkp_1": {"input": {"GATE", "CLK"}, "output": {"GCLK"}}}
    reference = tmp_path / "ctrl.spice"
    reference.write_text("* title\n.subckt ctrl vdd vss a q1 q2\n.ends ctrl\n")
    assert netlist_spice.subckt_ports(reference, "ctrl") == ["vdd", "vss", "a", "q1", "q2"]
    with pytest.raises(ValueError):
        netlist_spice.subckt_ports(reference, "other")


def test_routed_control_has_one_buffer_on_the_free_running_clock():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    with open(os.path.join(root, "build/logic/ctrl_routed.json")) as handle:
        routed = json.load(handle)
    directions = netlist_spice.kit_directions(os.path.join(kit, "sky130_fd_sc_hd__blackbox.v"))
    found = netlist_spice.clock_cells(routed, "ctrl", "clk", directions)
    buffers = [name for name, kind in found.items()
               if len(directions[kind]["input"]) == 1 and len(directions[kind]["output"]) == 1]
    assert len(buffers) == 1, f"buffers on clk: {sorted(buffers)}"


def test_figure_reads_one_line_and_refuses_the_rest():
    assert run_bench.figure("x\nfailures = 3\n", "failures") == 3
    for text in ["", "failures = 1\nfailures = 2\n", "failures = x\n", "failures: 0\n"]:
        with pytest.raises(ValueError):
            run_bench.figure(text, "failures")


def test_designs_default_to_the_rtl_and_the_synthesised_netlist():
    assert run_bench.designs([]) == run_bench.DESIGNS
    assert run_bench.designs([]) is not run_bench.DESIGNS


def test_designs_from_label_and_path():
    chosen = run_bench.designs(["routed=build/logic/ctrl_routed.v", "other=/tmp/ctrl.v"])
    assert list(chosen) == ["routed", "other"]
    assert chosen["routed"] == os.path.join(run_bench.ROOT, "build/logic/ctrl_routed.v")
    assert chosen["other"] == "/tmp/ctrl.v"


@pytest.mark.parametrize("choices", [["routed"], ["=x.v"], ["routed="], ["a=x.v", "a=y.v"]])
def test_designs_refuse_a_garbled_or_repeated_choice(choices):
    with pytest.raises(ValueError):
        run_bench.designs(choices)


def test_a_missing_netlist_fails_before_any_simulation(tmp_path):
    missing = tmp_path / "ctrl_routed.v"
    done = subprocess.run([sys.executable, os.path.join(run_bench.ROOT, "logic", "run_bench.py"),
                           "--design", f"routed={missing}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr and "failures =" not in done.stdout
