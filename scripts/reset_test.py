#!/usr/bin/env python3
# =============================================================================
# reset_test.py  Icarus reset test of the March sequencer
# =============================================================================
"""Usage: reset_test.py [OUT_DIR]

Builds benches/logic/reset_tb.sv with rtl/march_sequencer.sv in OUT_DIR, else
$SIGNOFF_DIR, else build/reset, runs it, prints each output port's count of
check times with an X or Z bit, then "unknown_outputs = N", the number of
output ports with an X or Z bit at any check. Exits non-zero only if the test
could not be built or run, or its output could not be read.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "logic" / "reset_tb.sv", ROOT / "rtl" / "march_sequencer.sv"]
PORTS = ["busy", "done", "mem_en", "mem_we", "mem_addr", "mem_d", "mem_lvl", "mem_sleep",
         "fail_count", "fail_overflow", "log_addr", "log_element", "log_bits"]
TIMEOUT_S = 120


def fail(text):
    print(f"reset: {text}", file=sys.stderr)
    sys.exit(2)


def run(command, log, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as exc:
        fail(f"{command[0]} did not run: {exc}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{command[0]} exited {result.returncode}; see {log}")
    return result.stdout


def main(argv):
    if len(argv) > 2:
        fail(__doc__.strip().splitlines()[0])
    out = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "reset_tb.vvp"
    vvp.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb", *map(str, SOURCES)],
        out / "reset_build.log", out)
    text = run(["vvp", "-n", str(vvp)], out / "reset_sim.log", out)

    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"port (\w+) unknown (\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    checks = re.search(r"^checks (\d+)$", text, re.M)
    if "reset test done" not in text or not checks or int(checks.group(1)) == 0 \
            or sorted(counts) != sorted(PORTS):
        fail(f"incomplete output; see {out / 'reset_sim.log'}")

    for port in PORTS:
        state = "ok" if counts[port] == 0 else "UNKNOWN"
        print(f"port {port:14s} {state:8s} X/Z at {counts[port]} of {checks.group(1)} checks")
    print(f"unknown_outputs = {sum(1 for port in PORTS if counts[port])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
