import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from mixer_post import analysis_seconds  # noqa: E402
from spectrum import WaveformError  # noqa: E402


def test_reads_the_last_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nNo. of Data Rows : 3\nTotal analysis time (seconds) = 112.7\n"
    assert analysis_seconds(log) == pytest.approx(112.7)


def test_log_without_analysis_time_fails():
    with pytest.raises(WaveformError):
        analysis_seconds("No. of Data Rows : 3\nTotal elapsed time (seconds) = 2.0\n")
