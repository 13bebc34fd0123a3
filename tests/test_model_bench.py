import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import iv

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import model_bench as bench  # noqa: E402
import model_sweep  # noqa: E402
from spectrum import F_IF, F_LO, F_RF, WaveformError  # noqa: E402

STEP = 25e-12
VT = 0.025865

# tt-like parameters, with the common-mode tone and mismatch off where a closed form is wanted
PARAMETERS = {
    "n": 2.52,
    "itot": 79.7e-6,
    "vt": VT,
    "dvt": 0.0,
    "rif": 42.8e3,
    "cif": 574e-15,
    "k_rf": 0.451,
    "lo1_amp": 0.1636,
    "lo2_amp": 0.1636,
    "lo2_deg": 180.0,
    "cm_amp": 0.0,
    "cm_deg": 0.0,
}


def grid(length=1e-6, start=0.2e-6):
    count = int(round(length / STEP))
    return start + STEP * np.arange(count + 1)


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# TONES
def test_phasor_gives_amplitude_and_phase():
    time = grid()
    wave = 0.16 * np.cos(2 * np.pi * F_LO * time + 0.7) + 0.01 * np.cos(2 * np.pi * 2 * F_LO * time - 1.2)
    assert abs(bench.phasor(time, wave, F_LO)) == pytest.approx(0.16, rel=1e-6)
    assert np.angle(bench.phasor(time, wave, F_LO)) == pytest.approx(0.7, abs=1e-6)
    assert np.angle(bench.phasor(time, wave, 2 * F_LO)) == pytest.approx(-1.2, abs=1e-6)


def test_degrees_wraps_to_half_turns():
    assert bench.degrees(math.radians(190)) == pytest.approx(-170)
    assert bench.degrees(math.radians(-181)) == pytest.approx(179)


# BLOCK RESULTS
def block_case(folder, rif=40e3, cif=600e-15, cm_phase=-1.2, lo_phase=0.4):
    time = grid()
    theta = 2 * np.pi * F_LO * time + lo_phase
    common = 0.01 * np.cos(2 * theta + cm_phase) + 0.45e-3 * np.cos(2 * np.pi * F_RF * time)
    gate1 = 0.58 + 0.16 * np.cos(theta) + common
    gate2 = 0.58 + 0.15 * np.cos(theta + np.pi) + common
    if_current = 0.2e-6 * np.cos(2 * np.pi * F_IF * time)
    write_columns(folder / "gates.txt", ["time", "gate1", "gate2", "ifi_current"], [time, gate1, gate2, if_current])

    # The probe drives IFI, the circuit draws Y V, and the source carries minus that.
    omega = 2 * np.pi * F_IF
    probe = 10e-3 * np.exp(1j * omega * time)
    transfer = 0.99 * np.exp(-0.01j)
    admittance = (1 / rif + 1j * omega * cif) * transfer
    write_columns(
        folder / "load.txt",
        ["time", "ifi", "if", "ifi_current"],
        [time, 0.9 + probe.real, 0.9 + (probe * transfer).real, -(probe * admittance).real],
    )
    log = "itot = 7.97e-05\nvt = 0.025865\nn_slope = 2.52\nvb_start = 0.5834\nldp_mean = 1.4011\nldn_mean = 1.4012\n"
    return log, "dvt = 1.5e-4\n"


def test_read_blocks_recovers_load_and_tones(tmp_path):
    log, offset = block_case(tmp_path)
    parameters = bench.read_blocks(tmp_path, log, offset)
    assert parameters["rif"] == pytest.approx(40e3, rel=1e-6)
    assert parameters["cif"] == pytest.approx(600e-15, rel=1e-5)
    assert parameters["k_rf"] == pytest.approx(0.45, rel=1e-6)
    assert parameters["lo1_amp"] == pytest.approx(0.16, rel=1e-6)
    assert parameters["lo2_amp"] == pytest.approx(0.15, rel=1e-6)
    assert parameters["lo2_deg"] == pytest.approx(180, abs=1e-4) or parameters["lo2_deg"] == pytest.approx(-180, abs=1e-4)
    assert parameters["cm_amp"] == pytest.approx(0.01, rel=1e-6)
    assert parameters["cm_deg"] == pytest.approx(math.degrees(-1.2), abs=1e-4)
    assert parameters["dvt"] == pytest.approx(1.5e-4)
    assert parameters["g_mix"] == pytest.approx(0.2e-6 / 0.45e-3, rel=1e-6)


