import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import spectrum  # noqa: E402
from quadrature import COLUMNS, IRR_CEILING_DB, figures_of, image_rejection_db, quadrature_figures, wrapped_degrees  # noqa: E402
from spectrum import WaveformError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "quadrature.py"
STEP = 25e-12
VDD = 1.8


def grid(length=1e-6, start=10e-6):
    count = int(round(length / STEP))
    return start + STEP * np.arange(count + 1)


def sine(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def channel(time, if_amplitude, if_phase_deg, level, lo_at_if, gate1, gate2, lo_phase_deg):
    v_if = level + sine(time, if_amplitude, spectrum.F_IF, if_phase_deg) + sine(time, lo_at_if, spectrum.F_LO, 40.0)
    v_if += sine(time, 2e-3, 2 * spectrum.F_LO, 2 * lo_phase_deg)  # 2LO ripple
    v_g1 = 0.5 + sine(time, gate1, spectrum.F_LO, lo_phase_deg) + sine(time, 0.4e-3, spectrum.F_RF)
    v_g2 = 0.5 + sine(time, gate2, spectrum.F_LO, lo_phase_deg + 180) + sine(time, 0.4e-3, spectrum.F_RF)
    return v_if, v_g1, v_g2


def window(
    time,
    amplitude_i=4e-3,
    amplitude_q=4e-3,
    lag_deg=90.0,
    level_i=0.91,
    level_q=0.91,
    lo_at_if_i=20e-6,
    lo_at_if_q=20e-6,
    gates_i=(0.15, 0.15),
    gates_q=(0.15, 0.15),
    supply=500e-6,
):
    """Columns in the order of COLUMNS, with the Q channel's IF lagging the I channel's by lag_deg."""
    if_i, g1_i, g2_i = channel(time, amplitude_i, 30.0, level_i, lo_at_if_i, *gates_i, 0.0)
    if_q, g1_q, g2_q = channel(time, amplitude_q, 30.0 - lag_deg, level_q, lo_at_if_q, *gates_q, 45.0)
    i_vdd = -supply + sine(time, 40e-6, 2 * spectrum.F_LO)
    return time, if_i, if_q, g1_i, g2_i, g1_q, g2_q, i_vdd


def swapped(columns):
    time, if_i, if_q, g1_i, g2_i, g1_q, g2_q, i_vdd = columns
    return time, if_q, if_i, g1_q, g2_q, g1_i, g2_i, i_vdd


def formula_db(ratio, error_deg):
    cosine = np.cos(np.radians(error_deg))
    return 10 * np.log10((1 + 2 * ratio * cosine + ratio**2) / (1 - 2 * ratio * cosine + ratio**2))


# IMAGE REJECTION FORMULA
@pytest.mark.parametrize("ratio, error_deg", [(1.02, 0.0), (1.0, 1.5), (0.97, -2.0), (1.1, 10.0), (0.5, 120.0), (2.0, -170.0)])
def test_image_rejection_follows_the_formula(ratio, error_deg):
    assert image_rejection_db(ratio, error_deg) == pytest.approx(formula_db(ratio, error_deg), abs=1e-9)


def test_image_rejection_of_a_known_pair():
    # 0.2 dB and 1.5 degrees give about 35 dB
    assert image_rejection_db(10 ** (0.2 / 20), 1.5) == pytest.approx(35.17, abs=0.01)


def test_balanced_pair_has_finite_rejection():
    assert image_rejection_db(1.0, 0.0) == IRR_CEILING_DB
    assert image_rejection_db(1.0, 180.0) == -IRR_CEILING_DB


def test_nearly_balanced_pair_keeps_its_precision():
    assert image_rejection_db(1.0001, 0.001) == pytest.approx(formula_db(1.0001, 0.001), abs=1e-4)
    half_sine = np.sin(np.radians(1e-6) / 2)
    assert image_rejection_db(1.0, 1e-6) == pytest.approx(-20 * np.log10(half_sine), abs=1e-6)


def test_non_positive_ratio_fails():
    with pytest.raises(WaveformError):
        image_rejection_db(0.0, 0.0)
    with pytest.raises(WaveformError):
        image_rejection_db(float("nan"), 0.0)


@pytest.mark.parametrize("angle, wrapped", [(0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (270.0, -90.0), (-190.0, 170.0), (181.0, -179.0)])
def test_wrapped_degrees(angle, wrapped):
    assert wrapped_degrees(angle) == pytest.approx(wrapped, abs=1e-12)


# KNOWN WINDOWS
def test_known_ratio_and_phase():
    time = grid()
    figures = quadrature_figures(*window(time, amplitude_q=4.4e-3, lag_deg=87.0), VDD)
    assert figures["gain_i_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["gain_q_db"] == pytest.approx(20 * np.log10(4.4), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["gain_ratio_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(formula_db(1.1, 3.0), abs=1e-5)
    assert figures["idd_ua"] == pytest.approx(500.0, abs=1e-6)
    assert figures["if_dc_i_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["if_dc_q_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.15 / 20e-6), abs=1e-6)


def test_late_q_reads_a_negative_phase_error():
    time = grid()
    figures = quadrature_figures(*window(time, lag_deg=92.5), VDD)
    assert figures["phase_error_deg"] == pytest.approx(-2.5, abs=1e-6)
    assert figures["gain_ratio_db"] == pytest.approx(0.0, abs=1e-9)


def test_double_q_reads_6_db():
    time = grid()
    figures = quadrature_figures(*window(time, amplitude_q=8e-3), VDD)
    assert figures["gain_ratio_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["gain_q_db"] - figures["gain_i_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["image_rejection_db"] == pytest.approx(formula_db(2.0, 0.0), abs=1e-6)


def test_leading_q_reads_near_180_degrees():
    time = grid()
    figures = quadrature_figures(*window(time, amplitude_q=3.6e-3, lag_deg=-88.0), VDD)
    assert figures["phase_error_deg"] == pytest.approx(178.0, abs=1e-6)
    assert figures["image_rejection_db"] == pytest.approx(formula_db(0.9, 178.0), abs=1e-5)
    assert figures["image_rejection_db"] < -20


def test_perfect_quadrature_prints():
    time = grid()
    figures = quadrature_figures(*window(time), VDD)
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["image_rejection_db"] > 100
    assert np.isfinite(figures["image_rejection_db"])
    for value in figures.values():
        assert float(f"{value:.6g}") == pytest.approx(value, rel=1e-5, abs=1e-9)


def test_phase_is_independent_of_window_start():
    early = quadrature_figures(*window(grid(start=10e-6), lag_deg=91.0), VDD)
    late = quadrature_figures(*window(grid(start=10.25e-6), lag_deg=91.0), VDD)
    assert early["phase_error_deg"] == pytest.approx(-1.0, abs=1e-6)
    assert late["phase_error_deg"] == pytest.approx(-1.0, abs=1e-6)


# SWAPPED CHANNELS
def test_swapped_channels_read_the_opposite_ratio():
    time = grid()
    columns = window(time, amplitude_q=4.4e-3, lag_deg=87.0)
    straight = quadrature_figures(*columns, VDD)
    crossed = quadrature_figures(*swapped(columns), VDD)
    assert crossed["gain_ratio_db"] == pytest.approx(-straight["gain_ratio_db"], abs=1e-9)
    assert crossed["phase_error_deg"] == pytest.approx(177.0, abs=1e-6)
    assert crossed["image_rejection_db"] == pytest.approx(-straight["image_rejection_db"], abs=1e-6)
    assert crossed["gain_i_db"] == pytest.approx(straight["gain_q_db"], abs=1e-9)


@pytest.mark.parametrize("order", ["straight", "crossed"])
def test_gain_takes_the_weaker_channel(order):
    columns = window(grid(), amplitude_i=4e-3, amplitude_q=3e-3)
    figures = quadrature_figures(*(columns if order == "straight" else swapped(columns)), VDD)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(3.0), abs=1e-6)


@pytest.mark.parametrize("level_i, level_q, worst_mv", [(0.91, 0.87, -30.0), (0.87, 0.91, -30.0), (0.93, 0.89, 30.0), (0.89, 0.93, 30.0)])
def test_if_dc_takes_the_larger_offset_with_its_sign(level_i, level_q, worst_mv):
    figures = quadrature_figures(*window(grid(), level_i=level_i, level_q=level_q), VDD)
    assert figures["if_dc_mv"] == pytest.approx(worst_mv, abs=1e-6)
    assert figures["if_dc_i_mv"] == pytest.approx((level_i - VDD / 2) * 1e3, abs=1e-6)
    assert figures["if_dc_q_mv"] == pytest.approx((level_q - VDD / 2) * 1e3, abs=1e-6)


@pytest.mark.parametrize("lo_i, lo_q", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_lo_rejection_takes_the_leakier_channel(lo_i, lo_q):
    figures = quadrature_figures(*window(grid(), lo_at_if_i=lo_i, lo_at_if_q=lo_q), VDD)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.15 / 40e-6), abs=1e-6)
    assert figures["lo_rejection_i_db"] == pytest.approx(20 * np.log10(0.15 / lo_i), abs=1e-6)
    assert figures["lo_rejection_q_db"] == pytest.approx(20 * np.log10(0.15 / lo_q), abs=1e-6)


@pytest.mark.parametrize("gates_i, gates_q", [((0.15, 0.15), (0.15, 0.12)), ((0.12, 0.15), (0.15, 0.15))])
def test_lo_rejection_takes_the_smaller_gate_of_either_channel(gates_i, gates_q):
    figures = quadrature_figures(*window(grid(), gates_i=gates_i, gates_q=gates_q), VDD)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.12 / 20e-6), abs=1e-6)


