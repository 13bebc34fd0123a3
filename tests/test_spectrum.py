import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import spectrum  # noqa: E402
from spectrum import WaveformError, mixer_figures, read_wrdata, three_tone_figures, tone  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 25e-12
VDD = 1.8


def grid(length=2e-6, start=20e-6):
    count = int(round(length / STEP))
    return start + STEP * np.arange(count + 1)


def sine(time, amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def waveforms(time, if_amplitude=4e-3, lo_at_if=20e-6, gate1=0.15, gate2=0.15, level=0.91, supply=250e-6):
    v_if = level + sine(time, if_amplitude, spectrum.F_IF, 0.3) + sine(time, lo_at_if, spectrum.F_LO, 1.1)
    v_if += sine(time, 3e-3, spectrum.F_RF - spectrum.F_LO)  # the cancelled fundamental product, left in
    v_g1 = 0.5 + sine(time, gate1, spectrum.F_LO) + sine(time, 0.4e-3, spectrum.F_RF)
    v_g2 = 0.5 + sine(time, gate2, spectrum.F_LO, np.pi) + sine(time, 0.4e-3, spectrum.F_RF)
    i_vdd = -supply + sine(time, 30e-6, 2 * spectrum.F_LO)
    return v_if, v_g1, v_g2, i_vdd


# KNOWN TONES
def test_tone_reads_peak_amplitude():
    time = grid()
    assert tone(time, sine(time, 2.5e-3, 2e6, 0.7), 2e6) == pytest.approx(2.5e-3, rel=1e-9)
    assert tone(time, sine(time, 0.2, 433e6), 433e6) == pytest.approx(0.2, rel=1e-9)


def test_tone_rejects_neighbours():
    time = grid()
    mixed = sine(time, 1.0, 435e6) + sine(time, 1.0, 866e6) + sine(time, 1.0, 868e6)
    assert tone(time, mixed, 2e6) < 1e-9
    assert tone(time, mixed, 433e6) < 1e-9


def test_mixer_figures_of_known_tones():
    time = grid()
    figures = mixer_figures(time, *waveforms(time), VDD)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.15 / 20e-6), abs=1e-6)
    assert figures["if_dc_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["if_dc_v"] == pytest.approx(0.91, abs=1e-9)
    assert figures["idd_ua"] == pytest.approx(250.0, abs=1e-6)


def test_if_below_mid_supply_is_negative():
    time = grid()
    figures = mixer_figures(time, *waveforms(time, level=0.87), VDD)
    assert figures["if_dc_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_gain_scales_with_if_amplitude():
    time = grid()
    small = mixer_figures(time, *waveforms(time, if_amplitude=2e-3), VDD)["gain_db"]
    large = mixer_figures(time, *waveforms(time, if_amplitude=4e-3), VDD)["gain_db"]
    assert large - small == pytest.approx(20 * np.log10(2), abs=1e-6)


# SWAPPED BINS
def test_swapped_lo_and_if_bins_read_swapped():
    time = grid()
    v_if = 0.9 + sine(time, 20e-6, spectrum.F_IF) + sine(time, 4e-3, spectrum.F_LO)
    _, v_g1, v_g2, i_vdd = waveforms(time)
    figures = mixer_figures(time, v_if, v_g1, v_g2, i_vdd, VDD)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(20e-3), abs=1e-6)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.15 / 4e-3), abs=1e-6)


def test_rf_tone_is_not_the_lo():
    time = grid()
    v_if, _, _, i_vdd = waveforms(time)
    gate = 0.5 + sine(time, 0.15, spectrum.F_RF)
    figures = mixer_figures(time, v_if, gate, gate, i_vdd, VDD)
    assert figures["lo_gate_mv"] < 1e-6


# WORST GATE IN BOTH ORDERS
@pytest.mark.parametrize("gate1, gate2", [(0.15, 0.12), (0.12, 0.15)])
def test_rejection_takes_the_smaller_gate(gate1, gate2):
    time = grid()
    figures = mixer_figures(time, *waveforms(time, gate1=gate1, gate2=gate2), VDD)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.12 / 20e-6), abs=1e-6)


# TRUNCATED AND DRIFTING WINDOWS
def test_truncated_window_fails():
    time = grid(length=1.5e-6)
    with pytest.raises(WaveformError):
        mixer_figures(time, *waveforms(time), VDD)


def test_window_of_broken_periods_fails():
    time = grid(length=2.0004e-6)
    with pytest.raises(WaveformError):
        mixer_figures(time, *waveforms(time), VDD)


def test_non_uniform_grid_fails():
    time = grid()
    time[100] += 0.3 * STEP
    with pytest.raises(WaveformError):
        mixer_figures(time, *waveforms(time), VDD)


@pytest.mark.parametrize("slope", [1.5e3, -1.5e3])
def test_drifting_if_fails(slope):
    time = grid()
    v_if, v_g1, v_g2, i_vdd = waveforms(time)
    with pytest.raises(WaveformError, match="drifts"):
        mixer_figures(time, v_if + slope * (time - time[0]), v_g1, v_g2, i_vdd, VDD)


