#!/usr/bin/env python3
# =============================================================================
# bench_times.py  Wall time of each bench from a sign-off run folder
# =============================================================================
"""Print the wall time of every bench run under a signoff output folder.

A run's time is taken from its deck being written (run.sp) to its log's
last write (run.log). Usage: bench_times.py build/signoff/raglan
"""

import collections
import pathlib
import sys


def runs(folder):
    for log in sorted(pathlib.Path(folder).rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            continue
        parts = log.relative_to(folder).parts
        bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
        yield bench, log.parent.name, log.stat().st_mtime - deck.stat().st_mtime


def main(argv):
    if len(argv) != 2 or not pathlib.Path(argv[1]).is_dir():
        sys.exit("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER")
    table = collections.defaultdict(list)
    for bench, _, seconds in runs(argv[1]):
        table[bench].append(seconds)
    if not table:
        sys.exit(f"{argv[1]}: no bench runs found")
    print(f"{'bench':<12} {'runs':>5} {'longest s':>10} {'total s':>9}")
    for bench, times in sorted(table.items()):
        print(f"{bench:<12} {len(times):>5} {max(times):>10.0f} {sum(times):>9.0f}")


if __name__ == "__main__":
    main(sys.argv)