# DRIFT
def ramp(time, drift_v):
    """A ramp whose halves' means differ by drift_v."""
    return 2 * drift_v / (time[-1] - time[0]) * (time - time[0])


@pytest.mark.parametrize("index, name", [(1, "channel I"), (2, "channel Q")])
@pytest.mark.parametrize("drift_v", [1.2e-3, -1.2e-3])
def test_drift_on_either_channel_fails(index, name, drift_v):
    columns = list(window(grid()))
    columns[index] = columns[index] + ramp(columns[0], drift_v)
    with pytest.raises(WaveformError, match=f"{name}.*drifts"):
        quadrature_figures(*columns, VDD)


def test_small_drift_passes_on_its_own_channel():
    columns = list(window(grid()))
    columns[2] = columns[2] + ramp(columns[0], -0.4e-3)
    figures = quadrature_figures(*columns, VDD)
    assert figures["if_drift_q_mv"] == pytest.approx(-0.4, rel=1e-3)
    assert figures["if_drift_i_mv"] == pytest.approx(0.0, abs=1e-4)


# BROKEN WINDOWS
def test_truncated_window_fails():
    with pytest.raises(WaveformError):
        quadrature_figures(*window(grid(length=0.9e-6)), VDD)


def test_window_of_broken_periods_fails():
    with pytest.raises(WaveformError):
        quadrature_figures(*window(grid(length=1.0004e-6)), VDD)


