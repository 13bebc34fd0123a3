import numpy as np

# FREQUENCY PLAN
F_RF = 868e6
F_LO = 433e6
F_IF = 2 * F_LO - F_RF
GRID = 1e6  # every tone is a whole multiple of 1 MHz

WINDOW = 2e-6
RF_AMPLITUDE = 1e-3  # open-circuit, the reference of the conversion gain
DRIFT_LIMIT = 1e-3


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path} is empty")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path} has an unreadable line: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != len(header):
        raise WaveformError(f"{path} has {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds a value that is not a number")
    columns = dict(zip((name.lower() for name in header), table.T))
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def check_window(time, length=WINDOW):
    """The samples must be uniform and span whole microseconds of at least length."""
    if len(time) < 3:
        raise WaveformError("the window holds fewer than three samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise WaveformError("the samples are not on a uniform grid")
    span = time[-1] - time[0]
    if span < length * (1 - 1e-6):
        raise WaveformError(f"the window spans {span * 1e6:.4f} us, less than {length * 1e6:g} us")
    periods = span * GRID
    if abs(periods - round(periods)) / GRID > 0.01 * step.mean():
        raise WaveformError(f"the window spans {span * 1e6:.4f} us, not whole periods of every tone")


def tone(time, values, frequency):
    """Peak amplitude of one tone, by a DFT over whole periods (the last sample closes the window)."""
    check_window(time, length=0)
    if abs(frequency / GRID - round(frequency / GRID)) > 1e-9:
        raise WaveformError(f"{frequency:g} Hz is not on the {GRID:g} Hz grid")
    samples = np.asarray(values[:-1], dtype=float)
    phase = np.exp(-2j * np.pi * frequency * (np.asarray(time[:-1]) - time[0]))
    scale = 1.0 if frequency == 0 else 2.0
    return scale * abs(np.dot(samples, phase)) / len(samples)


def mean(time, values):
    check_window(time, length=0)
    return float(np.mean(values[:-1]))


def drift(time, values):
    """IF mean of the window's second half less that of its first half."""
    half = (len(time) - 1) // 2
    if 2 * half != len(time) - 1:
        raise WaveformError("the window has no middle sample")
    return mean(time[half:], values[half:]) - mean(time[: half + 1], values[: half + 1])


def mixer_figures(time, v_if, v_g1, v_g2, i_vdd, vdd):
    """The mixer bench's figures from one window of the transient."""
    check_window(time)
    change = drift(time, v_if)
    if abs(change) > DRIFT_LIMIT:
        raise WaveformError(f"the IF mean drifts by {change * 1e3:.3f} mV across the window; the servo has not settled")
    if_tone = tone(time, v_if, F_IF)
    lo_at_if = tone(time, v_if, F_LO)
    lo_at_gate = min(tone(time, v_g1, F_LO), tone(time, v_g2, F_LO))
    if if_tone <= 0 or lo_at_if <= 0:
        raise WaveformError("a tone at the IF output is exactly zero")
    supply = -mean(time, i_vdd)
    if supply <= 0:
        raise WaveformError("the supply delivers no current")
    level = mean(time, v_if)
    return {
        "gain_db": 20 * np.log10(if_tone / RF_AMPLITUDE),
        "lo_rejection_db": 20 * np.log10(lo_at_gate / lo_at_if),
        "if_dc_v": level,
        "if_dc_mv": (level - vdd / 2) * 1e3,
        "idd_ua": supply * 1e6,
        "lo_gate_mv": lo_at_gate * 1e3,
        "if_drift_mv": change * 1e3,
    }
