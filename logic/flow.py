# ----------------------------------------------------------------------------
# flow.py   ctrl through the stock OpenROAD flow, timed per corner
# ----------------------------------------------------------------------------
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

STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = ["slow", "fast"]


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

    where = flow_variables(work, ["LOG_DIR", "RESULTS_DIR", "REPORTS_DIR",
                                  "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(where["RESULTS_DIR"])
    final = [f"{where['LOG_DIR']}/6_report.log", str(results / "6_final.sdc")]
    log = out / "make_final.log"
    if make(work, final, log) != 0:
        raise FlowError(f"flow step final report failed, see {log}:\n{tail(log)}")
    return where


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
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                            capture_output=True, text=True, env=environment)
    log = folder / "sta.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}:\n{tail(log)}")
    return (parse_worst_slack(result.stdout, "max"),
            parse_worst_slack(result.stdout, "min"),
            parse_derate_pct(read(folder / "applied.sdc")))


def main():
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
    for corner in CORNERS:
        setup, hold, derate = time_corner(out, where, corner)
        slacks[corner] = (setup, hold)
        derates.append(derate)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("note: slacks from OpenSTA on 6_final.v with the flow's OpenRCX SPEF (6_final.spef), "
          "one Liberty corner loaded at a time")
    print(f"note: flow and timing took {used.ru_utime + used.ru_stime:.0f} CPU-seconds")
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