def test_non_uniform_grid_fails():
    time = grid()
    time[100] += 0.3 * STEP
    with pytest.raises(WaveformError):
        quadrature_figures(*window(time), VDD)


def test_supply_sign_is_checked():
    columns = list(window(grid()))
    columns[-1] = -columns[-1]
    with pytest.raises(WaveformError):
        quadrature_figures(*columns, VDD)


def test_silent_channel_reads_no_gain_and_no_rejection():
    figures = quadrature_figures(*window(grid(), amplitude_q=0.0), VDD)
    assert figures["gain_db"] < -100
    assert figures["gain_db"] == figures["gain_q_db"]
    assert figures["image_rejection_db"] == pytest.approx(0.0, abs=1e-6)


# FILES AND MAIN
def write_window(folder, columns, names=COLUMNS):
    header = "".join(f" {name:<16}" for name in names)
    np.savetxt(folder / "window.txt", np.column_stack(columns), fmt="% .12e", header=header, comments="")


def run_main(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, timeout=60)


def test_figures_of_a_window_file(tmp_path):
    write_window(tmp_path, window(grid(), amplitude_q=4.4e-3, lag_deg=87.0))
    figures = figures_of(tmp_path, VDD)
    assert figures["gain_ratio_db"] == pytest.approx(20 * np.log10(1.1), abs=1e-5)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-4)


