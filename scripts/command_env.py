# =============================================================================
# command_env.py  Variables that signoff hands a command bench
# =============================================================================

import os
from pathlib import Path

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def signoff_environment(error):
    """The run folder, header and netlist of a command bench. A missing
    variable, file or folder raises error(message)."""
    values = {name: os.environ.get(name, "") for name in NAMES}
    for name, value in values.items():
        if not value:
            raise error(f"{name} is not set")
    for name in NAMES[1:]:
        if not os.path.isfile(values[name]):
            raise error(f"{name}: {values[name]} not found")
    if not os.path.isdir(values["SIGNOFF_DIR"]):
        raise error(f"SIGNOFF_DIR: {values['SIGNOFF_DIR']} is not a folder")
    return values


def spiceinit(error):
    """ngspice start-up for a command bench's own runs: one thread and the
    kit's compiled models. A missing model raises error(message)."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise error(f"{folder / name} not found")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"
