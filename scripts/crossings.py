#!/usr/bin/env python3
# =============================================================================
# crossings.py  Crossing cases outside CI, one bench at a time
# =============================================================================

import argparse
import json
import os
import pathlib
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/raglan.toml"
CROSSED_CONFIG = "scripts/crossings.toml"
OUT = pathlib.Path("build/crossings")
SUMMARY = OUT / "summary.txt"

SHORT_BENCHES = {"butterfly", "hold", "io", "rowpath", "loop", "startup", "lvlstep", "model"}
FAST_LOW_SUPPLY_BENCHES = ["access", "levels", "rowpath", "loop", "startup"]
PASSIVE_BENCHES = ["loop", "lvlstep", "startup", "access"]
PASSIVE_CORNERS = ["slow_passive_best", "fast_passive_worst"]
HOLD_SAMPLES = 100
MODEL_SAMPLES = 20

# A whole-macro bench at slow can run close to an hour, and signoff enforces
# each bench's own limit. This only stops a run that hangs outside ngspice.
RUN_GUARD_S = 4 * 3600

FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]*): (?P<values>.*)$")
FIGURE_PAIR = re.compile(r"^[\w.]+=[^=]+$")
TRUNCATED = re.compile(r" and \d+ more$")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?[0-9][-+.0-9eE]*)(\s|$)")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def load_config(path):
    data = tomllib.loads((ROOT / path).read_text())
    merged = {"corner": [], "bench": [], "spec": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, items in load_config(include).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corners_named(row, corner_names):
    return row.get("corners", corner_names)


def benches_of_rows(config):
    benches = {}
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        benches.setdefault(bench, []).append(row)
    return benches


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

class Case:
    def __init__(self, name, group, bench, corner, config=CONFIG, at=(), samples=None,
                 purpose=""):
        self.name = name
        self.group = group
        self.bench = bench
        self.corner = corner
        self.config = config
        self.at = list(at)
        self.samples = samples
        self.purpose = purpose

    def command(self, signoff):
        words = shlex.split(signoff) + ["sim", self.config, self.bench, "--corner", self.corner]
        for setting in self.at:
            words += ["--at", setting]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words + ["-j", "1", "--out", str(OUT / self.name)]

    def key(self):
        return (self.config, self.bench, self.corner, tuple(self.at), self.samples)

    @property
    def short(self):
        return self.bench in SHORT_BENCHES


def slow_cold_cases(config, notes):
    corners = {corner["name"]: corner for corner in config["corner"]}
    names = list(corners)
    defined = {bench["name"] for bench in config["bench"]}
    cases = []
    for bench, rows in benches_of_rows(config).items():
        if bench not in defined:
            continue
        temps = set()
        for row in rows:
            if "slow" in corners_named(row, names):
                temps.update(row.get("at", {}).get("temp", [corners["slow"]["temp"]]))
        if temps and -40 not in temps:
            cases.append(Case(f"slow_cold_{bench}", 1, bench, "slow", at=["temp=-40"],
                              purpose="slow at -40 C, not yet run cold"))
    if not cases:
        notes.append("Case 1 (slow at -40 C): every row that names the slow corner already "
                     "runs at -40 C in the sign-off configuration, so no bench is left to run.")
    return cases


def unnamed_corner_cases(config, corner):
    names = [item["name"] for item in config["corner"]]
    defined = [bench["name"] for bench in config["bench"]]
    rows = benches_of_rows(config)
    cases = []
    for bench in defined:
        named = any(corner in corners_named(row, names) for row in rows.get(bench, []))
        if not named:
            cases.append(Case(f"{corner}_{bench}", 3, bench, corner,
                              purpose=f"{corner} corner, not named by the bench's rows"))
    return cases


def all_cases():
    config = load_config(CONFIG)
    notes = []
    cases = slow_cold_cases(config, notes)

    for bench in FAST_LOW_SUPPLY_BENCHES:
        cases.append(Case(f"fast_low_supply_{bench}", 2, bench, "fast",
                          at=["temp=85", "vdd=1.08"], purpose="ff, 85 C, 1.08 V"))

    # levels at slow and sf first, so that case 3 finds its sf run already listed
    for corner in ("slow", "sf"):
        cases.append(Case(f"levels_{corner}", 5, "levels", corner,
                          purpose=f"every level code at {corner}, split at SAE for codes 10 and 11"))
    for corner in ("sf", "fs"):
        cases += unnamed_corner_cases(config, corner)

    for corner in PASSIVE_CORNERS:
        for bench in PASSIVE_BENCHES:
            cases.append(Case(f"{corner}_{bench}", 4, bench, corner, config=CROSSED_CONFIG,
                              purpose="passives at one extreme, transistors at the other"))

    cases.append(Case(f"hold_fast_{HOLD_SAMPLES}", 6, "hold", "fast", samples=HOLD_SAMPLES,
                      purpose=f"hold leakage at fast with {HOLD_SAMPLES} mismatch samples"))

    for corner in ("typical", "slow", "fast"):
        for vdd in ("1.08", "1.32"):
            for temp in ("-40", "85"):
                cases.append(Case(f"model_{corner}_{vdd}_{temp}", 7, "model", corner,
                                  at=[f"vdd={vdd}", f"temp={temp}"], samples=MODEL_SAMPLES,
                                  purpose=f"margin model at {corner}, {vdd} V, {temp} C"))

    # one run per command, short benches first, then levels at slow and sf
    unique, seen = [], {}
    for case in cases:
        if case.key() in seen:
            notes.append(f"{case.name} is the same run as {seen[case.key()]}.")
            continue
        seen[case.key()] = case.name
        unique.append(case)
    short = [case for case in unique if case.short]
    levels = [case for case in unique if not case.short and case.group == 5]
    rest = [case for case in unique if not case.short and case.group != 5]
    return short + levels + rest, notes


# -----------------------------------------------------------------------------
# Running
# -----------------------------------------------------------------------------

def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=all"],
                            capture_output=True, text=True).stdout.split("\n")
    changed = sorted(line[3:] for line in status if line[3:] and not line[3:].startswith("build/"))
    if changed:
        return f"{head.stdout.strip()} with local changes to {', '.join(changed)}"
    return head.stdout.strip()


