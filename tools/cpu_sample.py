#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_sample.py    CPU minutes of every ngspice run, sampled from /proc
# ----------------------------------------------------------------------------
"""Sample every ngspice process that the watched command starts, each few
seconds until it ends, and print the CPU minutes of each run folder and of
each bench.

    python3 tools/cpu_sample.py OUT.csv -- make test

A run that starts and ends between two samples is missed, so the interval
is kept short; the sums are a floor of the true figures.
"""

import os
import subprocess
import sys
import time
from collections import defaultdict

INTERVAL_S = 2.0
TICK = os.sysconf("SC_CLK_TCK")


def ngspice_runs(root):
    """CPU seconds of every ngspice process that descends from root."""
    parents, stats, argvs = {}, {}, {}
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/stat") as handle:
                fields = handle.read().rsplit(")", 1)[1].split()
            with open(f"/proc/{pid}/cmdline", "rb") as handle:
                argvs[pid] = handle.read().split(b"\0")
        except OSError:
            continue
        parents[pid] = fields[1]
        stats[pid] = (int(fields[11]) + int(fields[12])) / TICK

    def descends(pid):
        seen = 0
        while pid in parents and seen < 64:
            if pid == root:
                return True
            pid, seen = parents[pid], seen + 1
        return False

    runs = {}
    for pid, argv in argvs.items():
        if not argv or not argv[0].endswith(b"ngspice") or not descends(pid):
            continue
        deck = next((a.decode() for a in argv[1:] if a.endswith(b".sp")), "")
        folder = os.path.dirname(deck) or f"pid {pid}"
        runs[(pid, folder)] = stats[pid]
    return runs


def bench_of(folder):
    parts = folder.split(os.sep)
    if "spec" in parts:
        index = parts.index("spec")
        return "/".join(parts[index + 1:index + 2])
    return folder


def main():
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        sys.exit("usage: cpu_sample.py OUT.csv -- COMMAND ...")
    out, command = sys.argv[1], sys.argv[3:]

    started = time.time()
    child = subprocess.Popen(command)
    seconds = {}
    while child.poll() is None:
        for key, cpu in ngspice_runs(str(child.pid)).items():
            seconds[key] = max(seconds.get(key, 0.0), cpu)
        time.sleep(INTERVAL_S)
    wall = time.time() - started

    per_bench = defaultdict(float)
    with open(out, "w") as handle:
        handle.write("pid,folder,cpu_s\n")
        for (pid, folder), cpu in sorted(seconds.items(), key=lambda item: item[0][1]):
            handle.write(f"{pid},{folder},{cpu:.1f}\n")
            per_bench[bench_of(folder)] += cpu

    total = sum(per_bench.values())
    for bench, cpu in sorted(per_bench.items(), key=lambda item: -item[1]):
        print(f"cpu_sample: {bench:24s} {cpu/60:8.1f} core-minutes")
    print(f"cpu_sample: all ngspice runs {total/60:.1f} core-minutes, "
          f"{len(seconds)} runs, wall {wall/60:.1f} minutes")
    sys.exit(child.returncode)


if __name__ == "__main__":
    main()
