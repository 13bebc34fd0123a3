import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import recovery_post as post  # noqa: E402
from spectrum import WaveformError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 1e-9


def record(taus=(2e-6, 1e-6, 3e-6), steps=(-0.5, 0.3, -0.4), finals=(1e-3, -2e-3, 0.5e-3), tone=0.0):
    """IF that jumps by step at each segment's start and relaxes with tau to mid-supply plus final."""
    time = np.arange(0, 90e-6 + STEP / 2, STEP)
    v_if = np.full_like(time, VDD / 2)
    for (name, start), tau, step, final in zip(post.SEGMENTS, taus, steps, finals):
        inside = (time >= start) & (time < start + post.SEGMENT)
        v_if[inside] += final + step * np.exp(-(time[inside] - start) / tau)
    v_if += tone * np.sin(2 * np.pi * 2e6 * time)
    return time, v_if


def test_settle_times_of_known_exponentials():
    time, v_if = record()
    figures = post.recovery_figures(time, v_if, VDD)
    # 20 mV band about mid-supply, with the final level inside the band
    assert figures["lo_start_settle_us"] == pytest.approx(2 * math.log(0.5 / (0.020 + 1e-3)), abs=0.01)
    assert figures["range_change_settle_us"] == pytest.approx(1 * math.log(0.3 / (0.020 + 2e-3)), abs=0.01)
    assert figures["range_back_settle_us"] == pytest.approx(3 * math.log(0.4 / (0.020 + 0.5e-3)), abs=0.01)
    # 3 mV band about the segment's own final level
    assert figures["lo_start_settle3_us"] == pytest.approx(2 * math.log(0.5 / 0.003), abs=0.05)
    assert figures["range_back_settle3_us"] == pytest.approx(3 * math.log(0.4 / 0.003), abs=0.05)
    assert figures["lo_start_error_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["range_change_error_mv"] == pytest.approx(-2.0, abs=0.01)


def test_a_large_if_tone_does_not_move_the_settle_times():
    quiet = post.recovery_figures(*record(), VDD)
    loud = post.recovery_figures(*record(tone=0.37), VDD)
    for name, value in quiet.items():
        assert loud[name] == pytest.approx(value, abs=0.02), name


def test_segments_are_told_apart():
    figures = post.recovery_figures(*record(taus=(1e-6, 3e-6, 2e-6)), VDD)
    assert figures["range_change_settle_us"] > figures["range_back_settle_us"] > figures["lo_start_settle_us"]


def test_a_segment_that_never_settles_reads_its_whole_length():
    time, v_if = record(taus=(2e-6, 1e-3, 3e-6))
    figures = post.recovery_figures(time, v_if, VDD)
    assert figures["range_change_settle_us"] == pytest.approx(30.0, abs=0.3)


def test_a_short_or_garbled_record_fails():
    time, v_if = record()
    keep = time < 60e-6
    with pytest.raises(WaveformError):
        post.recovery_figures(time[keep], v_if[keep], VDD)
    with pytest.raises(WaveformError):
        post.recovery_figures(time[::-1], v_if[::-1], VDD)
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_garbled.txt", ["time", "if"])