def run_figures(case, where):
    folder = OUT / case.name / "spec" / case.bench / where.replace(" ", "_").replace("=", "_")
    figures = []
    for log in (folder / "run.log", folder / "post.log"):
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = LOG_FIGURE.match(line)
                if match:
                    figures.append(f"{match[1]}={match[2]}")
    return figures or None


def wrap(where, pairs):
    lines, line = [], f"  {where}:"
    for pair in pairs:
        if len(line) + len(pair) + 1 > 100:
            lines.append(line)
            line = "     "
        line += " " + pair
    return lines + [line]


def classify(case, output):
    figures, rows, problems = [], [], []
    for line in output.splitlines():
        line = line.rstrip()
        if not line or line.startswith("Not a sign-off"):
            continue
        if line.startswith("row "):
            state = next((word for word in ("met", "missed", "measured", "not measured")
                          if f", {word}" in line.split(":")[0]), "failed")
            rows.append((state, line))
            continue
        match = FIGURE_LINE.match(line)
        if match and match["bench"] == case.bench:
            values = TRUNCATED.sub("", match["values"])
            pairs = [pair.strip() for pair in values.split(",")]
            if all(FIGURE_PAIR.match(pair) for pair in pairs):
                if values != match["values"]:
                    pairs = run_figures(case, match["where"]) or pairs + ["(cut short)"]
                figures += wrap(match["where"], pairs)
                continue
        problems.append(line)
    return figures, rows, problems


