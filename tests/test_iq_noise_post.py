import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from iq_noise_post import figures_of  # noqa: E402
from spectrum import WaveformError  # noqa: E402

STAGE = ".msky130_fd_pr__nfet_01v8"


def write_noise(path, frequency, parts, inoise=None):
    """A wrdata file of a noise plot at three frequencies around frequency, each part's density
    given at the middle one (V/sqrt(Hz)), the total their sum in power."""
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + [f"onoise.m.{name}{STAGE}" for name in parts]
    total = math.sqrt(sum(value**2 for value in parts.values()))
    rows = []
    for scale, offset in ((0.9, -0.1e6), (1.0, 0.0), (1.1, 0.1e6)):
        values = [frequency + offset, (inoise or total) * scale, total * scale] + [value * scale for value in parts.values()]
        rows.append(values)
    header = " ".join(names)
    body = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(header + "\n" + body + "\n")


@pytest.fixture
def folder(tmp_path):
    write_noise(tmp_path / "noise_i.txt", 2e6, {"xdut.xmixi.x1": 800e-9, "xdut.xrfi.xm1": 60e-9, "xdut.xrfq.xm1": 6e-9})
    write_noise(tmp_path / "noise_q.txt", 2e6, {"xdut.xmixq.x1": 700e-9, "xdut.xrfq.xm1": 30e-9, "xdut.xrfi.xm1": 3e-9})
    write_noise(tmp_path / "noise_rf.txt", 868e6, {"xdut.xrfi.xm1": 3e-9, "xdut.xmixi.x1": 4e-9}, inoise=8e-9)
    return tmp_path


def test_each_channel_reads_its_own_stage(folder):
    figures = figures_of(folder)
    assert figures["if_noise_i_nv"] == pytest.approx(math.sqrt(800**2 + 60**2 + 6**2), rel=1e-6)
    assert figures["rf_stage_i_nv"] == pytest.approx(60, rel=1e-6)
    assert figures["other_stage_i_nv"] == pytest.approx(6, rel=1e-6)
    assert figures["rf_stage_q_nv"] == pytest.approx(30, rel=1e-6)
    assert figures["other_stage_q_nv"] == pytest.approx(3, rel=1e-6)
    assert figures["rf_stage_q_share"] == pytest.approx(30**2 / (700**2 + 30**2 + 3**2), rel=1e-6)


def test_rf_figures(folder):
    figures = figures_of(folder)
    assert figures["rf_referred_nv"] == pytest.approx(8.0, rel=1e-6)
    assert figures["rf_stage_rf_share"] == pytest.approx(9 / 25, rel=1e-6)


def test_missing_stage_fails(folder):
    write_noise(folder / "noise_q.txt", 2e6, {"xdut.xmixq.x1": 700e-9})
    with pytest.raises(WaveformError):
        figures_of(folder)


def test_referred_noise_below_the_source_fails(folder):
    write_noise(folder / "noise_rf.txt", 868e6, {"xdut.xrfi.xm1": 3e-9}, inoise=2e-9)
    with pytest.raises(WaveformError):
        figures_of(folder)


def test_garbled_or_missing_file_fails(folder):
    text = (folder / "noise_i.txt").read_text().splitlines()
    (folder / "noise_i.txt").write_text("\n".join(text[:2] + ["1.9e6 oops"]) + "\n")
    with pytest.raises(WaveformError):
        figures_of(folder)
    (folder / "noise_i.txt").unlink()
    with pytest.raises(OSError):
        figures_of(folder)
