import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import large_signal  # noqa: E402
from spectrum import F_IF, F_LO, WaveformError  # noqa: E402

STEP = 25e-12


def window(start=18e-6, length=2e-6):
    return start + STEP * np.arange(int(round(length / STEP)) + 1)


def waves(amplitude=0.6, level=0.93, ramp=0.0):
    time = window()
    share = (time - time[0]) / (time[-1] - time[0])
    v_if = level + ramp * share + amplitude * np.cos(2 * np.pi * F_IF * time) + 1e-3 * np.cos(2 * np.pi * F_LO * time)
    v_ifi = v_if + 0.1 * np.cos(2 * np.pi * 2 * F_LO * time)
    supply = -299e-6 * np.ones_like(time)
    return time, v_if, v_ifi, supply


# WINDOW FIGURES
def test_figures_of_a_large_if():
    time, v_if, v_ifi, supply = waves()
    figures, settled = large_signal.large_signal_figures(time, v_if, v_ifi, supply, 1.8, 0.08)
    assert settled
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.6 / 0.08), abs=1e-4)
    assert figures["if_dc_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["if_max_v"] == pytest.approx(1.531, abs=2e-3)
    assert figures["if_min_v"] == pytest.approx(0.329, abs=2e-3)
    assert figures["ifi_max_v"] > figures["if_max_v"] and figures["ifi_min_v"] < figures["if_min_v"]
    assert figures["idd_ua"] == pytest.approx(299.0)


def test_a_drifting_window_gives_no_gain():
    time, v_if, v_ifi, supply = waves(ramp=-3e-3)
    figures, settled = large_signal.large_signal_figures(time, v_if, v_ifi, supply, 1.8, 0.08)
    assert not settled
    assert "gain_db" not in figures
    assert figures["if_drift_mv"] == pytest.approx(-1.5, abs=0.01)


def test_figures_need_a_positive_rf():
    time, v_if, v_ifi, supply = waves()
    with pytest.raises(WaveformError):
        large_signal.large_signal_figures(time, v_if, v_ifi, supply, 1.8, 0.0)


def test_post_fails_after_printing_a_drifting_window(tmp_path, capsys):
    time, v_if, v_ifi, supply = waves(ramp=-3e-3)
    with open(tmp_path / "window.txt", "w") as handle:
        handle.write("time if ifi supply\n")
        for row in zip(time, v_if, v_ifi, supply):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 152.7\n")
    with pytest.raises(WaveformError):
        large_signal.post(tmp_path, 1.8, 80.0)
    printed = large_signal.read_figures(capsys.readouterr().out)
    assert printed["if_drift_mv"] == pytest.approx(-1.5, abs=0.01)
    assert printed["analysis_s"] == 152.7
    assert "gain_db" not in printed


# RECORD
def write_run(folder, corner, level, gain, dc=1.0, text=None):
    run = folder / "spec" / "large_signal" / f"{corner}_rf_mv_{level:.1f}"
    run.mkdir(parents=True)
    figures = {"if_dc_mv": dc, "if_max_v": 1.2, "if_min_v": 0.6, "ifi_max_v": 1.25, "ifi_min_v": 0.5, "if_drift_mv": -0.02, "idd_ua": 299.5, "analysis_s": 150.0}
    if gain is not None:
        figures["gain_db"] = gain
    lines = text if text is not None else "\n".join(f"{name} = {value}" for name, value in figures.items())
    (run / "post.log").write_text(lines + "\n")


def test_compression_is_taken_against_the_1mv_run_of_each_corner(tmp_path):
    for corner, gains in (("tt", (18.88, 17.43)), ("ss_cold", (19.63, 17.93))):
        write_run(tmp_path, corner, 80.0, gains[1])
        write_run(tmp_path, corner, 1.0, gains[0])
    runs = large_signal.collect(tmp_path / "spec" / "large_signal")
    squeezed = large_signal.compressions(runs)
    assert squeezed[("tt", 80.0)] == pytest.approx(1.45)
    assert squeezed[("ss_cold", 80.0)] == pytest.approx(1.70)
    assert squeezed[("tt", 1.0)] == 0.0


@pytest.mark.parametrize("order", [["tt", "ss_cold"], ["ss_cold", "tt"]])
def test_record_rows_follow_the_corner_order(tmp_path, order):
    write_run(tmp_path, "ss_cold", 1.0, 19.63)
    write_run(tmp_path, "tt", 10.0, 18.86)
    write_run(tmp_path, "tt", 1.0, 18.88)
    rows = large_signal.table_rows(large_signal.collect(tmp_path / "spec" / "large_signal"), order)
    assert [row[0] for row in rows] == (["tt", "tt", "ss_cold"] if order[0] == "tt" else ["ss_cold", "tt", "tt"])
    tt_rows = [row for row in rows if row[0] == "tt"]
    assert [row[1] for row in tt_rows] == ["1", "10"]
    assert tt_rows[1][3] == "0.02"


def test_a_run_without_gain_is_recorded_and_written(tmp_path, monkeypatch):
    monkeypatch.setattr(large_signal, "ROOT", tmp_path)
    write_run(tmp_path, "tt", 1.0, 18.88)
    write_run(tmp_path, "tt", 80.0, None, dc=44.8)
    runs = large_signal.write_record(tmp_path / "note.md", tmp_path, "signoff sim x", ["tt"])
    assert large_signal.compressions(runs)[("tt", 80.0)] is None
    note = (tmp_path / "note.md").read_text()
    assert "none, drift check failed" in note and "+44.8" in note
    record = json.loads((tmp_path / "record.json").read_text())
    assert large_signal.gains(record) == {("tt", 1.0): 18.88, ("tt", 80.0): None}


def test_record_fails_on_a_missing_or_garbled_run(tmp_path):
    write_run(tmp_path, "tt", 1.0, 18.88, text="if_dc_mv = 1.0\ngain_db = 18.8")
    with pytest.raises(WaveformError):
        large_signal.collect(tmp_path / "spec" / "large_signal")

    other = tmp_path / "other"
    write_run(other, "tt", 1.0, 18.88, text="if_dc_mv = nan\n")
    with pytest.raises(WaveformError):
        large_signal.collect(other / "spec" / "large_signal")

    empty = tmp_path / "empty" / "spec" / "large_signal"
    empty.mkdir(parents=True)
    with pytest.raises(WaveformError):
        large_signal.collect(empty)

    stray = tmp_path / "stray"
    write_run(stray, "tt", 1.0, 18.88)
    (stray / "spec" / "large_signal" / "tt_hi_1.0").mkdir()
    with pytest.raises(WaveformError):
        large_signal.collect(stray / "spec" / "large_signal")


def test_read_figures_refuses_a_word_for_a_number():
    assert large_signal.read_figures("gain_db = 17.43\nnote: something\n") == {"gain_db": 17.43}
    with pytest.raises(WaveformError):
        large_signal.read_figures("gain_db = high\n")
