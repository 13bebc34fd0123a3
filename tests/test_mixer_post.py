import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from mixer_post import analysis_seconds, figures_of  # noqa: E402
from spectrum import F_LO, IF_OFFSETS, WaveformError  # noqa: E402


def test_reads_the_last_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nNo. of Data Rows : 3\nTotal analysis time (seconds) = 112.7\n"
    assert analysis_seconds(log) == pytest.approx(112.7)


def test_log_without_analysis_time_fails():
    with pytest.raises(WaveformError):
        analysis_seconds("No. of Data Rows : 3\nTotal elapsed time (seconds) = 2.0\n")


# WINDOW FILES
def three_tone_window(levels, slope=0.0, step=100e-12):
    time = 10e-6 + step * np.arange(int(round(4e-6 / step)) + 1)
    v_if = 0.91 + slope * (time - time[0]) + 20e-6 * np.cos(2 * np.pi * F_LO * time)
    for offset, amplitude in zip(IF_OFFSETS, levels):
        v_if += amplitude * np.cos(2 * np.pi * offset * time + 0.3)
    gate1 = 0.5 + 0.15 * np.cos(2 * np.pi * F_LO * time)
    gate2 = 0.5 - 0.15 * np.cos(2 * np.pi * F_LO * time)
    supply = -250e-6 + 0 * time
    return np.column_stack([time, v_if, gate1, gate2, supply])


def write_run(folder, table, log="Total analysis time (seconds) = 112.7\n"):
    header = "".join(f" {name:<16}" for name in ["time", "if", "gate1", "gate2", "supply"])
    np.savetxt(folder / "window.txt", table, fmt="% .9e", delimiter=" ", header=header, comments="")
    (folder / "run.log").write_text(log)


def test_figures_of_a_three_tone_run(tmp_path):
    write_run(tmp_path, three_tone_window([8e-3, 4e-3, 2e-3]))
    figures = figures_of(tmp_path, 1.8)
    assert figures["gain_1m5_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-5)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-5)
    assert figures["gain_2m5_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-5)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-5)
    assert figures["idd_ua"] == pytest.approx(250.0, abs=1e-4)
    assert figures["analysis_s"] == pytest.approx(112.7)


def test_drifting_run_fails(tmp_path):
    write_run(tmp_path, three_tone_window([4e-3] * 3, slope=-600.0))
    with pytest.raises(WaveformError, match="drifts"):
        figures_of(tmp_path, 1.8)


def test_truncated_window_file_fails(tmp_path):
    write_run(tmp_path, three_tone_window([4e-3] * 3)[:-1000])
    with pytest.raises(WaveformError):
        figures_of(tmp_path, 1.8)


def test_window_file_cut_inside_a_line_fails(tmp_path):
    write_run(tmp_path, three_tone_window([4e-3] * 3))
    text = (tmp_path / "window.txt").read_text()
    (tmp_path / "window.txt").write_text(text[: len(text) - 40])
    with pytest.raises(WaveformError):
        figures_of(tmp_path, 1.8)


def test_garbled_window_file_fails(tmp_path):
    write_run(tmp_path, three_tone_window([4e-3] * 3))
    lines = (tmp_path / "window.txt").read_text().splitlines(keepends=True)
    lines[2000] = lines[2000].replace("e-01", "e-0l", 1)
    (tmp_path / "window.txt").write_text("".join(lines))
    with pytest.raises(WaveformError):
        figures_of(tmp_path, 1.8)


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, three_tone_window([4e-3] * 3))
    (tmp_path / "run.log").unlink()
    with pytest.raises(OSError):
        figures_of(tmp_path, 1.8)
