# ----------------------------------------------------------------------------
# test_extract_cells.py   the control's drawn-cell netlist, from made-up text
# ----------------------------------------------------------------------------
import json

import pytest

import extract_cells
from extract_cells import ExtractError

KIT_INV = ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
           "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"]
ORDER = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
DRAWN_INV = """* SPICE3 file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 VGND VPWR Y A VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPWR 0.12759f
C1 VGND A 0
C2 A VPB 0.04506f
.ends
"""


def test_drawn_cell_takes_the_kit_order_and_its_own_name():
    name, lines = extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", DRAWN_INV, ORDER, KIT_INV)
    assert name == "hd_drawn__inv_1"
    assert lines[0] == ".subckt hd_drawn__inv_1 A VGND VNB VPB VPWR Y"
    assert lines[-1] == ".ends hd_drawn__inv_1"
    # junction areas kept, the empty capacitor left out, the rest sorted
    assert "ad=0.169" in lines[1]
    assert lines[3:5] == ["C0 A VPB 0.04506f", "C1 VPWR Y 0.12759f"]


def test_capacitors_come_out_alike_in_any_order_or_orientation():
    turned = DRAWN_INV.replace("C0 Y VPWR 0.12759f", "C0 VPWR Y 0.12759f").replace("C2 A VPB", "C2 VPB A")
    lines = DRAWN_INV.splitlines()
    shuffled = "\n".join(lines[:5] + [lines[7], lines[5], lines[6]] + lines[8:]) + "\n"
    first = extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", DRAWN_INV, ORDER, KIT_INV)
    for text in (turned, shuffled):
        assert extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", text, ORDER, KIT_INV) == first


def test_drawn_cell_with_other_ports_or_devices_fails():
    with pytest.raises(ExtractError):
        extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", DRAWN_INV, ORDER[:-1] + ["Z"], KIT_INV)
    wider = [KIT_INV[0].replace("650000u", "700000u"), KIT_INV[1]]
    with pytest.raises(ExtractError):
        extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", DRAWN_INV, ORDER, wider)
    with pytest.raises(ExtractError):
        extract_cells.drawn_cell("sky130_fd_sc_hd__inv_2", DRAWN_INV, ORDER, KIT_INV)


def test_a_line_that_is_neither_device_nor_capacitor_fails():
    text = DRAWN_INV.replace("C0 Y VPWR", "R0 Y VPWR")
    with pytest.raises(ExtractError):
        extract_cells.drawn_cell("sky130_fd_sc_hd__inv_1", text, ORDER, KIT_INV)


SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 _000_
*2 step\\[2\\]
*3 code[0]

*PORTS
*D_NET *1 0.002
*D_NET *2 0.0005
*D_NET *3 0.001
"""


def test_spef_totals_are_read_by_name(tmp_path):
    path = tmp_path / "c.spef"
    path.write_text(SPEF)
    nets = extract_cells.spef_capacitances(path)
    assert nets == pytest.approx({"_000_": 2e-15, "step[2]": 0.5e-15, "code[0]": 1e-15})


def test_spef_without_unit_or_nets_fails(tmp_path):
    path = tmp_path / "c.spef"
    path.write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(ExtractError):
        extract_cells.spef_capacitances(path)
    path.write_text("*C_UNIT 1 PF\n*NAME_MAP\n*1 a\n")
    with pytest.raises(ExtractError):
        extract_cells.spef_capacitances(path)


def test_verilog_names_map_to_the_spice_writer_s(tmp_path):
    module = {"ports": {"code": {"direction": "output", "bits": [2, 3]}, "clk": {"direction": "input", "bits": [4]}},
              "netnames": {"\\step[2]": {"bits": [5]}, "_000_": {"bits": [6], "hide_name": 0},
                           "code": {"bits": [2, 3]}}, "cells": {}}
    path = tmp_path / "n.json"
    path.write_text(json.dumps({"modules": {"ctrl": module}}))
    names = extract_cells.spice_net_names(path, "ctrl")
    assert names["code[0]"] == "code0" and names["code[1]"] == "code1"
    assert names["clk"] == "clk"
    assert names["step[2]"] == "n_step_2_"
    assert names["_000_"] == "n__000_"


def test_control_outside_the_kit_fails(tmp_path):
    path = tmp_path / "ctrl.spice"
    path.write_text(".subckt ctrl vdd vss a y\nx1 a vss vss vdd vdd y my_inv\n.ends ctrl\n")
    with pytest.raises(ExtractError):
        extract_cells.read_control(path, "ctrl")