def test_read_blocks_fails_on_a_missing_figure(tmp_path):
    log, offset = block_case(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.read_blocks(tmp_path, log.replace("n_slope", "slope"), offset)


def test_read_blocks_fails_on_an_implausible_slope(tmp_path):
    log, offset = block_case(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.read_blocks(tmp_path, log.replace("n_slope = 2.52", "n_slope = 0.2"), offset)


# MODEL
def test_hold_start_is_the_bessel_mean():
    nvt = PARAMETERS["n"] * VT
    x = PARAMETERS["lo1_amp"] / nvt
    assert bench.hold_start(PARAMETERS, []) == pytest.approx(-nvt * math.log(iv(0, x)), abs=1e-7)


def test_settled_model_allows_a_share_of_a_large_if():
    time = grid(bench.MODEL_WINDOW)
    ramp = 4e-3 * (time - time[0]) / (time[-1] - time[0])
    large = 0.9 + ramp + 1.0 * np.cos(2 * np.pi * F_IF * time)
    bench.settled_model(time, large, 1.0)
    with pytest.raises(WaveformError):
        bench.settled_model(time, 0.9 + ramp, 1e-3)


def test_model_gain_follows_its_equations(tmp_path):
    """With no common-mode tone and no mismatch, g_mix = (I_tot / n V_T) I2(x) / I0(x) into R_IF || C_IF."""
    bench.compile_model(tmp_path)
    gain = bench.model_gain_db(tmp_path, PARAMETERS, 1e-3, 1.8, 27.0, "equations")
    nvt = PARAMETERS["n"] * 1.380649e-23 * 300.15 / 1.602176634e-19
    x = PARAMETERS["lo1_amp"] / nvt
    g_mix = PARAMETERS["itot"] / nvt * iv(2, x) / iv(0, x)
    load = abs(PARAMETERS["rif"] / (1 + 2j * np.pi * F_IF * PARAMETERS["rif"] * PARAMETERS["cif"]))
    assert gain == pytest.approx(20 * math.log10(g_mix * PARAMETERS["k_rf"] * load), abs=0.02)


def test_compression_search_finds_the_1db_point(monkeypatch):
    knee = 0.2

    def fake_gain(folder, parameters, amplitude, vdd, temp, tag):
        return 20.0 - 10 * math.log10(1 + (amplitude / knee) ** 2)

    monkeypatch.setattr(bench, "model_gain_db", fake_gain)
    expected = knee * math.sqrt(10**0.1 - 1)
    found = bench.compression_point(None, PARAMETERS, 1.8, 27.0, 20.0)
    assert found == pytest.approx(expected, rel=0.005)


def test_compression_search_gives_up_without_compression(monkeypatch):
    monkeypatch.setattr(bench, "model_gain_db", lambda *arguments: 20.0)
    with pytest.raises(bench.BenchError):
        bench.compression_point(None, PARAMETERS, 1.8, 27.0, 20.0)


# SWEEPS
def test_spur_frequencies_reach_the_if():
    for run in model_sweep.spur_runs():
        product = run["m"] * F_LO - run["n"] * run["frequency"]
        assert abs(abs(product) - F_IF) < 1.0
    wanted = [run for run in model_sweep.spur_runs() if run["m"] == 2 and run["n"] == 1]
    assert sorted(run["frequency"] for run in wanted) == pytest.approx([864e6, 868e6])


def test_lo_scaling_keeps_the_ratio():
    scaled = model_sweep.lo_scaled(dict(PARAMETERS, lo2_amp=0.15), 0.62)
    assert scaled["lo1_amp"] + scaled["lo2_amp"] == pytest.approx(0.62)
    assert scaled["lo1_amp"] / scaled["lo2_amp"] == pytest.approx(0.1636 / 0.15)


def test_a_failed_sweep_point_is_kept_with_its_reason():
    def fails(argument):
        raise bench.BenchError(f"no run at {argument}")

    assert model_sweep.attempt(fails, 3) == (None, "no run at 3")
    assert model_sweep.cell(model_sweep.attempt(fails, 3), "{:.2f}") == "failed: no run at 3"
    assert model_sweep.cell(model_sweep.attempt(lambda argument: argument / 2, 3), "{:.2f}") == "1.50"
