#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_spice.py   Yosys JSON netlist to a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from collections import Counter

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    """Port order and device count of every subcircuit in the kit's SPICE."""
    orders = {}
    devices = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith(("*", "+")):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                orders[current] = [w for w in words[2:] if "=" not in w]
                devices[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and not keyword.startswith("."):
                devices[current] += 1
    return orders, devices


def kit_directions(path):
    """Input and output pins of every module in the kit's blackbox Verilog."""
    directions = {}
    module = None
    with open(path) as handle:
        for line in handle:
            words = line.replace("(", " ").replace(";", " ").replace(",", " ").split()
            if words[:1] == ["module"]:
                module = words[1]
                directions.setdefault(module, {"input": set(), "output": set()})
            elif words[:1] in (["input"], ["output"]) and module:
                directions[module][words[0]].update(words[1:])
    return directions


def subckt_ports(path, top):
    """Ports of one subcircuit of a SPICE file, supplies included."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == top:
                return words[2:]
    raise ValueError(f"{path} defines no subcircuit {top}")


def flat_name(name, index, width, offset):
    # q[3] becomes q3, so every net is a plain SPICE name
    if width == 1:
        return re.sub(r"\[(\d+)\]$", r"\1", name)
    return f"{name}{index + offset}"


def net_names(module):
    names = {}
    ports = []
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        bits = port["bits"]
        order = range(len(bits) - 1, -1, -1) if port.get("upto", 0) == 0 else range(len(bits))
        for index in order:
            bit = bits[index]
            if not isinstance(bit, int):
                raise ValueError(f"port {name} has a constant bit")
            net = flat_name(name, index, len(bits), offset)
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {net} share one net; buffer one of them")
            names[bit] = net
            ports.append(net)

    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n_{clean}_{index}" if len(info["bits"]) > 1 else f"n_{clean}"
    return names, ports


def convert(netlist, top, orders, outputs, devices=None, order=None):
    """SPICE lines of the top module, its ports, and the cells dropped by rule.

    With devices (the kit's device count of each cell), a cell whose kit
    subcircuit holds no device and has supply pins alone (fill and tap cells)
    is dropped and counted. With order, the ports follow that list exactly.
    """
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"module {top} is not in the netlist")
    names, ports = net_names(module)

    if order is not None:
        if sorted(order) != sorted(ports):
            missing = sorted(set(order) - set(ports))
            extra = sorted(set(ports) - set(order))
            raise ValueError(f"ports differ from the reference: missing {missing}, extra {extra}")
        ports = list(order)

    lines = [f".subckt {top} vdd vss " + " ".join(ports)]
    dropped = Counter()
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise ValueError(f"cell {instance} is a {kind}, which the kit's SPICE does not define")
        if devices is not None and devices.get(kind) == 0:
            if any(pin not in SUPPLIES for pin in orders[kind]) or cell["connections"]:
                raise ValueError(f"cell {instance} ({kind}) has signal pins but no devices")
            dropped[kind] += 1
            continue
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits and pin in outputs.get(kind, ()):
                pins.append(f"open_{index}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise ValueError(f"cell {instance} ({kind}) pin {pin} is unconnected or constant")
            pins.append(names[bits[0]])
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top}")
    return lines, ports, dropped


def clock_cells(netlist, top, clock, directions):
    """Cells with an input on the clock net or on the buffers and inverters it drives.

    A cell with one input and one output passes the clock on; every other cell
    it reaches (a register or a clock gate) ends the trace.
    """
    module = netlist["modules"].get(top)
    if module is None:
        raise ValueError(f"module {top} is not in the netlist")
    port = module["ports"].get(clock)
    if port is None or len(port["bits"]) != 1:
        raise ValueError(f"{top} has no one-bit port {clock}")

    readers = {}
    for instance, cell in module["cells"].items():
        kind = directions.get(cell["type"])
        if kind is None:
            raise ValueError(f"cell {instance} is a {cell['type']}, whose pins are unknown")
        for pin in kind["input"]:
            for bit in cell["connections"].get(pin, []):
                readers.setdefault(bit, []).append(instance)

    found = {}
    nets = [port["bits"][0]]
    while nets:
        net = nets.pop()
        for instance in readers.get(net, []):
            if instance in found:
                continue
            cell = module["cells"][instance]
            found[instance] = cell["type"]
            kind = directions[cell["type"]]
            if len(kind["input"]) == 1 and len(kind["output"]) == 1:
                nets.extend(cell["connections"].get(next(iter(kind["output"])), []))
    return found


def summary(counts):
    return ", ".join(f"{number} {kind}" for kind, number in sorted(counts.items()))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="ctrl")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--blackbox", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                        "sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v"))
    parser.add_argument("--ports-like", help="SPICE file whose subcircuit of the same name sets the port order")
    parser.add_argument("--clock", help="print the cells on this clock port's net and its buffers")
    arguments = parser.parse_args()

    try:
        with open(arguments.json) as handle:
            netlist = json.load(handle)
        orders, devices = kit_cells(arguments.kit)
        directions = kit_directions(arguments.blackbox)
        order = None
        if arguments.ports_like:
            order = subckt_ports(arguments.ports_like, arguments.top)
            if order[:2] != ["vdd", "vss"]:
                raise ValueError(f"{arguments.ports_like}: {arguments.top} does not start with vdd vss")
            order = order[2:]
        lines, ports, dropped = convert(netlist, arguments.top, orders,
                                        {module: pins["output"] for module, pins in directions.items()},
                                        devices, order)
        clocked = clock_cells(netlist, arguments.top, arguments.clock, directions) if arguments.clock else None
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"netlist_spice: {error}")

    with open(arguments.spice, "w") as handle:
        handle.write(f"* generated by logic/netlist_spice.py from {os.path.basename(arguments.json)}\n")
        if dropped:
            handle.write(f"* dropped, no devices in the kit's SPICE: {summary(dropped)}\n")
        handle.write("\n".join(lines) + "\n")

    kept = len(lines) - 2
    print(f"netlist_spice: {arguments.spice}: {kept} cells written, {sum(dropped.values())} dropped "
          f"for having no devices{': ' + summary(dropped) if dropped else ''}")
    if clocked is not None:
        print(f"netlist_spice: {len(clocked)} cells on {arguments.clock} and its buffers: "
              f"{summary(Counter(clocked.values()))}")


if __name__ == "__main__":
    main()
