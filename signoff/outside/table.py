#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# table.py   crossing figures of make crossings as reStructuredText
# ----------------------------------------------------------------------------
import os
import re
import sys

LINE = re.compile(r"^(\w+) (\w+)(?: ([^:]*))?: (.*)$")

# figures shown, each bench's own
SHOWN = {
    "vref":    ["vref_mv", "line_mv_per_v", "inject_na"],
    "tc":      ["tc_ppm", "vtop_tc_ppm", "vtop_line_mv_per_v"],
    "loop":    ["phase_margin_deg"],
    "buffer":  ["phase_margin_deg", "settle_us", "strobe_margin_us", "slowest_tap_number", "slowest_range",
                "vref_strobe_error_mv", "vtop_offset_mv"],
    "startup": ["settle_us"],
    "dropout": ["settle_us", "final_mv"],
    "latch":   ["errors_p", "errors_n", "t_decide_p_ns", "t_decide_n_ns"],
    "offset":  ["offset_p_sigma_mv", "offset_n_sigma_mv"],
    "kick":    ["kick_p_mv", "kick_n_mv"],
    "codes":   ["code_errors"],
    "wake_latch": ["errors_p", "errors_n", "overdrive_min_mv", "tap_error_max_mv", "step_mv"],
}

# benches run with mismatch samples, shown as the range over the samples
SAMPLED = {"offset"}


def parse(text, bench):
    """Rows of (corner, condition, figures) from the lines that signoff sim prints."""
    rows = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        sampled = match.group(3) == "mismatch"
        if sampled != (bench in SAMPLED):
            continue
        figures = {}
        for item in match.group(4).split(", "):
            if "=" not in item:
                raise ValueError(f"{bench}: unreadable figure '{item}'")
            name, value = item.split("=", 1)
            figures[name] = value.split("(sigma", 1)[0] if sampled else value
        rows.append((match.group(2), match.group(3) or "", figures))
    return rows


def table(rows, bench):
    names = SHOWN[bench]
    head = ["corner", "condition"] + names
    body = [[corner, condition] + [figures.get(name, "no value") for name in names]
            for corner, condition, figures in rows]
    widths = [max(len(row[i]) for row in [head] + body) for i in range(len(head))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)) for row in body]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/crossings"
    for bench in sys.argv[2:] or SHOWN:
        if bench not in SHOWN:
            raise SystemExit(f"{bench}: no figures are chosen for this bench")
        path = os.path.join(folder, f"{bench}.log")
        if not os.path.exists(path):
            print(f"{bench}: no log at {path}")
            continue
        rows = parse(open(path).read(), bench)
        if not rows:
            raise SystemExit(f"{bench}: {path} holds no figures")
        print(f"{bench}\n\n{table(rows, bench)}\n")


if __name__ == "__main__":
    main()
