#!/usr/bin/env python3
#------------------------------------------------------------------------------
# bench_times.py  wall time and core-seconds of each bench of signoff runs
#------------------------------------------------------------------------------
# A run's time is the span of the modification times of the files in its folder
# (spec/BENCH/POINT); each run is one ngspice thread, so a bench's core-seconds
# are the sum over its runs, and its wall time the span from its first run's
# first file to its last run's last file.
#
#     python3 tools/bench_times.py BUDGET_CORE_S build/signoff/NAME ...

import sys
from pathlib import Path

if len(sys.argv) < 3:
    sys.exit("usage: bench_times.py BUDGET_CORE_S RUN_FOLDER ...")
budget = float(sys.argv[1])
print(f"{'run':<12} {'bench':<14} {'runs':>4} {'wall (s)':>9} {'core-seconds':>13} {'longest run (s)':>16}")
total = 0.0
for folder in map(Path, sys.argv[2:]):
    base = folder / "spec"
    benches = sorted(p for p in base.glob("*") if p.is_dir()) if base.is_dir() else []
    if not benches:
        sys.exit(f"error: no bench run folders under {base}")
    for bench in benches:
        spans, first, last = [], [], []
        for point in sorted(p for p in bench.iterdir() if p.is_dir()):
            times = [f.stat().st_mtime for f in point.rglob("*") if f.is_file() and not f.is_symlink()]
            if times:
                spans.append(max(times) - min(times))
                first.append(min(times))
                last.append(max(times))
        if spans:
            total += sum(spans)
            print(f"{folder.name:<12} {bench.name:<14} {len(spans):>4} {max(last) - min(first):>9.0f} "
                  f"{sum(spans):>13.0f} {max(spans):>16.0f}")
print(f"all benches: {total:.0f} core-seconds against a budget of {budget:.0f}")
