# =============================================================================
# command_env.py  Variables that signoff hands a command bench
# =============================================================================

import os

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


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
