import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402

AREAS = "ad=0.2 pd=1.4 as=0.4 ps=2.8"
NETLIST = [
    "* extracted",
    ".subckt cell D G S VSS",
    f"X0 D G S VSS sky130_fd_pr__nfet_01v8 {AREAS} w=1 l=0.15",
    f"X1 S G D VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.2 ps=1.4 w=1 l=0.15",
    f"X2 D G S VSS sky130_fd_pr__nfet_01v8 {AREAS} w=2 l=0.15",
    f"X3 D S G VSS sky130_fd_pr__nfet_01v8 {AREAS} w=1 l=0.15",
    "X4 D VSS sky130_fd_pr__res_high_po_0p35 l=10",
    "C0 D VSS 1.5f",
    ".ends",
]


def devices(lines):
    return [line for line in lines if "fet" in line]


def test_fingers_merge_with_drain_and_source_in_either_order():
    merged = devices(merge(NETLIST))
    assert merged[0].startswith("X0 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ")
    assert "ad=0.3 as=0.3 pd=2.1 ps=2.1" in merged[0]


def test_other_widths_and_other_gates_stay_apart():
    merged = devices(merge(NETLIST))
    assert len(merged) == 3
    assert "w=2 l=0.15 m=1 mult=1" in merged[1]
    assert merged[2].startswith("X3 D S G VSS")


def test_capacitors_resistors_and_wrapper_are_kept_in_place():
    lines = merge(NETLIST)
    assert lines[:2] == NETLIST[:2]
    assert lines[-3:] == NETLIST[-3:]


def test_device_without_areas_fails():
    with pytest.raises(NetlistError):
        merge(["X0 D G S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"])


def test_netlist_without_devices_fails():
    with pytest.raises(NetlistError):
        merge(["C0 D VSS 1f", ".ends"])
