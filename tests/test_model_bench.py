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
    "vkload": 0.09,
    "vkcore": 0.12,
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


def test_servo_residue_divides_the_load_impedance(tmp_path):
    # a residue of +0.25 at -270 degrees adds 0.25 j of the conductance, +0.1 real raises it by a tenth
    log, offset = block_case(tmp_path)
    real = bench.read_blocks(tmp_path, log, offset, residue=0.1)
    assert real["rif"] == pytest.approx(40e3 / 1.1, rel=1e-5)
    assert real["cif"] == pytest.approx(600e-15 * 1.1, rel=1e-5)
    quadrature = bench.read_blocks(tmp_path, log, offset, residue=0.25j)
    omega = 2 * np.pi * F_IF
    load = (1 / 40e3 + 1j * omega * 600e-15) * (1 + 0.25j)
    assert quadrature["rif"] == pytest.approx(1 / load.real, rel=1e-5)
    assert quadrature["cif"] == pytest.approx(load.imag / omega, rel=1e-5)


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
    kept = (1 - math.exp(-0.9 / PARAMETERS["vkcore"])) / (1 - math.exp(-0.9 / PARAMETERS["vkload"]))
    assert bench.hold_start(PARAMETERS, [], 1.8) == pytest.approx(-nvt * math.log(iv(0, x) * kept), abs=1e-7)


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


# HEADROOM SWEEP
def write_sweep(folder, vdd=1.8, vkload=0.095, vkcore=0.115, itot=79e-6, drop=None):
    """Held-IFI sweeps of a load and a core that follow the model's laws exactly, with the
    resistors' straight line, IFI's charging current and the pulses at twice the LO on top."""
    corners = bench.headroom_times(vdd)
    time = np.arange(0, corners["STOP"] + bench.HEADROOM_STEP / 2, bench.HEADROOM_STEP)
    ifi = np.interp(time, [0, corners["HOLD"], corners["LOW"], corners["HIGH"], corners["STOP"]], [vdd / 2, vdd / 2, 0, vdd, vdd / 2])
    charging = 0.6e-12 * np.gradient(ifi, time)
    line = itot + (vdd / 2 - ifi) / 45e3
    load = line - itot * np.exp(-(vdd - ifi) / vkload)
    core = itot * (1 - np.exp(-ifi / vkcore)) + (ifi - vdd / 2) / 1e6
    pulses = 30e-6 * np.cos(2 * np.pi * 2 * F_LO * time)
    off = load - charging
    on = load - core - pulses - charging
    if drop is not None:
        time, ifi, off, on = time[:drop], ifi[:drop], off[:drop], on[:drop]
    write_columns(folder / "core_off.txt", ["time", "ifi", "ifi_current"], [time, ifi, off])
    write_columns(folder / "core_on.txt", ["time", "ifi", "ifi_current"], [time, ifi, on])


@pytest.mark.parametrize("vkload, vkcore", [(0.095, 0.115), (0.12, 0.07)])
def test_headroom_finds_both_knees(tmp_path, vkload, vkcore):
    write_sweep(tmp_path, vkload=vkload, vkcore=vkcore)
    found = bench.read_headroom(tmp_path, 1.8)
    assert found["vkload"] == pytest.approx(vkload, rel=0.01)
    assert found["vkcore"] == pytest.approx(vkcore, rel=0.01)
    assert found["load_half_v"] == pytest.approx(1.8 - vkload * math.log(2), abs=2e-3)
    assert found["core_half_v"] == pytest.approx(vkcore * math.log(2), abs=2e-3)
    assert found["load_fit_worst"] < 0.01 and found["core_fit_worst"] < 0.01


def test_knee_voltage_of_the_exact_law():
    headroom = np.linspace(0.001, 0.6, 300)
    assert bench.knee_voltage(headroom, 1 - np.exp(-headroom / 0.08)) == pytest.approx(0.08, rel=1e-9)
    with pytest.raises(WaveformError):
        bench.knee_voltage(headroom, np.ones_like(headroom))


def test_headroom_fails_on_a_short_sweep(tmp_path):
    write_sweep(tmp_path, drop=20000)
    with pytest.raises(WaveformError):
        bench.read_headroom(tmp_path, 1.8)


