import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
import noise_bench as bench  # noqa: E402
import noise_figure  # noqa: E402
from spectrum import WaveformError  # noqa: E402

STEP = 25e-12


# PATHS
def test_paths_follow_the_injection_nodes():
    assert bench.path_of("xmix.xdriver.xmtail") == "tail"
    assert bench.path_of("xref.xcft") == "tail"
    assert bench.path_of("xref.xmlo") == "tail"
    assert bench.path_of("xmix.xload.xrfl") == "load"
    assert bench.path_of("xref.xmld") == "load"
    assert bench.path_of("xservo.xrx") == "vb"
    assert bench.path_of("xref.xmsv") == "vb"
    assert bench.path_of("xref.xm1") == "rest"
    assert bench.path_of("xmix.xcore.xrb1") == "rest"
    assert bench.path_of("xmix.x93") == "rest"


# COMBINATION
DEVICES = {
    "xmix.xdriver.xmtail": ("tail", 3.0),
    "xmix.xload.xmpa": ("load", 4.0),
    "xservo.xrx": ("vb", 12.0),
    "xmix.xcore.xrb1": ("rest", 5.0),
}
RATIOS = {"tail": 2.0, "load": 0.5, "vb": 1.5}


def test_combination_scales_each_path_once():
    total, lo_off, rows = bench.combine(DEVICES, RATIOS)
    # 6, 2, 18 and 5 counted; a ratio applied twice gives 29.98, tail and vb swapped 24.9
    assert total == pytest.approx(math.sqrt(36 + 4 + 324 + 25), rel=1e-12)
    assert lo_off == pytest.approx(math.sqrt(9 + 16 + 144 + 25), rel=1e-12)
    assert [row[0] for row in rows] == ["xservo.xrx", "xmix.xdriver.xmtail", "xmix.xcore.xrb1", "xmix.xload.xmpa"]
    assert [row[3] for row in rows] == pytest.approx([18.0, 6.0, 5.0, 2.0])


def test_combination_does_not_depend_on_order():
    devices = {f"xref.xm{index}": ("rest", 0.1 * index + 0.01 * index**2) for index in range(1, 9)}
    devices.update(DEVICES)
    forward = bench.combine(devices, RATIOS)
    backward = bench.combine(dict(reversed(list(devices.items()))), dict(reversed(list(RATIOS.items()))))
    assert forward[0] == backward[0]
    assert forward[2][:5] == backward[2][:5]
    assert [row[0] for row in forward[2][:5]] == ["xservo.xrx", "xmix.xdriver.xmtail", "xmix.xcore.xrb1", "xmix.xload.xmpa", "xref.xm8"]


def test_combination_fails_without_a_path_device():
    devices = {name: value for name, value in DEVICES.items() if value[0] != "load"}
    with pytest.raises(bench.BenchError, match="load"):
        bench.combine(devices, RATIOS)


@pytest.mark.parametrize("ratio", [0.01, 25.0, float("nan")])
def test_combination_fails_on_an_implausible_ratio(ratio):
    with pytest.raises(bench.BenchError, match="vb"):
        bench.combine(DEVICES, dict(RATIOS, vb=ratio))


def test_ratios_fail_on_a_missing_transfer():
    running = {path: 1.0 + 0j for path in bench.PATHS}
    resting = dict(running, tail=complex("nan"))
    with pytest.raises(bench.BenchError):
        bench.path_ratios(running, resting)


def test_ac_transfers_need_every_printed_part():
    log = "tail_ac_re = 146985\ntail_ac_im = -266560\nload_ac_re = 39814.9\nload_ac_im = -10104.7\nvb_ac_re = 97994.1\nvb_ac_im = 3.50836E+05\n"
    assert bench.ac_transfers(log)["vb"] == pytest.approx(97994.1 + 350836j)
    with pytest.raises(bench.BenchError):
        bench.ac_transfers(log.replace("vb_ac_im = 3.50836E+05", "vb_ac_im = nan"))


