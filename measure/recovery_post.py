import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import F_IF, WaveformError, read_wrdata  # noqa: E402

SEGMENTS = (("lo_start", 0.0), ("range_change", 30e-6), ("range_back", 60e-6))
SEGMENT = 30e-6
BAND = 20e-3  # about mid-supply
FINE_BAND = 3e-3  # about the segment's own final level
FINAL = 2e-6  # the segment's last stretch, whose mean is its final level


def running_mean(time, values, length=1 / F_IF):
    """Mean over one IF period centred on each sample, so that an IF tone of any size averages out;
    samples nearer the ends than half a period are dropped."""
    step = np.diff(time)
    if len(time) < 3 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise WaveformError("the samples are not on a uniform grid")
    count = int(round(length / step.mean()))
    if count < 2 or count > len(values):
        raise WaveformError(f"a window of {length * 1e6:g} us does not fit the record")
    sums = np.cumsum(np.insert(np.asarray(values, dtype=float), 0, 0.0))
    means = (sums[count:] - sums[:-count]) / count
    centres = time[: len(means)] + (count - 1) * step.mean() / 2
    return centres, means


def settle_time(time, level, target, band, start):
    """Time from start after which level stays within band of target; a segment that ends outside
    the band reads its whole length."""
    outside = np.abs(level - target) > band
    if outside[-1]:
        return time[-1] - start + (time[1] - time[0]) if len(time) > 1 else 0.0
    if not np.any(outside):
        return 0.0
    return time[np.nonzero(outside)[0][-1]] - start


def recovery_figures(time, v_if, vdd):
    if not vdd > 0:
        raise WaveformError("the supply is not positive")
    if time[0] > 0 or time[-1] < len(SEGMENTS) * SEGMENT * (1 - 1e-6):
        raise WaveformError(f"the record spans {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not the {len(SEGMENTS) * SEGMENT * 1e6:g} us of its segments")
    centres, means = running_mean(time, v_if)
    figures = {}
    for name, start in SEGMENTS:
        # means whose period straddles a segment's edge belong to neither segment
        half = 0.5 / F_IF
        inside = (centres >= start + half) & (centres < start + SEGMENT - half)
        if np.count_nonzero(inside) < 3:
            raise WaveformError(f"the {name} segment holds too few samples")
        when, level = centres[inside], means[inside]
        final = float(np.mean(level[when >= start + SEGMENT - half - FINAL]))
        figures[f"{name}_settle_us"] = settle_time(when, level, vdd / 2, BAND, start) * 1e6
        figures[f"{name}_settle3_us"] = settle_time(when, level, final, FINE_BAND, start) * 1e6
        figures[f"{name}_error_mv"] = (final - vdd / 2) * 1e3
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(folder / "recovery.txt", ["time", "if"])
    figures = recovery_figures(data["time"], data["if"], float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"recovery_post: {error}", file=sys.stderr)
        sys.exit(1)