def write_record(case):
    run = json.loads((OUT / f"{case.name}.json").read_text())
    output = (OUT / f"{case.name}.log").read_text(errors="replace")
    figures, rows, problems = classify(case, output)
    count = {state: sum(state == row for row, _ in rows)
             for state in ("met", "missed", "measured", "not measured")}

    # signoff sim exits 1 when a row is missed, which is a result and no failure.
    # A row is not measured where the bench withholds a figure, as the butterfly
    # bench does for AWNM of a sample that does not track.
    failed = (not figures or any(state == "failed" for state, _ in rows)
              or any(line.startswith(case.bench + " ") for line in problems)
              or run["exit"] not in (0, 1)
              or (run["exit"] == 1 and not count["missed"] and not count["not measured"]))

    lines = [
        f"case     {case.name}",
        f"group    {case.group}, {case.purpose}",
        f"commit   {run['commit']}",
        f"command  {run['command']}",
        f"started  {run['started']}",
        f"wall     {run['seconds']:.0f} s",
        f"exit     {run['exit'] if run['exit'] is not None else 'none'}",
        f"result   {'FAILED' if failed else 'ran'}, rows "
        + ", ".join(f"{state} {number}" for state, number in count.items()),
        "netlist  schematic",
        "",
    ]
    lines += figures
    lines += ["  " + line for _, line in rows]
    if problems:
        lines += ["", "  other output:"] + ["    " + line for line in problems[-40:]]
    (OUT / f"{case.name}.result").write_text("\n".join(lines) + "\n")
    return not failed


def run_case(case, signoff, revision):
    command = case.command(signoff)
    started = time.time()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        try:
            output, _ = process.communicate(timeout=RUN_GUARD_S)
            code = process.returncode
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            output, _ = process.communicate()
            output += f"\nstopped after {RUN_GUARD_S} s"
            code = None
    except OSError as error:
        output, code = str(error), None

    run = {
        "commit": revision,
        "command": shlex.join(command),
        "started": time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime(started)),
        "seconds": time.time() - started,
        "exit": code,
    }
    (OUT / f"{case.name}.log").write_text(output)
    (OUT / f"{case.name}.json").write_text(json.dumps(run, indent=1) + "\n")
    return write_record(case)


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def write_summary(cases, notes):
    blocks = ["Raglan-Wordline crossing cases, schematic netlists", ""]
    blocks += notes + [""] if notes else []
    not_run = []
    for case in cases:
        result = OUT / f"{case.name}.result"
        if result.exists():
            blocks.append("-" * 79)
            blocks.append(result.read_text().rstrip())
        else:
            not_run.append(f"  {case.name}  {shlex.join(case.command('signoff'))}")
    if not_run:
        blocks += ["-" * 79, "not run:"] + not_run
    partial = SUMMARY.with_suffix(f".{os.getpid()}")
    partial.write_text("\n".join(blocks) + "\n")
    partial.replace(SUMMARY)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    parser.add_argument("--list", action="store_true")
    parser.add_argument("--rebuild", action="store_true")
    options = parser.parse_args()

    os.chdir(ROOT)
    cases, notes = all_cases()
    if options.list:
        for case in cases:
            print(f"{case.name:<34} {shlex.join(case.command(options.signoff))}")
        return 0

    # records again from the logs kept, with no simulation
    if options.rebuild:
        kept = [case for case in cases if (OUT / f"{case.name}.json").exists()]
        failures = [case.name for case in kept if not write_record(case)]
        write_summary(cases, notes)
        return 1 if failures else 0

    known = {case.name for case in cases}
    unknown = [name for name in options.cases if name not in known]
    if unknown:
        sys.exit(f"crossings: no case {', '.join(unknown)}")
    chosen = [case for case in cases if not options.cases or case.name in options.cases]

    # a full run starts from an empty folder
    if not options.cases and OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True, exist_ok=True)

    revision = commit()
    failures = []
    for case in chosen:
        print(f"crossings: {case.name}", flush=True)
        if not run_case(case, options.signoff, revision):
            failures.append(case.name)
        write_summary(cases, notes)
    write_summary(cases, notes)

    print(f"crossings: {len(chosen) - len(failures)} of {len(chosen)} cases gave figures, "
          f"summary in {SUMMARY}")
    if failures:
        print(f"crossings: failed: {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