# NOISE FILE
def test_read_noise_sums_the_parts_of_each_instance():
    total, instances = bench.read_noise(CASES / "noise_lo_off.txt")
    values = {name: math.sqrt(power) for name, power in instances.items()}
    assert values == pytest.approx(
        {
            "xmix.xdriver.xmtail": 5e-7,
            "xmix.xload.xmpa": math.sqrt(5) * 1e-7,
            "xservo.xpa": 1e-7,
            "xmix.xcore.xm1": math.sqrt(8) * 1e-7,
            "xref.xrft": 1.3e-7,
            "xmix.xcore.xrb1": 2.6e-7,
        },
        rel=1e-8,
    )
    assert total == pytest.approx(math.sqrt(sum(value**2 for value in values.values()) + 0.2e-7**2), rel=1e-8)


def garbled(folder, edit):
    lines = (CASES / "noise_lo_off.txt").read_text().splitlines(keepends=True)
    path = folder / "noise.txt"
    path.write_text(edit(lines))
    return path


def drop_column(name):
    def edit(lines):
        index = lines[0].split().index(name)
        return "".join(" ".join(word for position, word in enumerate(line.split()) if position != index) + "\n" for line in lines)

    return edit


@pytest.mark.parametrize(
    "edit",
    [
        drop_column("onoise_spectrum"),
        drop_column("onoise_r.xref.xrft.rbody_thermal"),
        drop_column("onoise.m.xmix.xload.xmpa.msky130_fd_pr__pfet_01v8.id"),
        lambda lines: "".join(lines[:2]) + lines[2].replace("2.000000000e+06", "nan", 1) + lines[3],
        lambda lines: "".join(lines[:2]) + lines[2][: len(lines[2]) // 2],
        lambda lines: "".join(lines[:2]),
        lambda lines: "",
    ],
    ids=["no_total", "no_resistor_part", "no_mos_part", "nan", "truncated_row", "missing_row", "empty"],
)
def test_read_noise_fails_on_a_garbled_file(tmp_path, edit):
    with pytest.raises(WaveformError):
        bench.read_noise(garbled(tmp_path, edit))


def test_read_noise_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        bench.read_noise(tmp_path / "lo_off_noise.txt")


def test_contributions_take_the_device_above_kit_levels():
    names = {"xmix.x8": "xmix.xload.xrld", "xmix.x0": "xmix.xdriver.xmtail", "xmix.x1": "xmix.xdriver.xmtail", "xref.xm1": "xref.xm1"}
    instances = {"xmix.x8.x0": 9.0, "xmix.x0": 3.0, "xmix.x1": 1.0, "xref.xm1": 4.0, "xmix.x93": 0.0}
    assert bench.contributions(instances, names) == {
        "xmix.xload.xrld": ("load", 3.0),
        "xmix.xdriver.xmtail": ("tail", 2.0),
        "xref.xm1": ("rest", 2.0),
        "xmix.x93": ("rest", 0.0),
    }


# EXTRACTED TO SCHEMATIC
def test_flatten_names_inner_nets_as_the_extraction():
    devices = {device[0]: device[2] for device in bench.flatten(bench.read_netlist(CASES / "noise_schematic.spice"), "core")}
    assert devices["xamp.xmt"] == ["xamp_src", "tail", "vss", "vss"]
    assert devices["xbias.xmp"] == ["tail", "tail", "vdd", "vdd"]


def test_extracted_devices_map_to_schematic_names():
    names, unmatched = bench.map_extracted(
        bench.read_netlist(CASES / "noise_extracted.spice"), "core", bench.read_netlist(CASES / "noise_schematic.spice"), "core"
    )
    assert names == {
        "x0": "xamp.xmt",
        "x1": "xamp.xmt",
        "x2": "xamp.xma",
        "x3": "xamp.xrl",
        "x4": "xbias.xmp",
        "x5": "xbias.xrb",
        "x6": "x6",
        "x7": "x7",
        "x9": "x9",
    }
    assert sorted(unmatched) == ["x6", "x9"]


def test_mapping_fails_on_a_port_count_mismatch(tmp_path):
    extracted = (CASES / "noise_extracted.spice").read_text().replace("IN OUT\n", "IN OUT EXTRA\n", 1)
    (tmp_path / "core.spice").write_text(extracted)
    with pytest.raises(bench.BenchError):
        bench.map_extracted(bench.read_netlist(tmp_path / "core.spice"), "core", bench.read_netlist(CASES / "noise_schematic.spice"), "core")


# TONES
def window(start=1e-6, length=2e-6):
    return start + STEP * np.arange(int(round(length / STEP)) + 1)


def test_tone_transfers_survive_a_drifting_window():
    time = window()
    expected = {"tail": 7e5 * np.exp(2.2j), "load": 4.1e4 * np.exp(0.1j), "vb": -3.1e5 + 0.5e5j}
    amplitudes = {path: bench.INJECTIONS[path][2] for path in bench.PATHS}
    offset = time - time[0]
    wave = 0.9 + 1.2e3 * offset - 0.5e8 * offset**2 + 1e-3 * np.cos(2 * np.pi * 433e6 * time)
    for path, (_, frequency, _) in bench.INJECTIONS.items():
        # the source is A sin(2 pi f t), a phasor of -jA
        wave = wave + (expected[path] * -1j * amplitudes[path] * np.exp(2j * np.pi * frequency * time)).real
    transfers = bench.tone_transfers(time, wave, amplitudes)
    for path in bench.PATHS:
        assert transfers[path] == pytest.approx(expected[path], rel=2e-3)


def test_tone_transfers_need_whole_periods():
    time = window(length=2.1e-6)
    with pytest.raises(WaveformError):
        bench.tone_transfers(time, np.zeros_like(time), {path: 1e-9 for path in bench.PATHS})


# COMMAND
def test_bench_fails_without_the_range(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "noise_bench.py")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HI" in result.stderr


# NOISE FIGURE
def test_noise_figure_of_a_known_case():
    # 1 kohm at 290 K gives 4.0 nV/sqrt(Hz); at unity gain a density of twice the source's in both
    # sidebands, 2 x 4.0 x sqrt(2), is a double-sideband factor of 1 + 4 = 5
    source = math.sqrt(4 * 1.380649e-23 * 290 * 1e3)
    dsb, ssb = noise_figure.noise_figure_db(2 * source * math.sqrt(2), 0.0)
    assert dsb == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert ssb - dsb == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_noise_figure_falls_with_gain():
    low = noise_figure.noise_figure_db(1e-6, 14.0)[0]
    high = noise_figure.noise_figure_db(1e-6, 20.0)[0]
    assert high < low - 5


def test_noise_figure_table_reads_each_corner_in_either_order(tmp_path):
    lines = ["row,where,value,unit,netlist"]
    corners = noise_figure.CORNERS
    for index, corner in enumerate(corners):
        lines.append(f"gain_hi,{corner} hi=1.0,{16 + index},dB,extracted")
        lines.append(f"gain_lo,{corner} hi=0.0,{9 + index},dB,extracted")
        lines.append(f"if_noise,{corner} hi=1.0,{900 + 10 * index},nV/rtHz,extracted")
    forward = tmp_path / "forward.csv"
    forward.write_text("\n".join(lines) + "\n")
    backward = tmp_path / "backward.csv"
    backward.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    text = noise_figure.table(noise_figure.read_rows(forward))
    assert text == noise_figure.table(noise_figure.read_rows(backward))
    assert "| ff_hot_high_rc | 940 | 20.00 |" in text


def test_noise_figure_table_fails_on_a_missing_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain_hi,tt hi=1.0,19,dB,x\nif_noise,tt hi=1.0,950,nV/rtHz,x\n")
    with pytest.raises(noise_figure.FigureError):
        noise_figure.table(noise_figure.read_rows(path))


def test_noise_figure_refuses_a_garbled_density():
    with pytest.raises(noise_figure.FigureError):
        noise_figure.noise_figure_db(float("nan"), 19.0)
