"""Mismatch-share bench tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_share  # noqa: E402

NETLIST = """* two cells
.subckt kusmo_a VDD VSS
xm1 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
xr1 VDD VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends kusmo_a
.subckt kusmo_b VDD VSS
xm1 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends kusmo_b
.subckt kusmo_c VDD VSS
xm2 VDD VSS VSS kusmo_c_stack
.ends kusmo_c
"""


def test_without_mismatch_marks_only_the_chosen_devices():
    text = mismatch_share.without_mismatch(NETLIST, [("kusmo_a", r"xm.*")])
    marked = [line for line in text.splitlines() if line.endswith(mismatch_share.NO_MISMATCH)]
    assert marked == ["xm1 VDD VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 " + mismatch_share.NO_MISMATCH]


def test_without_mismatch_keeps_other_cells():
    text = mismatch_share.without_mismatch(NETLIST, [("kusmo_b", r"x.*")])
    lines = text.splitlines()
    assert lines[2].endswith("l=1")
    assert lines[6].endswith(mismatch_share.NO_MISMATCH)


def test_without_mismatch_refuses_a_rule_that_selects_nothing():
    with pytest.raises(mismatch_share.ShareError):
        mismatch_share.without_mismatch(NETLIST, [("kusmo_a", r"xq.*")])


def test_parse_reading_known_value():
    assert mismatch_share.parse_reading("x\nroom_v = 5.012e-01\nhot_v = 0.5\n", "room_v") == pytest.approx(0.5012)


@pytest.mark.parametrize("log", ["nothing here\n", "room_v = 0.5\nroom_v = 0.6\n", "room_v = nan?\n", "room_v = nan\n"])
def test_parse_reading_refuses_missing_doubled_or_garbled(log):
    with pytest.raises(mismatch_share.ShareError):
        mismatch_share.parse_reading(log, "room_v")


def test_without_mismatch_leaves_project_subcircuits_alone():
    text = mismatch_share.without_mismatch(NETLIST, [("kusmo_a", r"x.*"), ("kusmo_b", r"x.*")])
    assert "xm2 VDD VSS VSS kusmo_c_stack\n" in text
    with pytest.raises(mismatch_share.ShareError):
        mismatch_share.without_mismatch(NETLIST, [("kusmo_c", r"x.*")])


def test_core_groups_reach_the_core():
    print("every group on the core's leaves marks devices of the core's schematic")
    with open(os.path.join(os.path.dirname(__file__), "..", "ip", "kusmo_core.spice")) as handle:
        netlist = handle.read()
    leaves = ("kusmo_vtx", "kusmo_wip", "kusmo_ada")
    for name, rules in mismatch_share.GROUPS.items():
        if all(cell in leaves for cell, _ in rules):
            marked = mismatch_share.without_mismatch(netlist, rules).count(mismatch_share.NO_MISMATCH)
            assert marked > 0, name
