import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import if_dc_groups  # noqa: E402
from if_dc_groups import GroupError  # noqa: E402

SERVO = """.subckt dc_servo VDD VSS ISV IFI VB MODE
XMR ISV ISV VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=20 nf=1 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58
XPA DA IFG SA SA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRU VDD VREF VSS sky130_fd_pr__res_high_po W=0.35 L=970
.ends dc_servo
"""

CORE = """.subckt mixer_core VDD VSS LOP LON RF MODE IF VTAIL ILD VCAS VB IFI LDP LDN G1 G2
X0 VSS VTAIL xdriver_src VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=33 mult=33 ad=0.15 as=0.15 pd=1.37 ps=1.37
X4 IFI xload_pg VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=16 mult=16 ad=0.31 as=0.31 pd=2.43 ps=2.43
X6 IFI VCAS xcore_sum VSS sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=2 mult=2 ad=1.09 as=1.09 pd=7.94 ps=7.94
X9 VSS IFI VSS sky130_fd_pr__res_high_po_0p35 l=94.03
X31 G2 RF sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X114 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 ad=1.19 as=10.15 pd=7.98 ps=73.23
C1 IFI VSS 1f
.ends mixer_core
"""


def mults(text):
    return {line.split()[0]: line.split("mult=")[1].split()[0] for line in text.splitlines() if "mult=" in line}


# LAB NETLISTS
def test_only_the_kept_group_keeps_its_mismatch():
    lab, seen = if_dc_groups.lab_netlist(SERVO, {"ota_pair"})
    assert mults(lab) == {"XMR": "1e8", "XRU": "1e8"}
    assert "XPA DA IFG SA SA sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9\n" in lab
    assert "nf=1 m=7 mult=1e8 ad=1.45" in lab
    assert "L=970 mult=1e8\n" in lab
    assert seen == {"ota_tails", "ota_pair", "vref_divider"}


def test_keeping_every_group_leaves_the_netlist_as_it_was():
    lab, _ = if_dc_groups.lab_netlist(CORE, set(if_dc_groups.GROUPS))
    assert lab == CORE


def test_extracted_devices_go_to_their_blocks():
    lab, seen = if_dc_groups.lab_netlist(CORE, {"core"})
    assert mults(lab) == {"X0": "1e8", "X4": "1e8", "X6": "2", "X9": "1e8", "X114": "2"}
    assert "X31 G2 RF sky130_fd_pr__cap_mim_m3_1 l=7 w=7\n" in lab
    assert seen == {"lo_driver", "load_mirror", "core", "load_resistors"}


def test_a_device_in_no_group_fails():
    with pytest.raises(GroupError):
        if_dc_groups.lab_netlist(SERVO.replace("XRU ", "XNEW "), {"ota_pair"})
    with pytest.raises(GroupError):
        if_dc_groups.lab_netlist(CORE.replace("X9 VSS IFI VSS", "X9 VSS NOWHERE VSS"), {"core"})


def test_a_continuation_line_fails():
    with pytest.raises(GroupError):
        if_dc_groups.lab_netlist(SERVO.replace(" ad=5.8", "\n+ ad=5.8"), {"ota_pair"})


# SPREAD TABLE
def runs_of(tails, mirror, nominal=2.0):
    """Per-sample values for every group: tails and mirror deviate, every other group sits at the
    nominal, and the whole circuit is their sum."""
    samples = range(1, len(tails) + 1)
    runs = {group: {n: nominal for n in samples} for group in if_dc_groups.GROUPS + if_dc_groups.CHECKS}
    runs["ota_tails"] = {n: nominal + tails[n - 1] for n in samples}
    runs["ota_mirror"] = {n: nominal + mirror[n - 1] for n in samples}
    runs["all"] = {n: nominal + tails[n - 1] + mirror[n - 1] for n in samples}
    return runs


def test_sigma_and_shares_of_a_known_spread():
    # tails +-4 and mirror +-2 in orthogonal patterns: variances 64/3 and 16/3, total 80/3
    result = if_dc_groups.spread_table(runs_of([4, -4, 4, -4], [2, 2, -2, -2]))
    rows = {group: (spread, share) for group, spread, share in result["rows"]}
    assert rows["ota_tails"][0] == pytest.approx(math.sqrt(64 / 3))
    assert rows["ota_mirror"][0] == pytest.approx(math.sqrt(16 / 3))
    assert rows["ota_tails"][1] == pytest.approx(0.8)
    assert rows["ota_mirror"][1] == pytest.approx(0.2)
    assert result["total"] == pytest.approx(math.sqrt(80 / 3))
    assert result["nominal"] == pytest.approx(2.0)
    assert result["gap"] == pytest.approx(0.0, abs=1e-12)


def test_the_larger_group_comes_first_either_way():
    first = if_dc_groups.spread_table(runs_of([4, -4, 4, -4], [2, 2, -2, -2]))
    second = if_dc_groups.spread_table(runs_of([2, 2, -2, -2], [4, -4, 4, -4]))
    assert [row[0] for row in first["rows"][:2]] == ["ota_tails", "ota_mirror"]
    assert [row[0] for row in second["rows"][:2]] == ["ota_mirror", "ota_tails"]


def test_a_whole_circuit_that_is_not_the_sum_shows_a_gap():
    runs = runs_of([4, -4, 4, -4], [2, 2, -2, -2])
    runs["all"][3] += 1.5
    assert if_dc_groups.spread_table(runs)["gap"] == pytest.approx(1.5)


def test_a_missing_group_or_sample_fails():
    runs = runs_of([4, -4, 4, -4], [2, 2, -2, -2])
    del runs["ota_pair"]
    with pytest.raises(GroupError):
        if_dc_groups.spread_table(runs)
    runs = runs_of([4, -4, 4, -4], [2, 2, -2, -2])
    del runs["core"][2]
    with pytest.raises(GroupError):
        if_dc_groups.spread_table(runs)
    with pytest.raises(GroupError):
        if_dc_groups.sigma([1.0])


# VALUES FILE
def test_values_are_read_by_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(
        "row,where,value,unit,netlist\n"
        "if_dc_op_mismatch,tt hi=1.0 sample 2,-3.5,mV,schematic\n"
        "if_dc_op_mismatch,tt hi=1.0 sample 1,1.25,mV,schematic\n"
        "if_dc_op_mismatch,tt hi=1.0,9.9,mV,schematic\n"
        "other_row,tt hi=1.0 sample 1,7,mV,schematic\n"
    )
    assert if_dc_groups.sample_values(path, "if_dc_op_mismatch") == {1: 1.25, 2: -3.5}


def test_a_garbled_or_empty_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nif_dc_op_mismatch,tt hi=1.0 sample 1,nan,mV,schematic\n")
    with pytest.raises(GroupError):
        if_dc_groups.sample_values(path, "if_dc_op_mismatch")
    path.write_text("row,where,value,unit,netlist\nif_dc_op_mismatch,tt hi=1.0 sample 1,1.2.3,mV,schematic\n")
    with pytest.raises(ValueError):
        if_dc_groups.sample_values(path, "if_dc_op_mismatch")
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(GroupError):
        if_dc_groups.sample_values(path, "if_dc_op_mismatch")
    with pytest.raises(OSError):
        if_dc_groups.sample_values(tmp_path / "absent.csv", "if_dc_op_mismatch")
