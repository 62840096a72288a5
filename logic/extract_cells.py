#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extract_cells.py   the routed control with its cells and wires as drawn
# ----------------------------------------------------------------------------
# The kit's SPICE netlists of the standard cells carry no junction areas and no
# in-cell wiring, so a control simulated from them draws too little charge.
# This script extracts every cell that the routed control uses from the kit's
# own cell layout (Magic, capacitance only, every coupling kept), puts those
# subcircuits under names of their own, and adds each routed net's total
# capacitance from the flow's SPEF as one capacitor to vss.
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist_spice import kit_cells, net_names

KIT_PREFIX = "sky130_fd_sc_hd__"
# The extracted subcircuits' own prefix: the kit's name would be taken for the
# kit's SPICE netlist of the cell.
OWN_PREFIX = "hd_drawn__"


class ExtractError(Exception):
    pass


def read_control(path, top):
    """Header and instance lines of the top subcircuit, and the kit cells that it uses."""
    header = None
    body = []
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == top:
            header, inside = line, True
        elif words[0].lower() == ".ends" and inside:
            inside = False
        elif inside:
            if not words[0].lower().startswith("x"):
                raise ExtractError(f"{path}: '{line}' is not a cell instance")
            body.append(words)
    if header is None:
        raise ExtractError(f"{path} defines no subcircuit {top}")
    kinds = sorted({words[-1] for words in body})
    strange = [kind for kind in kinds if not kind.startswith(KIT_PREFIX)]
    if strange:
        raise ExtractError(f"{path}: cells outside the kit's library: {', '.join(strange)}")
    return header, body, kinds


def magic_script(cells, mag_dir, out_dir):
    lines = ["crashbackups stop", "drc off"]
    for cell in cells:
        lines += [
            f"load {mag_dir}/{cell}.mag",
            "select top cell",
            "expand",
            "extract do local",
            "extract no resistance",
            "extract all",
            "ext2spice hierarchy off",
            "ext2spice subcircuit top on",
            "ext2spice cthresh 0",
            f"ext2spice -o {out_dir}/{cell}.spice",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def run_magic(cells, pdk_root, work):
    work = work.resolve()
    mag_dir = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/mag"
    rcfile = Path(pdk_root) / "sky130A/libs.tech/magic/sky130A.magicrc"
    for needed in [rcfile] + [mag_dir / f"{cell}.mag" for cell in cells]:
        if not needed.is_file():
            raise ExtractError(f"{needed} is missing")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not installed")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = work / "extract.tcl"
    script.write_text(magic_script(cells, mag_dir, work))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=work, capture_output=True, text=True, timeout=600)
    (work / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"magic exited with {result.returncode}, see {work / 'extract.log'}")
    for cell in cells:
        if not (work / f"{cell}.spice").is_file():
            raise ExtractError(f"magic wrote no netlist of {cell}, see {work / 'extract.log'}")


def device_widths(lines):
    """Total width of each device model in a list of SPICE lines (any unit of w)."""
    widths = Counter()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        text = values.get("w")
        if text is None:
            raise ExtractError(f"device '{line}' has no width")
        number = re.fullmatch(r"([0-9.eE+-]+)(u?)", text)
        if not number:
            raise ExtractError(f"device '{line}' has a width '{text}' that is not read")
        # the kit writes 1e+06u for 1 um, Magic writes 1; both are microns
        widths[model] += float(number.group(1)) * (1e-6 if number.group(2) else 1.0)
    return widths


def kit_bodies(path, cells):
    bodies = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1] if words[1] in cells else None
            if current:
                bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current].append(line)
    return bodies


