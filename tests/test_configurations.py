# =============================================================================
# test_configurations.py  Kit cells listed for the slice's access bench
# =============================================================================

import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNDRAWN = ["control", "row_decoder", "wl_driver", "se_delay", "hold_bias", "level_gen",
           "raglan_wordline"]
KIT_CELL = re.compile(r"\bsg13g2_\w+")


def kit_cells(names):
    cells = set()
    for name in names:
        text = (ROOT / "cells" / f"{name}.sp").read_text()
        lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
        cells |= set(KIT_CELL.findall("\n".join(lines)))
    return cells


def access_bench(config):
    benches = tomllib.loads((ROOT / config).read_text())["bench"]
    return next(bench for bench in benches if bench["name"] == "access")


def test_core_access_lists_every_kit_cell_of_the_undrawn_blocks():
    # A command bench gets only the cells that it lists, so a kit cell added
    # to control and left out here stops the extracted access run.
    listed = set(access_bench("signoff/core.toml")["cell"])
    assert kit_cells(UNDRAWN) <= listed
    assert "core" in listed


def test_core_access_lists_no_stale_kit_cell():
    listed = {cell for cell in access_bench("signoff/core.toml")["cell"]
              if cell.startswith("sg13g2_")}
    assert listed == kit_cells(UNDRAWN)


def test_kit_cells_found_in_a_known_block():
    assert {"sg13g2_nand3_1", "sg13g2_inv_1", "sg13g2_nor2_1"} <= kit_cells(["row_decoder"])
