# ----------------------------------------------------------------------------
# test_netlists.py   cells are kit transistors with their planned ports
# ----------------------------------------------------------------------------
import os
import re
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

PORTS = {
    "bg_core":    "vdd vss vref amp pg ibias",
    "bg_startup": "vdd vss vref pg",
    "ref_buf":    "vdd vss en vin vout fb ibias vbn vbp",
    "ladder":     "vdd vss vtop fine " + " ".join(f"r{k}" for k in range(1, 16)),
    "comp_p":     "vdd vss vin vtap vbias clk q",
    "comp_n":     "vdd vss vin vtap vbias clk q",
}
TOP_PORTS = "vdd vss vin clk rst_n en range cont code0 code1 code2 code3 range_q valid busy"
KIT_DEVICE = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt|res_high_po_\w+|"
                        r"res_xhigh_po_\w+|pnp_05v5_W3p40L3p40|cap_mim_m3_1)$")
OWN_CELLS = set(PORTS) | {"comp_bank", "backuprailgauge", "ctrl"}


def logical_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"[$;]", raw)[0].rstrip()
            if not line or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def subcircuits(path):
    found = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": " ".join(words[2:]), "body": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["body"].append(words)
    return found


def config():
    with open(os.path.join(ROOT, "signoff/backuprailgauge.toml"), "rb") as handle:
        own = tomllib.load(handle)
    with open(os.path.join(ROOT, own["include"]), "rb") as handle:
        return own, tomllib.load(handle)


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_has_its_ports_and_only_kit_devices(cell):
    cells = subcircuits(os.path.join(ROOT, "cells", f"{cell}.spice"))
    assert list(cells) == [cell]
    assert cells[cell]["ports"] == PORTS[cell]
    transistors = 0
    for words in cells[cell]["body"]:
        name = words[0].lower()
        if name.startswith("x"):
            model = [w for w in words[1:] if "=" not in w][-1]
            assert KIT_DEVICE.match(model), f"{cell}: {words[0]} is a {model}"
            assert not any(w.lower().startswith("m=") for w in words), f"{cell}: {words[0]} carries m="
            if "fet" in model:
                transistors += 1
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert any(w.startswith(key) for w in words), f"{cell}: {words[0]} has no {key}"
        else:
            # the only ideal elements allowed are the marked wire-load capacitors
            assert name.startswith("cw"), f"{cell}: {words[0]} is not a kit device"
    assert transistors > 0


def test_top_level_wires_every_block():
    cells = subcircuits(os.path.join(ROOT, "cells/backuprailgauge.spice"))
    assert cells["backuprailgauge"]["ports"] == TOP_PORTS
    used = set()
    for name in ("backuprailgauge", "comp_bank"):
        for words in cells[name]["body"]:
            if words[0].lower().startswith("x"):
                used.add(words[-1])
    assert used == {"bg_core", "bg_startup", "ref_buf", "ladder", "comp_bank", "comp_p", "comp_n", "ctrl"}
    bank = [w[-1] for w in cells["comp_bank"]["body"] if w[0].lower().startswith("x")]
    assert bank == ["comp_p"] * 8 + ["comp_n"] * 7


def test_configuration_lists_the_leaf_cells_and_the_three_corners():
    own, locked = config()
    assert sorted(own["library"]["cells"]) == sorted(PORTS)
    corners = {c["name"]: c for c in locked["corner"]}
    assert set(corners) == {"tt", "ss_cold", "ff_hot"}
    assert (corners["ss_cold"]["process"], corners["ss_cold"]["vdd"], corners["ss_cold"]["temp"]) == ("ss", 1.62, 0)
    assert (corners["ff_hot"]["process"], corners["ff_hot"]["vdd"], corners["ff_hot"]["temp"]) == ("ff", 1.98, 70)


def test_every_bench_deck_feeds_the_corner_supply_and_no_models():
    own, _ = config()
    for bench in own["bench"]:
        if "deck" not in bench:
            continue
        text = open(os.path.join(ROOT, bench["deck"])).read()
        assert "{vdd}" in text, f"{bench['name']} does not take the corner's supply"
        assert not re.search(r"^\s*\.lib\b", text, re.MULTILINE), f"{bench['name']} loads its own models"
        for words in (line.split() for line in logical_lines(os.path.join(ROOT, bench["deck"]))):
            if words[0].lower() == ".subckt":
                assert words[1] not in OWN_CELLS, f"{bench['name']} carries its own copy of {words[1]}"
