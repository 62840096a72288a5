#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_bench.py   Icarus runs of the ctrl testbenches
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
DESIGNS = {
    "rtl":   os.path.join(ROOT, "rtl/ctrl.sv"),
    "gates": os.path.join(ROOT, "build/logic/ctrl_synth.v"),
}
BENCHES = {
    "tb_ctrl":  "failures",
    "tb_reset": "unknown_outputs",
}


def figure(text, name):
    """The one value printed as 'name = N'; anything else is an error."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def simulate(bench, design, work):
    image = os.path.join(work, f"{bench}.vvp")
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", image, "-s", bench,
         os.path.join(ROOT, "logic", f"{bench}.sv"), design,
         os.path.join(KIT_VERILOG, "primitives.v"), os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench} with {os.path.basename(design)}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=work, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed on {bench}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def designs(choices):
    """{label: path} from LABEL=PATH choices, or the RTL and the synthesised netlist when none is given."""
    if not choices:
        return dict(DESIGNS)
    chosen = {}
    for choice in choices:
        label, equals, path = choice.partition("=")
        if not equals or not label or not path:
            raise ValueError(f"'{choice}' is not LABEL=PATH")
        if label in chosen:
            raise ValueError(f"the design {label} is given twice")
        chosen[label] = path if os.path.isabs(path) else os.path.join(ROOT, path)
    return chosen


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--design", action="append", default=[], metavar="LABEL=PATH",
                        help="a netlist of ctrl to run instead of the RTL and the synthesised one")
    arguments = parser.parse_args()
    hint = "" if arguments.design else "; run make first"
    totals = {name: 0 for name in BENCHES.values()}
    try:
        for label, design in designs(arguments.design).items():
            if not os.path.exists(design):
                raise RuntimeError(f"{design} is missing{hint}")
            with tempfile.TemporaryDirectory() as work:
                for bench, name in BENCHES.items():
                    output = simulate(bench, design, work)
                    for line in output.splitlines():
                        if line.startswith(("FAIL", "UNKNOWN", "miss:", "reader", "sweep cases")):
                            print(f"{label}: {line}")
                    value = figure(output, name)
                    print(f"{label} {name}: {value}")
                    totals[name] += value
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        sys.exit(f"run_bench: {error}")
    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
