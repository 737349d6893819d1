# =============================================================================
# test_supply_split.py  Netlist rewriting of the supply-split script
# =============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("supply_split",
                                               ROOT / "scripts" / "supply_split.py")
supply_split = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(supply_split)


def instances(text):
    return [card.split() for card in supply_split.join_lines(text)
            if card.split() and card.split()[0].lower().startswith("x")]


def test_continuations_join_into_one_card():
    cards = supply_split.join_lines("x1 a b\n+ c d\n* note\nx2 e")
    assert cards == ["x1 a b c d", "* note", "x2 e"]


def test_every_block_of_the_top_leaves_the_shared_supply():
    body, ports = supply_split.split_top(["vdd_ctl_clock_buffers"])
    for words in instances(body):
        assert "vdd" not in words[1:], words[0]
    cores = [words for words in instances(body) if words[0].startswith("xcore")]
    assert len(cores) == 8
    assert all("vdd_cores" in words for words in cores)
    control = next(words for words in instances(body) if words[0] == "xctl")
    assert control[-2] == "vdd_ctl_clock_buffers" and control[-1] == "control"
    assert "vdd_level_gen" in ports and "vdd_ctl_clock_buffers" in ports


def test_control_devices_follow_their_section_label():
    body, sections = supply_split.split_control()
    assert "vdd_ctl_clock_buffers" in sections
    clock = next(words for words in instances(body) if words[0] == "xclkin")
    assert "vdd_ctl_clock_buffers" in clock and "vdd" not in clock
    header = next(line for line in body.splitlines() if line.startswith(".subckt control"))
    assert header.split()[-len(sections):] == sections


def test_a_block_on_vdd_in_no_group_stops_the_split(monkeypatch):
    monkeypatch.setattr(supply_split, "GROUPS", {"xctl": "control"})
    with pytest.raises(SystemExit, match="in no group"):
        supply_split.split_top([])