def test_headroom_fails_on_a_garbled_or_missing_sweep(tmp_path):
    write_sweep(tmp_path)
    text = (tmp_path / "core_on.txt").read_text().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    (tmp_path / "core_on.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(WaveformError):
        bench.read_headroom(tmp_path, 1.8)
    (tmp_path / "core_on.txt").unlink()
    with pytest.raises(OSError):
        bench.read_headroom(tmp_path, 1.8)


# BALANCE
def fake_model(offset_of_hold, runs):
    def run(folder, parameters, tones, vdd, temp, window=bench.MODEL_WINDOW, tag="model", hold=None):
        runs.append(hold)
        time = grid(window)
        return time, vdd / 2 + offset_of_hold(hold) + 0.3 * np.cos(2 * np.pi * F_IF * time)

    return run


def test_balance_corrects_the_hold(monkeypatch):
    runs = []
    start = bench.hold_start(PARAMETERS, [(1e-3, F_RF)], 1.8)
    # An IF mean that falls with the hold at half the unclipped slope, 30 mV high at the start.
    slope = -0.5 * PARAMETERS["rif"] * PARAMETERS["itot"] / (PARAMETERS["n"] * PARAMETERS["vt"])
    monkeypatch.setattr(bench, "run_model", fake_model(lambda hold: 0.03 + slope * (hold - start), runs))
    time, v_if = bench.balanced_model(None, PARAMETERS, [(1e-3, F_RF)], 1.8, 27.0)
    assert abs(np.mean(v_if[:-1]) - 0.9) <= bench.DRIFT_LIMIT
    assert runs[0] == pytest.approx(start)
    assert len(runs) == 3


def test_balance_fails_when_the_hold_does_not_act(monkeypatch):
    monkeypatch.setattr(bench, "run_model", fake_model(lambda hold: 0.03, []))
    with pytest.raises(bench.BenchError):
        bench.balanced_model(None, PARAMETERS, [(1e-3, F_RF)], 1.8, 27.0)
    monkeypatch.setattr(bench, "run_model", fake_model(lambda hold: 0.03 + 50 * hold, []))
    with pytest.raises(bench.BenchError):
        bench.balanced_model(None, PARAMETERS, [(1e-3, F_RF)], 1.8, 27.0)


# TRANSISTORS AT A LARGE RF
def test_transistor_gain_is_taken_against_the_large_rf(tmp_path, monkeypatch):
    def fake_spice(deck, folder):
        assert "SIN(0 0.09 868e6)" in deck.read_text()
        assert "tran 25p 1e-05 8e-06 100p" in deck.read_text()
        time = grid(2e-6, 8e-6)
        v_if = 0.9 + 0.6 * np.cos(2 * np.pi * F_IF * time) + 2e-4 * np.cos(2 * np.pi * F_LO * time)
        gate = 0.5 + 0.16 * np.cos(2 * np.pi * F_LO * time)
        supply = -300e-6 * np.ones_like(time)
        write_columns(folder / "window.txt", ["time", "if", "gate1", "gate2", "supply"], [time, v_if, gate, -gate + 1, supply])
        return "Total analysis time (seconds) = 49.5\n"

    monkeypatch.setattr(bench, "run_spice", fake_spice)
    tokens = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "ROOT": "r"}
    parameters = {"vb_start": 0.58, "ldp_mean": 1.4, "ldn_mean": 1.4}
    figures, seconds = bench.transistor_gain_db(tmp_path, tokens, parameters, 1.8, 0.09, 8e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.6 / 0.09), abs=1e-4)
    assert figures["if_max_v"] == pytest.approx(1.5, abs=1e-3) and figures["if_min_v"] == pytest.approx(0.3, abs=1e-3)
    assert seconds == 49.5


def test_large_signal_corners_need_a_level(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "--large-signal-corners", "tt"])
    with pytest.raises(SystemExit):
        bench.arguments()
    monkeypatch.setattr(sys, "argv", ["model_bench.py", "--large-signal-mv", "90", "--large-signal-corners", "tt,ss_cold"])
    assert bench.arguments() == (90.0, ["tt", "ss_cold"])


