#!/usr/bin/env python3
# =============================================================================
# bench_times.py  Wall time of each bench from a sign-off run folder
# =============================================================================
"""Print the wall time of every bench run under a signoff output folder.

A command bench's run is timed from its command line being written
(command.log.cmd) to its log's last write (command.log), and a deck's from
the deck (run.sp) to its log (run.log). Usage: bench_times.py
build/signoff/raglan
"""

import collections
import pathlib
import sys


PAIRS = (("command.log.cmd", "command.log"), ("run.sp", "run.log"))


def runs(folder):
    folders = {log.parent for name in ("run.log", "command.log")
               for log in pathlib.Path(folder).rglob(name)}
    for run in sorted(folders):
        for start, end in PAIRS:
            if (run / start).exists() and (run / end).exists():
                parts = run.relative_to(folder).parts
                bench = parts[parts.index("spec") + 1] if "spec" in parts else parts[0]
                yield bench, run.name, (run / end).stat().st_mtime - (run / start).stat().st_mtime
                break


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
