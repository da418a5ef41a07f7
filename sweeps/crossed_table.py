#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossed_table.py    the table of `make crossed`, from its logs
# ----------------------------------------------------------------------------
# Reads build/crossed/CORNER.log for each corner named on the command line
# and prints the reStructuredText table that doc/crossed.rst holds. Each
# figure is the worst over the bench's cases at that corner; a corner whose
# log lacks a figure or a row's verdict stops the script with an error.
#
#   python3 sweeps/crossed_table.py ff_hot_low ss_rc_low ... > table.rst

import re
import sys

# (bench, figure, worst is the max?, heading, format)
COLUMNS = [
    ("pm",    "phase_margin_deg",  False, "PM (deg)",            "{:.1f}"),
    ("tune",  "vctrl_16m_v",       None,  "VCTRL at 16 MHz (V)", "{:.3f}"),
    ("tune",  "reset_ns",          True,  "Reset pulse (ns)",    "{:.2f}"),
    ("tune",  "idd_ua",            True,  "Saw current (uA)",    "{:.1f}"),
    ("bias",  "startup_ns",        True,  "IB settling (ns)",    "{:.1f}"),
    ("bias",  "release_gap_ns",    False, "RUN after IB (ns)",   "{:.1f}"),
    ("bias",  "clk_powerup_v",     True,  "CLK at power-up (V)", "{:.3f}"),
    ("gate",  "runt_pulses",       True,  "Gate runts",          "{:.0f}"),
    ("match", "cp_mismatch_pct",   True,  "Pump mismatch (%)",   "{:.2f}"),
    ("match", "window_margin_ns",  False, "Window margin (ns)",  "{:.2f}"),
]

BENCH_LINE = re.compile(r"^(\w+) (\w+)( [^:]*)?: (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]*): (.*)$")


def read(corner):
    figures = {}
    verdicts = []
    with open(f"build/crossed/{corner}.log") as log:
        for line in log:
            line = line.rstrip("\n")
            row = ROW_LINE.match(line)
            if row:
                verdicts.append((row.group(1), row.group(2)))
                continue
            bench = BENCH_LINE.match(line)
            if not bench or bench.group(2) != corner:
                continue
            for pair in bench.group(4).split(", "):
                name, _, value = pair.partition("=")
                if ".." in value:
                    continue
                figures.setdefault((bench.group(1), name), []).append(float(value))
    return figures, verdicts


def main(corners):
    if not corners:
        sys.exit("crossed_table.py: name the corners")
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    out += [f"     - {c[3]}" for c in COLUMNS]
    out.append("     - Rows missed")
    for corner in corners:
        figures, verdicts = read(corner)
        if not verdicts:
            sys.exit(f"crossed_table.py: no row verdicts in the log of {corner}")
        out.append(f"   * - {corner}")
        for bench, name, worst_max, _, form in COLUMNS:
            values = figures.get((bench, name))
            if not values:
                sys.exit(f"crossed_table.py: {bench}.{name} missing at {corner}")
            if worst_max is None:
                cell = "/".join(form.format(v) for v in sorted(set(values)))
            else:
                cell = form.format(max(values) if worst_max else min(values))
            out.append(f"     - {cell}")
        # A row not measured counts as missed, with its verdict
        missed = sorted({n if v.startswith("missed") else f"{n} ({v})"
                         for n, v in verdicts if not v.startswith("met")})
        out.append(f"     - {', '.join(missed) if missed else 'none'}")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1:])
