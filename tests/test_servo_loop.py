import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import servo_loop  # noqa: E402
from model_bench import BenchError  # noqa: E402
from spectrum import WaveformError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def integrator_with_pole(dc_gain=1e3, integrator_hz=100.0, pole_hz=400e3):
    """T = A / ((1 + s/w_i)(1 + s/w_p)): crossover near A f_i, margin 90 - atan(f_c/f_p)."""
    frequency = np.logspace(2, 8, 961)
    loop = dc_gain / ((1 + 1j * frequency / integrator_hz) * (1 + 1j * frequency / pole_hz))
    return frequency, 20 * np.log10(abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def exact_crossover(dc_gain, integrator_hz, pole_hz):
    # |T| = 1 with f >> f_i: (A f_i / f)^2 = 1 + (f / f_p)^2
    product = dc_gain * integrator_hz
    square = (-1 + math.sqrt(1 + 4 * (product / pole_hz) ** 2)) / 2 * pole_hz**2
    return math.sqrt(square)


# CROSSOVER AND MARGIN
def test_crossover_and_margin_of_a_known_loop():
    frequency, loop_db, loop_phase = integrator_with_pole()
    hz, phase = servo_loop.crossing(frequency, loop_db, loop_phase)
    expected = exact_crossover(1e3, 100.0, 400e3)
    assert hz == pytest.approx(expected, rel=2e-3)
    assert 180 + phase == pytest.approx(90 - math.degrees(math.atan(expected / 400e3)), abs=0.3)


def test_half_the_transconductance_halves_the_crossover_and_raises_the_margin():
    frequency, loop_db, loop_phase = integrator_with_pole()
    figures = servo_loop.margins(frequency, loop_db, loop_phase, 0.5)
    expected = exact_crossover(500, 100.0, 400e3)
    assert figures["crossover_khz"] == pytest.approx(expected / 1e3, rel=2e-3)
    assert figures["lo_running_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(expected / 400e3)), abs=0.3)
    assert figures["lo_running_margin_deg"] > figures["lo_off_margin_deg"]
    assert figures["phase_margin_deg"] == figures["lo_off_margin_deg"]


def test_the_lower_margin_is_reported_either_way():
    frequency, loop_db, loop_phase = integrator_with_pole()
    lower = servo_loop.margins(frequency, loop_db, loop_phase, 0.5)
    higher = servo_loop.margins(frequency, loop_db, loop_phase, 2.0)
    assert lower["phase_margin_deg"] == pytest.approx(lower["lo_off_margin_deg"])
    assert higher["phase_margin_deg"] == pytest.approx(higher["lo_running_margin_deg"])
    assert higher["lo_running_margin_deg"] < higher["lo_off_margin_deg"]


def test_a_loop_without_gain_or_without_a_crossover_fails():
    frequency, loop_db, loop_phase = integrator_with_pole()
    with pytest.raises(WaveformError):
        servo_loop.crossing(frequency, loop_db - 80, loop_phase)
    with pytest.raises(WaveformError):
        servo_loop.crossing(frequency[:300], loop_db[:300], loop_phase[:300])
    with pytest.raises(WaveformError):
        servo_loop.crossing(frequency[::-1], loop_db[::-1], loop_phase[::-1])
    with pytest.raises(BenchError):
        servo_loop.margins(frequency, loop_db, loop_phase, 0.0)


# INPUT FILES
def test_a_garbled_loop_file_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["frequency", "loop_db", "loop_phase"])


def test_loop_gain_at_a_frequency_between_points():
    frequency, loop_db, loop_phase = integrator_with_pole()
    value = servo_loop.loop_at(frequency, loop_db, loop_phase, 2e6)
    exact = 1e3 / ((1 + 1j * 2e6 / 100.0) * (1 + 1j * 2e6 / 400e3))
    assert abs(value) == pytest.approx(abs(exact), rel=1e-3)
    assert np.angle(value) == pytest.approx(np.angle(exact), abs=1e-3)
    with pytest.raises(WaveformError):
        servo_loop.loop_at(frequency, loop_db, loop_phase, 2e9)
