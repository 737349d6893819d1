#!/usr/bin/env python3
# =============================================================================
# logic_bench.py  Build and run the cocotb bench of the March sequencer
# =============================================================================
"""Usage: logic_bench.py [OUT_DIR]

Runs benches/logic/march_bench.py on Icarus around rtl/march_sequencer.sv, in
OUT_DIR, else $SIGNOFF_DIR, else build/logic. Prints one line for each case,
then "failures = N", the mismatched addresses and entries over all cases.
Exits non-zero if the bench could not be built or run, a case crashed or
timed out, or its results could not be read; a case that runs and finds
mismatches only adds to N.
"""

import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic"
SOURCES = [ROOT / "rtl" / "march_sequencer.sv"]
TOPLEVEL = "march_sequencer"
MODULE = "march_bench"

for path in (str(BENCH_DIR), str(ROOT)):
    if path not in sys.path:
        sys.path.insert(0, path)


def fail(text):
    print(f"logic: {text}", file=sys.stderr)
    sys.exit(2)


def main(argv):
    if len(argv) > 2:
        fail(__doc__.strip().splitlines()[0])
    out = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    build_dir = out / "sim_build"
    shutil.rmtree(build_dir, ignore_errors=True)

    try:
        from cocotb_tools.runner import get_runner
        from march_bench import CASES
    except Exception as exc:        # cocotb missing, or the bench cannot load
        fail(f"cannot load the bench: {exc!r}")

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                     timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    except Exception as exc:
        fail(f"build failed ({exc}); see {out / 'build.log'}")

    sim_error = None
    try:
        runner.test(test_module=MODULE, hdl_toplevel=TOPLEVEL, build_dir=build_dir,
                    test_dir=out, results_xml=str(out / "results.xml"),
                    timescale=("1ns", "1ps"), log_file=out / "sim.log",
                    extra_env={"LOGIC_RESULTS": str(results),
                               "COCOTB_RANDOM_SEED": "1"})
    except Exception as exc:
        sim_error = exc

    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            try:
                record = json.loads(line)
                records[record["case"]] = record
            except (ValueError, KeyError, TypeError):
                fail(f"unreadable result line in {results}: {line[:80]!r}")

    failures, broken = 0, []
    for name, faults, levels, _seed in CASES:
        record = records.get(name)
        where = ",".join(str(level) for level in levels)
        if record is None:
            print(f"case {name:26s} levels {where:16s} NO RESULT")
            broken.append(name)
            continue
        count = int(record["failures"])
        failures += count
        if record.get("crashed"):
            state = "CRASHED"
            broken.append(name)
        elif record.get("timeout"):
            state = "TIMEOUT"
            broken.append(name)
        else:
            state = "pass" if count == 0 else "FAIL"
        notes = "; ".join(record.get("notes", [])[:6])
        print(f"case {name:26s} levels {where:16s} faults {len(faults):2d}  {state} "
              f"{count} mismatches" + (f"  ({notes})" if notes else ""))

    # The sequencer's own check of an unknown Q at a compare
    sim_log = out / "sim.log"
    unknown = 0
    if sim_log.is_file():
        unknown = sum("Q unknown at the compare" in line
                      for line in sim_log.read_text(errors="replace").splitlines())
    if unknown:
        print(f"sequencer compared an unknown Q {unknown} times")
    failures += unknown

    print(f"failures = {failures}")
    if sim_error is not None and (broken or len(records) != len(CASES)):
        print(f"logic: simulation failed ({sim_error}); see {out / 'sim.log'}", file=sys.stderr)
    if broken:
        print(f"logic: cases that crashed, timed out or gave no result: {', '.join(broken)}; "
              f"see {out / 'sim.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