def test_small_drift_passes():
    time = grid()
    v_if, v_g1, v_g2, i_vdd = waveforms(time)
    figures = mixer_figures(time, v_if + 0.4e3 * (time - time[0]), v_g1, v_g2, i_vdd, VDD)
    assert figures["if_drift_mv"] == pytest.approx(0.4, rel=1e-3)


def test_supply_sign_is_checked():
    time = grid()
    v_if, v_g1, v_g2, i_vdd = waveforms(time)
    with pytest.raises(WaveformError):
        mixer_figures(time, v_if, v_g1, v_g2, -i_vdd, VDD)


# FILES
def test_reads_ngspice_wrdata():
    data = read_wrdata(CASES / "wrdata_short.txt", ["time", "if", "gate1", "gate2", "supply"])
    assert data["time"][1] == pytest.approx(2.0e-05 + 2.5e-11)
    assert data["supply"][0] == pytest.approx(-2.5e-4)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_wrdata(CASES / "no_such_window.txt", ["time"])


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["time", "if", "gate1", "gate2", "supply"])


def test_missing_column_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_short.txt", ["time", "if", "gate3"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "window.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(empty, ["time"])


# THREE-TONE WINDOW
def three_tones(time, levels, slope=0.0, level=0.91, gate1=0.15, gate2=0.15, lo_at_if=20e-6):
    v_if = level + slope * (time - time[0]) + sine(time, lo_at_if, spectrum.F_LO, 1.1) + sine(time, 5e-3, 2 * spectrum.F_LO)
    v_g1 = 0.5 + sine(time, gate1, spectrum.F_LO)
    v_g2 = 0.5 + sine(time, gate2, spectrum.F_LO, np.pi)
    for offset, amplitude in zip(spectrum.IF_OFFSETS, levels):
        v_if += sine(time, amplitude, offset, 0.4 + offset / 1e6)
        v_if += sine(time, 3e-3, 2 * spectrum.F_LO + offset - spectrum.F_LO)  # the cancelled fundamental product
        v_g1 += sine(time, 0.4e-3, 2 * spectrum.F_LO + offset)
        v_g2 += sine(time, 0.4e-3, 2 * spectrum.F_LO + offset)
    v_if += sine(time, 0.5e-3, 0.5e6) + sine(time, 0.5e-3, 1e6)  # second order of the tones' spacing
    i_vdd = -250e-6 + sine(time, 30e-6, 2 * spectrum.F_LO)
    return v_if, v_g1, v_g2, i_vdd


def test_three_tones_of_known_amplitudes():
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, [8e-3, 4e-3, 2e-3]), VDD)
    assert figures["gain_1m5_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-6)
    assert figures["gain_2m0_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["gain_2m5_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(figures["gain_2m0_db"], abs=1e-9)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.15 / 20e-6), abs=1e-6)
    assert figures["if_dc_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(250.0, abs=1e-6)


def test_swapped_offsets_read_swapped():
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, [2e-3, 4e-3, 8e-3]), VDD)
    assert figures["gain_1m5_db"] == pytest.approx(20 * np.log10(2.0), abs=1e-6)
    assert figures["gain_2m5_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-6)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-6)


@pytest.mark.parametrize("levels", [[5e-3, 5.3e-3, 5.1e-3], [5.1e-3, 5.3e-3, 5e-3], [5.3e-3, 5e-3, 5.1e-3], [5.1e-3, 5e-3, 5.3e-3]])
def test_flatness_is_the_spread_in_any_order(levels):
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, levels), VDD)
    assert figures["flatness_db"] == pytest.approx(20 * np.log10(5.3 / 5.0), abs=1e-6)


@pytest.mark.parametrize("gate1, gate2", [(0.15, 0.12), (0.12, 0.15)])
def test_three_tone_rejection_takes_the_smaller_gate(gate1, gate2):
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, [4e-3] * 3, gate1=gate1, gate2=gate2), VDD)
    assert figures["lo_rejection_db"] == pytest.approx(20 * np.log10(0.12 / 20e-6), abs=1e-6)


@pytest.mark.parametrize("slope", [600.0, -600.0])
def test_three_tone_window_drifting_by_more_than_1_mv_fails(slope):
    time = grid(length=4e-6, start=10e-6)  # 1.2 mV between the halves' means
    with pytest.raises(WaveformError, match="drifts"):
        three_tone_figures(time, *three_tones(time, [4e-3] * 3, slope=slope), VDD)


def test_three_tone_window_drifting_by_less_passes():
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, [4e-3] * 3, slope=-200.0), VDD)
    assert figures["if_drift_mv"] == pytest.approx(-0.4, rel=1e-3)


def test_three_tones_on_the_single_tone_window_fail():
    time = grid(length=2e-6, start=10e-6)
    with pytest.raises(WaveformError):
        three_tone_figures(time, *three_tones(time, [4e-3] * 3), VDD)


def test_three_tones_with_a_missing_tone_read_far_from_flat():
    time = grid(length=4e-6, start=10e-6)
    figures = three_tone_figures(time, *three_tones(time, [4e-3, 0.0, 4e-3]), VDD)
    assert figures["flatness_db"] > 100