def drawn_cell(cell, text, order, kit_body):
    """The extracted subcircuit under its own name with the kit's port order, checked against the kit."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    header = [line for line in joined if line.split()[0].lower() == ".subckt"]
    if len(header) != 1 or header[0].split()[1] != cell:
        raise ExtractError(f"the extracted netlist of {cell} has no subcircuit of that name")
    ports = header[0].split()[2:]
    if sorted(ports) != sorted(order):
        raise ExtractError(f"{cell}: extracted ports {ports} differ from the kit's {order}")
    body = [line for line in joined if line.split()[0].lower() not in (".subckt", ".ends", ".end")]
    for line in body:
        if line.split()[0][0].upper() not in "XC":
            raise ExtractError(f"{cell}: extracted line '{line}' is neither a device nor a capacitor")

    drawn, kit = device_widths(body), device_widths(kit_body)
    if set(drawn) != set(kit) or any(abs(drawn[m] - kit[m]) > 0.01 * kit[m] for m in kit):
        raise ExtractError(f"{cell}: extracted device widths {dict(drawn)} differ from the kit's {dict(kit)}")
    # Magic lists the capacitors, and the two nodes of each, in no fixed order:
    # put the nodes of each in order, sort them, and leave out the empty ones
    devices = [line for line in body if line[0].upper() == "X"]
    couplings = sorted((*sorted(words[1:3]), words[3]) for words in (line.split() for line in body)
                       if words[0][0].upper() == "C" and float(words[3].rstrip("f")) != 0)
    if any(not value.endswith("f") for _, _, value in couplings):
        raise ExtractError(f"{cell}: a capacitor is not given in femtofarads")
    capacitors = [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(couplings)]
    name = OWN_PREFIX + cell[len(KIT_PREFIX):]
    return name, [f".subckt {name} " + " ".join(order)] + devices + capacitors + [f".ends {name}"]


def spef_capacitances(path):
    """Total capacitance in farads of every net of a SPEF file, by its unescaped name."""
    text = Path(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit:
        raise ExtractError(f"{path} has no *C_UNIT line")
    scale = float(unit.group(1)) * {"PF": 1e-12, "FF": 1e-15, "F": 1.0}.get(unit.group(2).upper(), 0)
    if scale == 0:
        raise ExtractError(f"{path}: capacitance unit {unit.group(2)} is not read")
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*[A-Z])", text, re.MULTILINE | re.DOTALL)
    if block:
        for line in block.group(1).splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
    nets = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(key, key).replace("\\", "")
        nets[name] = float(total) * scale
    if not nets:
        raise ExtractError(f"{path} holds no *D_NET")
    return nets


def spice_net_names(json_path, top):
    """SPICE name, as logic/netlist_spice.py writes it, of every Verilog net bit name."""
    module = json.loads(Path(json_path).read_text())["modules"][top]
    names, _ = net_names(module)
    verilog = {}
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        for index, bit in enumerate(port["bits"]):
            verilog[f"{name}[{index + offset}]" if len(port["bits"]) > 1 else name] = names[bit]
    for name, info in module["netnames"].items():
        clean = name.lstrip("\\")
        offset = info.get("offset", 0)
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                key = f"{clean}[{index + offset}]" if len(info["bits"]) > 1 else clean
                verilog.setdefault(key, names[bit])
    return verilog


def number(value):
    return f"{value * 1e15:.4g}f"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spice", help="the routed control on the kit's cells (logic/netlist_spice.py)")
    parser.add_argument("json", help="the Yosys JSON that it was written from")
    parser.add_argument("spef", help="the flow's SPEF of the routed control")
    parser.add_argument("out")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--work", type=Path, help="Magic's folder (default: beside out)")
    arguments = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT", "")
    kit = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    work = arguments.work or Path(arguments.out).parent / "drawn_cells"
    try:
        header, body, kinds = read_control(arguments.spice, arguments.top)
        orders, _ = kit_cells(kit)
        run_magic(kinds, pdk_root, work)
        kit_lines = kit_bodies(kit, set(kinds))
        cells = {}
        lines_out = []
        for kind in kinds:
            name, lines = drawn_cell(kind, (work / f"{kind}.spice").read_text(), orders[kind], kit_lines[kind])
            cells[kind] = name
            lines_out += lines
        nets = spef_capacitances(arguments.spef)
        verilog = spice_net_names(arguments.json, arguments.top)
        used = {word for words in body for word in words[1:-1]}
        wires = []
        for net, value in sorted(nets.items()):
            spice = verilog.get(net)
            if spice is None:
                raise ExtractError(f"SPEF net {net} is not a net of {arguments.json}")
            if spice not in used:
                raise ExtractError(f"SPEF net {net} ({spice}) reaches no cell of {arguments.spice}")
            wires.append((spice, value))
    except (OSError, ValueError, KeyError, subprocess.TimeoutExpired, ExtractError) as error:
        sys.exit(f"extract_cells: {error}")

    with open(arguments.out, "w") as handle:
        handle.write(f"* generated by logic/extract_cells.py from {os.path.basename(arguments.spice)}, "
                     f"{os.path.basename(arguments.spef)} and the kit's cell layouts\n")
        handle.write(f"* {len(kinds)} kit cells extracted by Magic with their junction areas and in-cell "
                     f"capacitance; each routed net's SPEF total as a capacitor to vss\n")
        handle.write(header + "\n")
        for words in body:
            handle.write(" ".join(words[:-1] + [cells[words[-1]]]) + "\n")
        for index, (net, value) in enumerate(wires):
            handle.write(f"cwire{index} {net} vss {number(value)}\n")
        handle.write(f".ends {arguments.top}\n\n")
        handle.write("\n".join(lines_out) + "\n")
    total = sum(value for _, value in wires)
    print(f"extract_cells: {arguments.out}: {len(body)} cells of {len(kinds)} kinds, "
          f"{len(wires)} nets carrying {total * 1e12:.3f} pF of wiring")


if __name__ == "__main__":
    main()
