import numpy as np

# FREQUENCY PLAN
F_RF = 868e6
F_LO = 433e6
F_IF = F_RF - 2 * F_LO
GRID = 1e6  # every tone is a whole multiple of 1 MHz

# IF RESPONSE
IF_OFFSETS = (1.5e6, 2.0e6, 2.5e6)
OFFSET_GRID = 0.5e6
OFFSET_WINDOW = 4e-6  # halves of 2 us keep the drift check on whole periods of the 0.5 MHz grid

WINDOW = 2e-6  # single-tone runs on the 1 MHz grid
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


def check_window(time, length=WINDOW, grid=GRID):
    """The samples must be uniform and span whole periods of grid, at least length in all."""
    if len(time) < 3:
        raise WaveformError("the window holds fewer than three samples")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise WaveformError("the samples are not on a uniform grid")
    span = time[-1] - time[0]
    if span < length * (1 - 1e-6):
        raise WaveformError(f"the window spans {span * 1e6:.4f} us, less than {length * 1e6:g} us")
    periods = span * grid
    if abs(periods - round(periods)) / grid > 0.01 * step.mean():
        raise WaveformError(f"the window spans {span * 1e6:.4f} us, not whole periods of every tone")


def phasor(time, values, frequency, grid=GRID):
    """Complex amplitude X of one tone, values ~ |X| cos(2 pi f t + arg X) with t the simulation
    time, by a DFT over whole periods (the last sample closes the window)."""
    check_window(time, length=0, grid=grid)
    if abs(frequency / grid - round(frequency / grid)) > 1e-9:
        raise WaveformError(f"{frequency:g} Hz is not on the {grid:g} Hz grid")
    samples = np.asarray(values[:-1], dtype=float)
    turn = np.exp(-2j * np.pi * frequency * np.asarray(time[:-1]))
    scale = 1.0 if frequency == 0 else 2.0
    return scale * np.dot(samples, turn) / len(samples)


def fitted_phasor(time, values, frequency, grid=GRID, order=2, others=()):
    """Complex amplitude of one tone, as phasor() gives it, fitted by least squares together with
    a polynomial baseline of the given order and the tones at the other frequencies, which the
    baseline would otherwise pick up in part. A DFT over two IF periods reads a settling IF mean
    into the IF bin: a drift of 0.3 mV across the window moved the phase by 0.3 degrees."""
    check_window(time, length=0, grid=grid)
    time = np.asarray(time[:-1], dtype=float)
    span = time[-1] - time[0]
    if span <= 0:
        raise WaveformError("the window has no length")
    scaled = (time - time.mean()) / span
    columns = [scaled**power for power in range(order + 1)]
    for other in others:
        columns += [np.cos(2 * np.pi * other * time), np.sin(2 * np.pi * other * time)]
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack(columns + [np.cos(angle), np.sin(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, np.asarray(values[:-1], dtype=float), rcond=None)
    if rank < basis.shape[1]:
        raise WaveformError(f"the window cannot separate {frequency:g} Hz from its baseline")
    return complex(coefficients[-2], -coefficients[-1])


def tone(time, values, frequency, grid=GRID):
    """Peak amplitude of one tone."""
    return abs(phasor(time, values, frequency, grid))


def mean(time, values, grid=GRID):
    check_window(time, length=0, grid=grid)
    return float(np.mean(values[:-1]))


def drift(time, values, grid=GRID):
    """IF mean of the window's second half less that of its first half."""
    half = (len(time) - 1) // 2
    if 2 * half != len(time) - 1:
        raise WaveformError("the window has no middle sample")
    return mean(time[half:], values[half:], grid) - mean(time[: half + 1], values[: half + 1], grid)


def settled_if(time, v_if, length=WINDOW, grid=GRID, half_grid=None):
    """The IF mean must not drift by more than DRIFT_LIMIT between the window's halves, which
    span whole periods of half_grid (grid unless given)."""
    check_window(time, length, grid)
    change = drift(time, v_if, half_grid or grid)
    if abs(change) > DRIFT_LIMIT:
        raise WaveformError(f"the IF mean drifts by {change * 1e3:.3f} mV across the window; the servo has not settled")
    return change


def mixer_figures(time, v_if, v_g1, v_g2, i_vdd, vdd, length=WINDOW, grid=GRID, half_grid=None):
    """Figures of one window of a whole-mixer transient, gain_db at the 2 MHz IF."""
    change = settled_if(time, v_if, length, grid, half_grid)
    if_tone = tone(time, v_if, F_IF, grid)
    lo_at_if = tone(time, v_if, F_LO, grid)
    lo_at_gate1 = tone(time, v_g1, F_LO, grid)
    lo_at_gate2 = tone(time, v_g2, F_LO, grid)
    lo_at_gate = min(lo_at_gate1, lo_at_gate2)
    if if_tone <= 0 or lo_at_if <= 0:
        raise WaveformError("a tone at the IF output is exactly zero")
    supply = -mean(time, i_vdd, grid)
    if supply <= 0:
        raise WaveformError("the supply delivers no current")
    level = mean(time, v_if, grid)
    return {
        "gain_db": 20 * np.log10(if_tone / RF_AMPLITUDE),
        "lo_rejection_db": 20 * np.log10(lo_at_gate / lo_at_if),
        "if_dc_v": level,
        "if_dc_mv": (level - vdd / 2) * 1e3,
        "idd_ua": supply * 1e6,
        "lo_gate_mv": lo_at_gate * 1e3,
        "lo_gate1_mv": lo_at_gate1 * 1e3,
        "lo_gate2_mv": lo_at_gate2 * 1e3,
        "if_drift_mv": change * 1e3,
    }


def offset_name(offset):
    return f"gain_{offset / 1e6:.1f}".replace(".", "m") + "_db"


def three_tone_figures(time, v_if, v_g1, v_g2, i_vdd, vdd):
    """The mixer figures over the three-tone window, with the gain at each IF offset for RF tones
    of RF_AMPLITUDE at 2 F_LO plus each offset, and their spread."""
    figures = mixer_figures(time, v_if, v_g1, v_g2, i_vdd, vdd, OFFSET_WINDOW, OFFSET_GRID)
    gains = []
    for offset in IF_OFFSETS:
        level = tone(time, v_if, offset, OFFSET_GRID)
        if level <= 0:
            raise WaveformError(f"the IF tone at {offset / 1e6:g} MHz is exactly zero")
        gains.append(20 * np.log10(level / RF_AMPLITUDE))
        figures[offset_name(offset)] = gains[-1]
    figures["flatness_db"] = max(gains) - min(gains)
    return figures