# SECOND ORDER
def test_im2_plan_puts_only_the_difference_on_the_if():
    low, high = model_sweep.IM2_TONES
    assert model_sweep.IM2_FREQUENCY == pytest.approx(F_IF)
    assert sorted(model_sweep.IM2_PRODUCTS) == pytest.approx([3e6, 5e6])
    third = [abs(2 * low - high - 2 * F_LO), abs(2 * high - low - 2 * F_LO)]
    assert all(abs(product - F_IF) > 0.5e6 for product in list(model_sweep.IM2_PRODUCTS) + third)
    half = model_sweep.IM2_WINDOW / 2
    for frequency in (low, high, model_sweep.IM2_FREQUENCY, *model_sweep.IM2_PRODUCTS, 2 * F_LO):
        assert frequency * half == pytest.approx(round(frequency * half), abs=1e-6)


def test_intercepts_of_both_orders():
    # IM2 = 0.5 V^-1 A^2, wanted = 10 A: they meet at 20 V; IM3 = 250 V^-2 A^3 meets it at 0.2 V.
    assert model_sweep.intercept(0.01, 0.1, 0.5 * 0.01**2, 2) == pytest.approx(20.0)
    assert model_sweep.intercept(0.01, 0.1, 250 * 0.01**3, 3) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        model_sweep.intercept(0.01, 0.1, 0.0, 2)


def test_pair_im2_ratio_matches_an_exponential_pair():
    """Two tones in phase on an exponential pair whose mean current is held: the difference product
    of the summed current against the 2 LO - RF product of one tone."""
    parameters = dict(PARAMETERS, lo2_amp=PARAMETERS["lo1_amp"])
    nvt = parameters["n"] * parameters["vt"]
    amplitude = 2e-3
    rf = amplitude * parameters["k_rf"]
    # LO at 1000 units and tones at 2 LO + 3 and 2 LO + 5, as in the sweep, so that no product of
    # the fourth LO harmonic lands on the difference.
    samples = 2**16
    phase = 2 * np.pi * np.arange(samples) / samples
    lo = parameters["lo1_amp"] * np.cos(1000 * phase)
    common = rf * (np.cos(2003 * phase) + np.cos(2005 * phase))
    total = np.exp((lo + common) / nvt) + np.exp((-lo + common) / nvt)
    total = total / np.mean(total)
    difference = 2 * abs(np.mean(total * np.exp(-2j * phase)))
    wanted = 2 * abs(np.mean(total * np.exp(-3j * phase)))
    assert difference / wanted == pytest.approx(model_sweep.pair_im2_ratio(parameters, amplitude), rel=0.01)
    assert model_sweep.pair_im2_ratio(parameters, 2 * amplitude) == pytest.approx(2 * model_sweep.pair_im2_ratio(parameters, amplitude))


def test_compression_rows_with_and_without_transistors():
    compression = [(19.35 - 0.001 * index, None) for index in range(len(model_sweep.COMPRESSION_SWEEP))]
    compression[-1] = (None, "no run")
    transistors = {"gains": {1.0: 18.88, 80.0: 17.43, 10.0: None}, "command": "c", "commit": "x"}
    rows = model_sweep.compression_rows(compression, 19.35, transistors)
    by_level = {row[0]: row for row in rows}
    assert by_level["80"][3:] == ["17.43", "1.45"]
    assert by_level["10"][3:] == ["", ""]
    assert by_level["3"][3:] == ["", ""]
    assert by_level["300"][1] == "failed: no run"
    assert all(len(row) == 3 for row in model_sweep.compression_rows(compression, 19.35, None))


def test_transistor_compression_needs_its_record(tmp_path):
    with pytest.raises(OSError):
        model_sweep.transistor_compression(tmp_path)
    record = {"command": "c", "commit": "x", "runs": [{"corner": "ss_cold", "level_mv": 1.0, "figures": {"gain_db": 19.6}}]}
    (tmp_path / "record.json").write_text(__import__("json").dumps(record))
    with pytest.raises(ValueError):
        model_sweep.transistor_compression(tmp_path)
    assert model_sweep.transistor_compression(tmp_path, "ss_cold")["gains"] == {1.0: 19.6}


def test_a_failed_large_signal_part_prints_nothing():
    def drifts(*arguments):
        raise WaveformError("the IF mean drifts by 1.137 mV across the window")

    assert bench.kept_apart(drifts, 1, 2) == ({}, "the IF mean drifts by 1.137 mV across the window")
    assert bench.kept_apart(lambda first, second: {"large_gain_error_db": first - second}, 3.0, 1.0) == ({"large_gain_error_db": 2.0}, None)
    with pytest.raises(KeyError):
        bench.kept_apart(lambda: {}["missing"])
