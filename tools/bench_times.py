#!/usr/bin/env python3
"""Print the wall time of each bench run of the last `signoff run` (review R13).

    python3 tools/bench_times.py [build/signoff/santos]

Each run folder of spec/BENCH/POINT holds the files that signoff and the bench wrote; a
run's wall time is the span of their modification times, and a bench's is the sum over its
points (runs may overlap on several cores). Exits non-zero if there is no run folder.
"""

import sys
from pathlib import Path

base = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/santos") / "spec"
benches = sorted(p for p in base.glob("*") if p.is_dir()) if base.is_dir() else []
if not benches:
    sys.exit(f"error: no bench run folders under {base}")
print(f"{'bench':<12} {'runs':>4} {'sum of runs (s)':>16} {'longest run (s)':>16}")
for bench in benches:
    spans = []
    for point in sorted(p for p in bench.iterdir() if p.is_dir()):
        times = [f.stat().st_mtime for f in point.rglob("*") if f.is_file() and not f.is_symlink()]
        if times:
            spans.append(max(times) - min(times))
    if spans:
        print(f"{bench.name:<12} {len(spans):>4} {sum(spans):>16.0f} {max(spans):>16.0f}")
