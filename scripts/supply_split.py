#!/usr/bin/env python3
# =============================================================================
# supply_split.py  Supply current of each block group, supply bench
# =============================================================================
"""Supply current of each block group in the supply bench.

On a copy of the deck, each group of blocks, and each labelled group of
devices in control, takes its supply through its own 1 ohm resistor.
Zero-volt sources in their place slowed the transient about tenfold under
KLU. Typical corner, schematic blocks, from the project root:
python3 scripts/supply_split.py [--out build/split]. Exits non-zero when
ngspice fails or a figure is missing.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# instance prefix in raglan_wordline -> group
GROUPS = {
    "xctl": "control",
    "xdec": "row_decoder",
    "xsed": "se_delay",
    "xlg": "level_gen",
    "xhb": "hold_bias",
    "xcore": "cores",
}

# leaf blocks that the bench's deck leaves to signoff
LEAVES = ["bitcell", "column_array", "io"]

HEADER = f"""\
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.include {STDCELL}
.option seed=1
.temp 27
.param vdd=1.2
"""

SPICEINIT = f"""\
set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""


# -----------------------------------------------------------------------------
# Netlist with one supply a group
# -----------------------------------------------------------------------------

def join_lines(text):
    """Merge '+' continuation lines into their card."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def slug(label):
    return re.sub(r"\W+", "_", label.strip().lower()).strip("_")


def split_control():
    """control.sp with each labelled group of devices on its own supply."""
    text = (ROOT / "cells/control.sp").read_text()
    cards = join_lines(text)
    sections = []
    label = "ungrouped"
    previous = ""
    out = []
    for card in cards:
        words = card.split()
        if card.startswith("* ") and not previous.startswith("*"):
            label = slug(card[2:])
        previous = card
        if words and words[0].lower().startswith("x") and "vdd" in words[1:]:
            supply = f"vdd_ctl_{label}"
            if supply not in sections:
                sections.append(supply)
            words = [supply if w == "vdd" else w for w in words]
            out.append(" ".join(words))
        else:
            out.append(card)
    body = "\n".join(out) + "\n"
    body = re.sub(r"^(\.subckt control .*)$",
                  lambda m: m.group(1) + " " + " ".join(sections),
                  body, count=1, flags=re.M)
    return body, sections


def split_top(control_supplies):
    cards = join_lines((ROOT / "cells/raglan_wordline.sp").read_text())
    supplies = [f"vdd_{name}" for name in GROUPS.values()]
    ports = supplies + control_supplies
    out = []
    for card in cards:
        words = card.split()
        if words and words[0].lower() == ".subckt":
            out.append(card + " " + " ".join(ports))
            continue
        if not words or not words[0].lower().startswith("x"):
            out.append(card)
            continue
        name = words[0].lower()
        group = next((g for p, g in GROUPS.items()
                      if re.fullmatch(p + r"\d*", name)), None)
        if group is None:
            if "vdd" in words[1:]:
                sys.exit(f"supply_split: {words[0]} is on vdd but in no group")
            out.append(card)
            continue
        words = [f"vdd_{group}" if w == "vdd" else w for w in words]
        if name == "xctl":
            words = words[:-1] + control_supplies + words[-1:]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", ports


def deck(out_dir):
    control, control_supplies = split_control()
    (out_dir / "control_split.sp").write_text(control)
    top, supplies = split_top(control_supplies)
    (out_dir / "raglan_wordline_split.sp").write_text(top)

    bench = (ROOT / "benches/supply.sp").read_text()
    bench = bench.replace(".include cells/raglan_wordline.sp",
                          ".include raglan_wordline_split.sp")
    bench = bench.replace(".include cells/control.sp",
                          ".include control_split.sp")
    bench = re.sub(r"^\.include cells/", f".include {ROOT}/cells/", bench,
                   flags=re.M)
    bench = bench.replace("vwl vdd 0 raglan_wordline",
                          "vwl vdd 0 " + " ".join(supplies) + " raglan_wordline")

    sources = ["* one 1 ohm resistor a group"]
    sources += [f"r{s} vdd {s} 1" for s in supplies]
    saves = " ".join(f"v({s})" for s in supplies)
    measures = []
    for s in supplies:
        measures.append(f"let d_{s} = v(vdd) - v({s})")
        measures.append(f"meas tran a_{s} avg d_{s} from=40.0n to=290.0n")
        measures.append(f"let u_{s} = a_{s} * 1e6")
        measures.append(f'echo "{s[4:]}_ua = $&u_{s}"')

    lines = bench.splitlines()
    first = lines[0]
    body = "\n".join(lines[1:])
    body = body.replace("* loads", "\n".join(sources) + "\n\n* loads", 1)
    body = re.sub(r"^save (.*)$", lambda m: f"save {m.group(1)} {saves}",
                  body, count=1, flags=re.M)
    body = body.replace("linearize", "\n".join(measures) + "\nlinearize", 1)
    leaves = "".join(f".include {ROOT}/cells/{cell}.sp\n" for cell in LEAVES)
    (out_dir / "split.sp").write_text(first + "\n" + HEADER + leaves + body + "\n")
    (out_dir / ".spiceinit").write_text(SPICEINIT)
    return [s[4:] for s in control_supplies]


# -----------------------------------------------------------------------------
# Run and read
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/split")
    args = parser.parse_args()
    out_dir = (ROOT / args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    sections = deck(out_dir)

    log = out_dir / "split.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", "split.sp"], cwd=out_dir,
                             stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.M))
    wanted = ["idd_ua", "vwl_ratio", "supply_correct_bits"]
    wanted += [f"{g}_ua" for g in GROUPS.values()]
    wanted += [f"{g}_ua" for g in sections]
    missing = [w for w in wanted if w not in figures]
    if run.returncode or missing:
        sys.exit(f"supply_split: ngspice exit {run.returncode}, "
                 f"missing {missing}, see {log}")

    control = sum(float(figures[f"{g}_ua"]) for g in sections)
    total = 0.0
    for group in GROUPS.values():
        value = float(figures[f"{group}_ua"])
        if group == "control":
            value += control
        total += value
        print(f"{group:24s} {value:8.2f} uA")
        if group == "control":
            for section in sections:
                value = float(figures[f"{section}_ua"])
                print(f"  {section[4:]:22s} {value:8.2f} uA")
    print(f"{'sum':24s} {total:8.2f} uA")
    for name in ["idd_ua", "vwl_ratio", "supply_correct_bits"]:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
