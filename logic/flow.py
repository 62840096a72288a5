# ----------------------------------------------------------------------------
# flow.py   ctrl through the stock OpenROAD flow, timed per corner
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_INPUTS = ROOT / "logic" / "flow"
CONFIG = FLOW_INPUTS / "config.mk"
SDC = FLOW_INPUTS / "constraint.sdc"
STA_SCRIPT = FLOW_INPUTS / "sta.tcl"
PIN_SCRIPT = FLOW_INPUTS / "pins.tcl"

STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = ["slow", "fast"]
PIN_INPUTS = ["en", "range", "cont", "rst_n"]
PIN_OUTPUTS = ["code[0]", "code[1]", "code[2]", "code[3]", "valid", "busy", "range_q"]


class FlowError(Exception):
    pass


# ============================================================================
# Report parsing
# ============================================================================

def parse_worst_slack(text, side):
    """Worst slack in ns from OpenSTA's 'report_worst_slack -max|-min'."""
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is '{found[0]}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is {found[0]}: nothing is constrained")
    return value


def parse_route_violations(metrics_text, drc_text):
    """Detailed-route DRC count from the route metrics, checked against the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if drc_text.strip() and not listed:
        raise FlowError("the DRC report has text but no 'violation type:' entry")
    if listed != count:
        raise FlowError(f"route metrics give {count} violations but the DRC report lists {listed}")
    return count


DERATE_FLAGS = {"-cell_delay", "-net_delay", "-cell_check", "-data", "-clock",
                "-early", "-late", "-rise", "-fall"}


def parse_derate_pct(sdc_text):
    """Smallest design-wide early or late derate on cell and net delays, in %."""
    factors = {}
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if flags - DERATE_FLAGS:
            raise FlowError(f"unknown option in '{line.strip()}'")
        if len(values) > 1:
            continue  # on named objects, not design-wide
        if not values:
            raise FlowError(f"no factor in '{line.strip()}'")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"factor of '{line.strip()}' is not a number") from None
        sides = flags & {"-early", "-late"}
        if len(sides) != 1:
            raise FlowError(f"'{line.strip()}' names neither -early nor -late alone")
        side = sides.pop()
        kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-data", "-clock"} or {"-data", "-clock"}
        edges = flags & {"-rise", "-fall"} or {"-rise", "-fall"}
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[kind, path, edge, side] = factor

    if not factors:
        raise FlowError("no set_timing_derate found")

    # a delay without a derate of its own counts as 0 %
    margins = []
    for kind in ("-cell_delay", "-net_delay"):
        for path in ("-data", "-clock"):
            for edge in ("-rise", "-fall"):
                margins.append(100.0 * (1.0 - factors.get((kind, path, edge, "-early"), 1.0)))
                margins.append(100.0 * (factors.get((kind, path, edge, "-late"), 1.0) - 1.0))
    return round(min(margins), 6)


def parse_pin_timing(text):
    """Pin figures in ns from pins.tcl: setup and hold of each input, clock to
    output of each output, the shortest period and the narrowest high and low."""
    periods = re.findall(r"^pin_period (\S+)\s*$", text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"expected one pin_period line, found {len(periods)}")
    period = number(periods[0], "pin_period")

    slacks = {}
    for port, way, side, value in re.findall(r"^pin_slack (\S+) (from|to) (max|min) (\S+)\s*$", text, re.MULTILINE):
        if (port, side) in slacks:
            raise FlowError(f"two {side} slacks for {port}")
        if value == "none":
            raise FlowError(f"no {side} path {way} {port}")
        slacks[port, side] = number(value, f"{side} slack of {port}")

    figures = {}
    for port in PIN_INPUTS:
        for side in ("max", "min"):
            if (port, side) not in slacks:
                raise FlowError(f"no {side} slack from {port}")
        figures[port, "setup"] = period - slacks[port, "max"]
        figures[port, "hold"] = -slacks[port, "min"]
    for port in PIN_OUTPUTS:
        for side in ("max", "min"):
            if (port, side) not in slacks:
                raise FlowError(f"no {side} slack to {port}")
        figures[port, "output_max"] = period - slacks[port, "max"]
        figures[port, "output_min"] = slacks[port, "min"]

    minimum = re.findall(r"^clk period_min = (\S+) fmax = \S+\s*$", text, re.MULTILINE)
    if len(minimum) != 1:
        raise FlowError(f"expected one 'clk period_min' line, found {len(minimum)}")
    figures["clk", "period_min"] = number(minimum[0], "period_min")

    # each pulse report follows its marker: the narrow half's width less the slack
    blocks = re.split(r"^pin_pulse ", text, flags=re.MULTILINE)[1:]
    found = set()
    for block in blocks:
        head = block.split(None, 2)
        if len(head) < 2 or head[0] not in ("high", "low") or head[0] in found:
            raise FlowError(f"garbled pulse width marker 'pin_pulse {block[:30]}'")
        side = head[0]
        width = number(head[1], f"{side} pulse")
        # A pin's own polarity names its check, so a flop on the falling edge
        # reports a narrow low half of clk as its high pulse.
        labels = re.findall(r"required pulse width \((?:high|low)\)", block)
        slack = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if len(labels) != 1 or len(slack) != 1:
            raise FlowError(f"the {side} pulse width report holds no single check")
        figures["clk", f"{side}_min"] = width - number(slack[0], f"{side} pulse slack")
        found.add(side)
    if found != {"high", "low"}:
        raise FlowError(f"pulse width reports for {sorted(found) or 'neither half'}, expected high and low")
    return figures


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


PIN_ROWS = [
    ("en", "setup", "setup", max), ("en", "hold", "hold", max),
    ("range", "setup", "setup", max), ("range", "hold", "hold", max),
    ("cont", "setup", "setup", max), ("cont", "hold", "hold", max),
    ("rst_n", "setup", "recovery", max), ("rst_n", "hold", "removal", max),
    ("code[3:0]", "output_max", "clock to output, max", max),
    ("code[3:0]", "output_min", "clock to output, min", min),
    ("valid", "output_max", "clock to output, max", max), ("valid", "output_min", "clock to output, min", min),
    ("busy", "output_max", "clock to output, max", max), ("busy", "output_min", "clock to output, min", min),
    ("range_q", "output_max", "clock to output, max", max), ("range_q", "output_min", "clock to output, min", min),
    ("clk", "period_min", "period, min", max),
    ("clk", "high_min", "high time, min", max), ("clk", "low_min", "low time, min", max),
]


def pin_table(figures):
    """Rows of (pin, check, slow, fast); a bus takes its worst bit."""
    rows = []
    for pin, key, label, worst in PIN_ROWS:
        values = []
        for corner in CORNERS:
            if pin == "code[3:0]":
                values.append(worst(figures[corner][f"code[{bit}]", key] for bit in range(4)))
            else:
                values.append(figures[corner][pin, key])
        rows.append((pin, label, *values))
    return rows


# ============================================================================
# Running
# ============================================================================

def make(work, targets, log):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    return result.returncode


def flow_variables(work, names):
    command = ["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *[f"print-{name}" for name in names]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {result.stderr.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"the flow sets no {name}")
    return found


def tail(path, count=15):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-count:])
    except OSError:
        return "(no log)"


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}: {error.strerror}") from None


def run_flow(out):
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    for stage in STAGES:
        log = out / f"make_{stage}.log"
        if make(work, [stage], log) != 0:
            raise FlowError(f"flow step {stage} failed, see {log}:\n{tail(log)}")

    where = flow_variables(work, ["LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", "GDS_FINAL_FILE",
                                  "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(where["RESULTS_DIR"])
    final = [f"{where['LOG_DIR']}/6_report.log", str(results / "6_final.sdc"), where["GDS_FINAL_FILE"]]
    log = out / "make_final.log"
    if make(work, final, log) != 0:
        raise FlowError(f"flow step final report failed, see {log}:\n{tail(log)}")

    # 6_final.v leaves out the fill and tap cells; the netlist of the final
    # database holds every cell for the SPICE writer to sort.
    log = out / "make_verilog.log"
    if make(work, ["6_final.odb.v"], log) != 0:
        raise FlowError(f"writing the final database as Verilog failed, see {log}:\n{tail(log)}")
    for needed in ("6_final.def", "6_final.odb.v", Path(where["GDS_FINAL_FILE"]).name):
        if not (results / needed).is_file():
            raise FlowError(f"the flow wrote no {needed}")
    return where


def sta(script, environment, log):
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, env=environment)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed on {script.name}, see {log}:\n{tail(log)}")
    return result.stdout


def time_corner(out, where, corner):
    results = Path(where["RESULTS_DIR"])
    liberty = where[f"{corner.upper()}_LIB_FILES"].split()
    if len(liberty) != 1:
        raise FlowError(f"{corner} corner names {len(liberty)} Liberty files, expected one")
    folder = out / f"sta_{corner}"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, STA_OUT=str(folder), STA_LIBERTY=liberty[0],
                       STA_NETLIST=str(results / "6_final.v"), STA_SPEF=str(results / "6_final.spef"),
                       STA_SDC=str(SDC))
    for needed in ("6_final.v", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"the flow wrote no {needed}")
    report = sta(STA_SCRIPT, environment, folder / "sta.log")
    pins = sta(PIN_SCRIPT, environment, folder / "pins.log")
    return (parse_worst_slack(report, "max"),
            parse_worst_slack(report, "min"),
            parse_derate_pct(read(folder / "applied.sdc")),
            parse_pin_timing(pins))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--routed", type=Path, help="copy the routed netlist, every cell included, to this file, "
                        "and the flow's SPEF beside it with the suffix .spef")
    arguments = parser.parse_args()

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out = Path(signoff_dir) if signoff_dir else ROOT / "build" / "flow"
    out.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")

    where = run_flow(out)
    logs = Path(where["LOG_DIR"])
    reports = Path(where["REPORTS_DIR"])
    violations = parse_route_violations(read(logs / "5_2_route.json"),
                                        read(reports / "5_route_drc.rpt"))

    # The derate counts as what the flow's last SDC and each timing session hold.
    derates = [parse_derate_pct(read(Path(where["RESULTS_DIR"]) / "6_final.sdc"))]
    slacks = {}
    pins = {}
    for corner in CORNERS:
        setup, hold, derate, pins[corner] = time_corner(out, where, corner)
        slacks[corner] = (setup, hold)
        derates.append(derate)

    if arguments.routed:
        arguments.routed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(where["RESULTS_DIR"]) / "6_final.odb.v", arguments.routed)
        shutil.copyfile(Path(where["RESULTS_DIR"]) / "6_final.spef", arguments.routed.with_suffix(".spef"))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: slacks from OpenSTA on 6_final.v with the flow's OpenRCX SPEF (6_final.spef), "
          "one Liberty corner loaded at a time")
    print(f"note: flow and timing took {used.ru_utime + used.ru_stime:.0f} CPU-seconds")
    print("Pin timing in ns against the edge at the clk pin, with the SDC's transitions, loads and derate")
    print("and no clock uncertainty (OpenSTA, logic/flow/pins.tcl); en, cont and valid count from the falling edge")
    print(f"  {'pin':<10} {'check':<22} {'slow':>8} {'fast':>8}")
    for pin, check, slow, fast in pin_table(pins):
        print(f"  {pin:<10} {check:<22} {slow:8.3f} {fast:8.3f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derates):g}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}")
        sys.exit(1)