def test_main_prints_every_figure(tmp_path):
    write_window(tmp_path, window(grid(), amplitude_q=8e-3))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_ratio_db"]) == pytest.approx(6.0206, abs=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(500.0, abs=1e-3)
    assert len(printed) == 15


def test_main_prints_a_balanced_pair(tmp_path):
    write_window(tmp_path, window(grid()))
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert np.isfinite(float(printed["image_rejection_db"]))


def test_main_fails_on_a_missing_column(tmp_path):
    columns = window(grid())
    write_window(tmp_path, columns[:-2] + columns[-1:], COLUMNS[:-2] + COLUMNS[-1:])
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "gate2_q" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_main_fails_on_a_renamed_column(tmp_path):
    write_window(tmp_path, window(grid()), [name.replace("if_q", "ifq") for name in COLUMNS])
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "if_q" in result.stderr


def test_main_fails_on_a_non_numeric_line(tmp_path):
    write_window(tmp_path, window(grid()))
    lines = (tmp_path / "window.txt").read_text().splitlines(keepends=True)
    lines[2000] = lines[2000].replace("e-01", "e-0l", 1)
    (tmp_path / "window.txt").write_text("".join(lines))
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_main_fails_on_a_line_cut_short(tmp_path):
    write_window(tmp_path, window(grid()))
    text = (tmp_path / "window.txt").read_text()
    (tmp_path / "window.txt").write_text(text[: len(text) - 40])
    assert run_main(tmp_path).returncode != 0


def test_main_fails_on_a_truncated_file(tmp_path):
    write_window(tmp_path, [column[:-1000] for column in window(grid())])
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_main_fails_on_drift(tmp_path):
    columns = list(window(grid()))
    columns[1] = columns[1] + ramp(columns[0], 1.5e-3)
    write_window(tmp_path, columns)
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "drifts" in result.stderr


def test_main_fails_without_a_window(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_main_fails_without_a_supply_voltage(tmp_path):
    write_window(tmp_path, window(grid()))
    assert run_main(tmp_path, vdd=None).returncode != 0
    assert run_main(tmp_path, vdd="high").returncode != 0


# SETTLING BASELINE
def test_settling_mean_leaves_the_fitted_phase_alone():
    # 0.8 mV of settling with a bend, under the 1 mV drift limit, on the I channel only
    time = grid()
    columns = list(window(time, lag_deg=91.0))
    span = (time - time[0]) / (time[-1] - time[0])
    columns[1] = columns[1] + 0.8e-3 * span - 0.3e-3 * span**2
    figures = quadrature_figures(*columns, VDD)
    assert figures["phase_error_deg"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["gain_ratio_db"] == pytest.approx(0.0, abs=1e-5)
    # a DFT over the same two IF periods misreads it
    plain = spectrum.phasor(time, columns[2], spectrum.F_IF) / spectrum.phasor(time, columns[1], spectrum.F_IF)
    assert abs(np.degrees(np.angle(plain)) + 90.0 + 1.0) > 0.3


def test_fitted_phasor_agrees_with_the_dft_on_a_clean_tone():
    time = grid()
    values = 0.9 + sine(time, 3e-3, spectrum.F_IF, -65.0)
    fitted = spectrum.fitted_phasor(time, values, spectrum.F_IF)
    assert abs(fitted) == pytest.approx(3e-3, rel=1e-9)
    assert np.degrees(np.angle(fitted)) == pytest.approx(-65.0, abs=1e-7)
    assert fitted == pytest.approx(spectrum.phasor(time, values, spectrum.F_IF), abs=1e-12)


def test_fitted_phasor_needs_a_window_of_whole_periods():
    time = grid(length=0.9e-6)
    with pytest.raises(WaveformError):
        spectrum.fitted_phasor(time, sine(time, 1e-3, spectrum.F_IF), spectrum.F_IF)
