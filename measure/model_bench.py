import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import DRIFT_LIMIT, F_IF, F_LO, F_RF, RF_AMPLITUDE, WINDOW, WaveformError, check_window, drift, mean, mixer_figures, phasor, read_wrdata, tone  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCE = ROOT / "model" / "shm_pair.va"
F_CM = 2 * F_LO

# MODEL RUNS
MODEL_SETTLE = 0.2e-6  # the IF node settles in tens of ns and the hold starts in balance
MODEL_WINDOW = 1e-6
MODEL_GRID = 2e6  # the IF and every harmonic of it, each a whole number of periods per half window
MODEL_DRIFT_SHARE = 0.005
MODEL_STEP = 5e-12  # the gain moves by 0.18 dB at 25 ps and by 0.006 dB at 5 ps against 2.5 ps
COMPRESSION_DB = 1.0
P1DB_START = 50e-3
P1DB_LIMIT = 2.0  # open-circuit RF amplitude beyond which no search goes
P1DB_RUNS = 8
P1DB_TOLERANCE_DB = 0.01
WARM_SETTLE = 3e-6  # whole mixer from the warm start, before its 2 us window
LARGE_SETTLE = 5e-6  # a large RF moves the IF mean, which the servo then follows
BALANCE_RUNS = 5  # the hold is corrected until the IF mean sits within DRIFT_LIMIT of mid-supply

# HEADROOM SWEEP
HEADROOM_HOLD = 0.1e-6
HEADROOM_RATE = 4e6  # V/s, falling and rising alike, so that the charging current of IFI cancels; 2 V/us moved the knees by under 0.5 % (tt)
MID_BAND = 0.2  # share of VDD on the far side of mid-supply from the rail, where a side is deep in saturation
KNEE_SHARES = (0.1, 0.95)  # share of I_tot left, over which the law is fitted
KNEE_POINTS = 10
HEADROOM_STEP = 1 / F_LO / 96  # output step: one LO period is exactly 96 samples


class BenchError(RuntimeError):
    pass


# NGSPICE
def write_deck(template, folder, tokens, decks=DECKS):
    text = (decks / template).read_text()
    for key in sorted(tokens, key=len, reverse=True):
        text = text.replace("$" + key, tokens[key])
    left = re.findall(r"\$[A-Z][A-Z_]+", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    deck = folder / template
    deck.write_text(text)
    return deck


def run_spice(deck, folder):
    """Runs one deck in batch mode and returns its output. A non-zero exit or an error line fails."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed (exit {result.returncode}): {' | '.join(errors[:3])}")
    return log


def printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not found:
            raise BenchError(f"the run printed no {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        values[name] = value
    return values


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def compile_model(folder):
    target = folder / "shm_pair.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


# TONES
def degrees(angle):
    return (math.degrees(angle) + 180) % 360 - 180


# BLOCK SIMULATIONS
BIAS_FIGURES = ["itot", "vt", "n_slope", "vb_start", "ldp_mean", "ldn_mean"]


def bias_point(folder, tokens):
    """The held bias at which the mean core current is I_tot with the LO running, and the driver's
    mean outputs there, in the HI range unless tokens give HI. Returns the run's log."""
    return run_spice(write_deck("bias.sp", folder, dict({"HI": "1"}, **tokens)), folder)


def block_parameters(folder, tokens):
    """The model's parameters from the drawn core, driver, load and servo at this corner."""
    log = bias_point(folder, tokens)
    vb_start = printed(log, ["vb_start"])["vb_start"]
    run_spice(write_deck("blocks.sp", folder, dict(tokens, VB_START=f"{vb_start:.9g}")), folder)
    offset = run_spice(write_deck("pair_offset.sp", folder, tokens), folder)
    return read_blocks(folder, log, offset, servo_residue(folder, tokens, log))


def servo_residue(folder, tokens, log):
    """The servo's loop gain at the IF with the LO running: the LO-off AC loop gain at 2 MHz, with
    the core's transconductance scaled to its value with the LO running (bias.sp)."""
    import servo_loop  # it takes its decks from this module

    g_running, g_off = servo_loop.core_transconductances(log)
    _, loop = servo_loop.loop_gain(folder, tokens)
    return g_running / g_off * servo_loop.loop_at(loop["frequency"], loop["loop_db"], loop["loop_phase"], F_IF)


def read_blocks(folder, log, offset, residue=0.0):
    """residue is the servo's loop gain at the IF, which divides the load's impedance by 1 + residue."""
    values = printed(log, BIAS_FIGURES)
    if not 1.0 < values["n_slope"] < 6.0:
        raise BenchError(f"the large-signal slope {values['n_slope']:.3g} is not plausible")

    gates = read_wrdata(folder / "gates.txt", ["time", "gate1", "gate2", "ifi_current"])
    time = gates["time"]
    lo1 = phasor(time, gates["gate1"], F_LO)
    lo2 = phasor(time, gates["gate2"], F_LO)
    cm = (phasor(time, gates["gate1"], F_CM) + phasor(time, gates["gate2"], F_CM)) / 2
    rf = (abs(phasor(time, gates["gate1"], F_RF)) + abs(phasor(time, gates["gate2"], F_RF))) / 2
    if_current = abs(phasor(time, gates["ifi_current"], F_IF))

    load = read_wrdata(folder / "load.txt", ["time", "ifi", "if", "ifi_current"])
    time = load["time"]
    probe = phasor(time, load["ifi"], F_IF)
    admittance = -phasor(time, load["ifi_current"], F_IF) / probe
    transfer = phasor(time, load["if"], F_IF) / probe
    output = admittance * (1 + residue) / transfer  # IF current into IFI per volt at the IF pin
    if output.real <= 0:
        raise BenchError("the IF load has no positive resistance at 2 MHz")

    dvt = printed(offset, ["dvt"])["dvt"]

    return {
        "n": values["n_slope"],
        "itot": values["itot"],
        "vt": values["vt"],
        "dvt": dvt,
        "rif": 1 / output.real,
        "cif": output.imag / (2 * np.pi * F_IF),
        "k_rf": rf / RF_AMPLITUDE,
        "lo1_amp": abs(lo1),
        "lo2_amp": abs(lo2),
        "lo2_deg": degrees(np.angle(lo2) - np.angle(lo1)),
        "cm_amp": abs(cm),
        "cm_deg": degrees(np.angle(cm) - 2 * np.angle(lo1)),
        "vb_start": values["vb_start"],
        "ldp_mean": values["ldp_mean"],
        "ldn_mean": values["ldn_mean"],
        "g_mix": if_current / rf,
    }


# HEADROOM
def headroom_times(vdd):
    """Corners of the IFI ramp: mid-supply held, down to VSS, up to VDD, back to mid-supply."""
    low = HEADROOM_HOLD + vdd / 2 / HEADROOM_RATE
    high = low + vdd / HEADROOM_RATE
    return {"HOLD": HEADROOM_HOLD, "LOW": low, "HIGH": high, "STOP": high + vdd / 2 / HEADROOM_RATE}


def swept_current(time, ifi, current, vdd, levels):
    """Mean current into IFI at each level, over one LO period, averaged over a falling and a
    rising pass. Levels that two passes do not both reach are nan."""
    step = np.diff(time)
    if len(time) < 3 or np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise WaveformError("the sweep's samples are not on a uniform grid")
    corners = headroom_times(vdd)
    width = int(round(1 / F_LO / step.mean()))
    if abs(width * step.mean() * F_LO - 1) > 1e-3:
        raise WaveformError("the sweep's step does not divide the LO period")
    passes = []
    for start, stop in ((corners["HOLD"], corners["LOW"]), (corners["LOW"], corners["HIGH"]), (corners["HIGH"], corners["STOP"])):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4 * width:
            raise WaveformError("the IFI sweep is shorter than its ramp")
        kernel = np.ones(width) / width
        level = np.convolve(ifi[inside], kernel, "valid")
        flow = np.convolve(current[inside], kernel, "valid")
        order = np.argsort(level)
        passes.append((level[order], flow[order]))
    if not (passes[0][0][0] < 0.05 * vdd and passes[1][0][-1] > 0.95 * vdd):
        raise WaveformError("IFI did not sweep from rail to rail")

    result = np.full(len(levels), np.nan)
    for index, level in enumerate(levels):
        pair = passes[:2] if level < vdd / 2 else passes[1:]
        if all(swept[0] <= level <= swept[-1] for swept, _ in pair):
            result[index] = np.mean([np.interp(level, swept, flow) for swept, flow in pair])
    return result


def saturation_share(levels, current, vdd, rail):
    """Current as a share of its straight line, fitted on the side of mid-supply away from the
    rail (0 or vdd) that the side nears, where it is deep in saturation."""
    away = vdd - rail
    band = (np.abs(levels - vdd / 2) <= MID_BAND * vdd) & ((levels - vdd / 2) * (away - vdd / 2) >= 0) & np.isfinite(current)
    if np.count_nonzero(band) < KNEE_POINTS:
        raise WaveformError("the sweep has too few points about mid-supply")
    slope, offset = np.polyfit(levels[band], current[band], 1)
    line = slope * levels + offset
    at_mid = slope * vdd / 2 + offset
    if at_mid <= 0:
        raise WaveformError("the swept current is not positive at mid-supply")
    return 1 - (line - current) / at_mid, at_mid


def knee_voltage(headroom, share):
    """V_k of share = 1 - exp(-headroom / V_k), by least squares on -ln(1 - share) = headroom / V_k
    over the knee."""
    knee = np.isfinite(share) & (share > KNEE_SHARES[0]) & (share < KNEE_SHARES[1]) & (headroom > 0)
    if np.count_nonzero(knee) < KNEE_POINTS:
        raise WaveformError("the sweep has too few points on the knee")
    fall = -np.log(1 - share[knee])
    return float(np.sum(headroom[knee] ** 2) / np.sum(headroom[knee] * fall))


def half_level(headroom, share):
    """Headroom at which the current, counted from the rail, first reaches half of I_tot."""
    order = np.argsort(headroom)
    headroom, share = headroom[order], share[order]
    valid = np.isfinite(share) & (headroom > 0)
    headroom, share = headroom[valid], share[valid]
    above = np.nonzero(share >= 0.5)[0]
    if len(above) == 0 or above[0] == 0:
        raise WaveformError("the current never crosses half of I_tot on the sweep")
    index = above[0]
    return float(np.interp(0.5, share[index - 1 : index + 1], headroom[index - 1 : index + 1]))


def read_headroom(folder, vdd):
    """The knees of the load near VDD and of the core near VSS, from the held-IFI sweep."""
    levels = np.arange(0.005, 1.0, 0.0025) * vdd
    core_on = read_wrdata(folder / "core_on.txt", ["time", "ifi", "ifi_current"])
    core_off = read_wrdata(folder / "core_off.txt", ["time", "ifi", "ifi_current"])
    load = swept_current(core_off["time"], core_off["ifi"], core_off["ifi_current"], vdd, levels)
    net = swept_current(core_on["time"], core_on["ifi"], core_on["ifi_current"], vdd, levels)
    load_share, load_mid = saturation_share(levels, load, vdd, vdd)
    core_share, core_mid = saturation_share(levels, load - net, vdd, 0.0)

    upper, lower = levels > vdd / 2, levels < vdd / 2
    sides = {}
    for name, share, headroom in (("load", load_share[upper], vdd - levels[upper]), ("core", core_share[lower], levels[lower])):
        knee = knee_voltage(headroom, share)
        fitted = (share > KNEE_SHARES[0]) & (share < KNEE_SHARES[1])
        law = 1 - np.exp(-headroom[fitted] / knee)
        sides[name] = {
            "knee": knee,
            "half": half_level(headroom, share),
            "worst": float(np.max(np.abs(law - share[fitted]))),
        }
    for name, side in sides.items():
        if not 0.005 < side["knee"] < 0.5:
            raise BenchError(f"the {name}'s knee of {side['knee'] * 1e3:.3g} mV is not plausible")
    return {
        "vkload": sides["load"]["knee"],
        "vkcore": sides["core"]["knee"],
        "load_half_v": vdd - sides["load"]["half"],
        "core_half_v": sides["core"]["half"],
        "load_fit_worst": sides["load"]["worst"],
        "core_fit_worst": sides["core"]["worst"],
        "load_mid": float(load_mid),
        "core_mid": float(core_mid),
    }


def headroom_parameters(folder, tokens, parameters, vdd):
    corners = {key: f"{value:.9g}" for key, value in headroom_times(vdd).items()}
    corners["STEP"] = f"{HEADROOM_STEP:.9g}"
    run_spice(write_deck("headroom.sp", folder, dict(tokens, VB_START=f"{parameters['vb_start']:.9g}", **corners)), folder)
    return read_headroom(folder, vdd)


SOURCES = {
    "n": "bias.sp, mean core current 5 mV either side of I_tot with the LO running",
    "itot": "bias.sp, load current into IFI at mid-supply with the core off",
    "dvt": "pair_offset.sp, each device alone at half of I_tot",
    "rif": "blocks.sp, 2 MHz probe on IFI with the LO running, real part",
    "cif": "blocks.sp, 2 MHz probe on IFI with the LO running, imaginary part",
    "k_rf": "blocks.sp, 868 MHz at the gates per 1 mV open-circuit RF",
    "lo1_amp": "blocks.sp, 433 MHz at G1 with the real driver",
    "lo2_amp": "blocks.sp, 433 MHz at G2 with the real driver",
    "lo2_deg": "blocks.sp, phase of the LO at G2 against G1",
    "cm_amp": "blocks.sp, common-mode 866 MHz at the gates",
    "cm_deg": "blocks.sp, phase of the common-mode 866 MHz against twice the LO at G1",
    "vkload": "headroom.sp, load current with the core off against IFI near VDD, LO running, fitted knee",
    "vkcore": "headroom.sp, core current at the bias for I_tot against IFI near VSS, LO running, fitted knee",
}


# MODEL
def kept_shares(parameters, vdd, level):
    """Shares of their currents that the load and the core keep with the IF at level, as the
    model's laws give them."""
    return 1 - math.exp(-(vdd - level) / parameters["vkload"]), 1 - math.exp(-level / parameters["vkcore"])


def hold_start(parameters, tones, vdd):
    """Bias at which the mean of I_1 + I_2 is I_tot for this drive with the IF at mid-supply, so
    that a run starts in balance. tones holds (open-circuit amplitude, frequency) for each RF tone."""
    nvt = parameters["n"] * parameters["vt"]
    time = np.arange(0, 10e-6, 2.5e-12)
    common = parameters["cm_amp"] * np.cos(2 * np.pi * F_CM * time + math.radians(parameters["cm_deg"]))
    for amplitude, frequency in tones:
        common = common + amplitude * parameters["k_rf"] * np.cos(2 * np.pi * frequency * time)
    gate1 = common + parameters["lo1_amp"] * np.cos(2 * np.pi * F_LO * time)
    gate2 = common + parameters["lo2_amp"] * np.cos(2 * np.pi * F_LO * time + math.radians(parameters["lo2_deg"]))
    total = np.exp((gate1 + parameters["dvt"] / 2) / nvt) + np.exp((gate2 - parameters["dvt"] / 2) / nvt)
    load, core = kept_shares(parameters, vdd, vdd / 2)
    return -nvt * math.log(np.mean(total) * core / (2 * load))


def run_model(folder, parameters, tones, vdd, temp, window=MODEL_WINDOW, tag="model", hold=None):
    """One transient of the Verilog-A pair with one or two RF tones, its hold started at hold (by
    default at hold_start). Returns the window's time and IF."""
    if not 1 <= len(tones) <= 2:
        raise BenchError("the model deck takes one or two RF tones")
    (rf_amp, rf_hz), (rf2_amp, rf2_hz) = (list(tones) + [(0.0, F_RF)])[:2]
    lines = [
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param n={parameters['n']:.9g} itot={parameters['itot']:.9g} dvt={parameters['dvt']:.9g}",
        f".param rif={parameters['rif']:.9g} cif={parameters['cif']:.9g}",
        f".param vkload={parameters['vkload']:.9g} vkcore={parameters['vkcore']:.9g}",
        f".param lo1_amp={parameters['lo1_amp']:.9g} lo2_amp={parameters['lo2_amp']:.9g} lo2_deg={parameters['lo2_deg']:.9g}",
        f".param cm_amp={parameters['cm_amp']:.9g} cm_deg={parameters['cm_deg']:.9g}",
        f".param rf_amp={rf_amp * parameters['k_rf']:.9g} rf_hz={rf_hz:.12g}",
        f".param rf2_amp={rf2_amp * parameters['k_rf']:.9g} rf2_hz={rf2_hz:.12g}",
    ]
    tokens = {
        "PARAMETERS": "\n".join(lines),
        "HOLD": f"{hold_start(parameters, tones, vdd) if hold is None else hold:.9g}",
        "MID": f"{vdd / 2:.9g}",
        "START": f"{MODEL_SETTLE:.9g}",
        "STOP": f"{MODEL_SETTLE + window:.9g}",
        "STEP": f"{MODEL_STEP:.9g}",
    }
    run_folder = folder / tag
    run_folder.mkdir(exist_ok=True)
    (run_folder / "shm_pair.osdi").write_bytes((folder / "shm_pair.osdi").read_bytes())
    run_spice(write_deck("shm_model.sp", run_folder, tokens), run_folder)
    data = read_wrdata(run_folder / "window.txt", ["time", "if"])
    return data["time"], data["if"]


def balanced_model(folder, parameters, tones, vdd, temp, window=MODEL_WINDOW, grid=MODEL_GRID, tag="model"):
    """A model run whose IF mean sits within DRIFT_LIMIT of mid-supply, as the servo keeps the
    transistors' IF. Once the IF reaches the knees its mean moves, so the hold is corrected from
    the IF mean of each run (by the unclipped slope first, then by the secant) and run again."""
    nvt = parameters["n"] * parameters["vt"]
    hold = hold_start(parameters, tones, vdd)
    slope = -parameters["rif"] * parameters["itot"] / nvt
    previous = None
    for attempt in range(BALANCE_RUNS):
        time, v_if = run_model(folder, parameters, tones, vdd, temp, window, tag if attempt == 0 else f"{tag}_hold{attempt}", hold)
        check_window(time, window, grid)
        offset = mean(time, v_if, grid) - vdd / 2
        if abs(offset) <= DRIFT_LIMIT:
            return time, v_if
        if previous is not None and offset != previous[1]:
            slope = (offset - previous[1]) / (hold - previous[0])
        if slope >= 0:
            raise BenchError("the model's IF mean does not fall as the hold rises")
        previous = (hold, offset)
        hold -= offset / slope
    raise BenchError(f"the model's IF mean stays {offset * 1e3:.2f} mV from mid-supply after {BALANCE_RUNS} runs")


def settled_model(time, v_if, if_amplitude, window=MODEL_WINDOW, grid=MODEL_GRID):
    """The hold must have started in balance. A large IF makes the simulator's mean current
    differ from the exact mean by a few tenths of a percent, which the hold then takes up, so
    the drift may reach 0.5 % of the IF amplitude, where its leak into the IF bin is under 0.01 dB."""
    check_window(time, window, grid)
    change = drift(time, v_if, grid)
    if abs(change) > max(DRIFT_LIMIT, MODEL_DRIFT_SHARE * if_amplitude):
        raise WaveformError(f"the model's IF mean drifts by {change * 1e3:.3f} mV across the window; the hold is not in balance")
    return change


def model_window(folder, parameters, rf_amp, vdd, temp, tag):
    """The balanced model's IF window for one RF tone at 868 MHz, and its gain in dB."""
    time, v_if = balanced_model(folder, parameters, [(rf_amp, F_RF)], vdd, temp, tag=tag)
    if_amplitude = tone(time, v_if, F_IF, MODEL_GRID)
    settled_model(time, v_if, if_amplitude)
    return time, v_if, 20 * math.log10(if_amplitude / rf_amp)


def model_gain_db(folder, parameters, rf_amp, vdd, temp, tag):
    return model_window(folder, parameters, rf_amp, vdd, temp, tag)[2]


def compression_point(folder, parameters, vdd, temp, small_gain_db):
    """Open-circuit RF amplitude at which the model's gain is 1 dB under its small-signal gain.

    Compression grows about as the square of the amplitude, so each step takes the power law
    through the last two points (the square at first) to the 1 dB point.
    """
    amplitude, previous = P1DB_START, None
    for _ in range(P1DB_RUNS):
        compression = small_gain_db - model_gain_db(folder, parameters, amplitude, vdd, temp, f"p1db_{amplitude * 1e3:.5g}mv")
        if abs(compression - COMPRESSION_DB) < P1DB_TOLERANCE_DB:
            return amplitude
        power = 2.0
        if previous is not None and previous[1] > 0 and compression > 0 and previous[0] != amplitude:
            power = math.log(compression / previous[1]) / math.log(amplitude / previous[0])
        previous = (amplitude, compression)
        if compression <= 0 or power <= 0:
            amplitude *= 2
        else:
            amplitude *= min(4.0, max(0.25, (COMPRESSION_DB / compression) ** (1 / power)))
        if amplitude > P1DB_LIMIT:
            raise BenchError(f"the model does not compress by 1 dB below {P1DB_LIMIT:g} V")
    raise BenchError(f"the 1 dB compression point was not found in {P1DB_RUNS} runs")


# TRANSISTORS
def warm_start(parameters, vdd):
    """Deck tokens that start the whole mixer at the held bias of the block run, IFI at mid-supply."""
    return {
        "VB_START": f"{parameters['vb_start']:.6f}",
        "MID": f"{vdd / 2:.6f}",
        "LDP_START": f"{parameters['ldp_mean']:.6f}",
        "LDN_START": f"{parameters['ldn_mean']:.6f}",
    }


def transistor_gain_db(folder, tokens, parameters, vdd, rf_amp=RF_AMPLITUDE, settle=WARM_SETTLE):
    """The warm-started whole mixer with one RF tone of rf_amp: the mixer bench's figures with the
    gain taken against rf_amp, the IF extremes over the window, and the analysis time."""
    timing = {"SETTLE": f"{settle:.9g}", "STOP": f"{settle + WINDOW:.9g}"}
    deck_tokens = dict(tokens, RF_AMPLITUDE=f"{rf_amp:.9g}", **timing, **warm_start(parameters, vdd))
    log = run_spice(write_deck("mixer_warm.sp", folder, deck_tokens), folder)
    data = read_wrdata(folder / "window.txt", ["time", "if", "gate1", "gate2", "supply"])
    figures = mixer_figures(data["time"], data["if"], data["gate1"], data["gate2"], data["supply"], vdd)
    figures["gain_db"] -= 20 * math.log10(rf_amp / RF_AMPLITUDE)
    figures["if_min_v"] = float(np.min(data["if"]))
    figures["if_max_v"] = float(np.max(data["if"]))
    seconds = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not seconds:
        raise BenchError("mixer_warm.sp gives no analysis time")
    return figures, float(seconds[-1])


def large_signal(folder, tokens, parameters, vdd, temp, rf_amp, transistor_small_db, model_small_db):
    """Model against transistors at one large RF level, each with its compression against its own
    small-signal gain at this corner."""
    large_folder = folder / "large_signal"
    large_folder.mkdir(exist_ok=True)
    transistors, seconds = transistor_gain_db(large_folder, tokens, parameters, vdd, rf_amp, LARGE_SETTLE)
    time, v_if, model_db = model_window(folder, parameters, rf_amp, vdd, temp, f"large_{rf_amp * 1e3:.5g}mv")
    return {
        "large_rf_mv": rf_amp * 1e3,
        "large_gain_error_db": model_db - transistors["gain_db"],
        "model_large_gain_db": model_db,
        "mixer_large_gain_db": transistors["gain_db"],
        "model_large_compression_db": model_small_db - model_db,
        "mixer_large_compression_db": transistor_small_db - transistors["gain_db"],
        "model_large_if_min_v": float(np.min(v_if)),
        "model_large_if_max_v": float(np.max(v_if)),
        "mixer_large_if_min_v": transistors["if_min_v"],
        "mixer_large_if_max_v": transistors["if_max_v"],
        "mixer_large_if_dc_mv": transistors["if_dc_mv"],
        "mixer_large_if_drift_mv": transistors["if_drift_mv"],
        "mixer_large_analysis_s": seconds,
    }


def kept_apart(function, *arguments):
    """Figures of a part of the bench and None, or no figures and the reason it failed. A failed
    part prints nothing, so that only the rows that read its figures fail and the others are
    still judged."""
    try:
        return function(*arguments), None
    except (BenchError, WaveformError) as error:
        return {}, str(error)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--large-signal-mv", type=float, help="open-circuit RF amplitude of the large-signal comparison")
    parser.add_argument("--large-signal-corners", default="", help="corners, with commas between them, that run it")
    options = parser.parse_args()
    corners = [corner for corner in options.large_signal_corners.split(",") if corner]
    if corners and not (options.large_signal_mv and options.large_signal_mv > 0):
        parser.error("--large-signal-corners needs a positive --large-signal-mv")
    return options.large_signal_mv, corners


def main():
    large_mv, large_corners = arguments()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    tokens = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": str(ROOT),
    }

    parameters = block_parameters(folder, tokens)
    headroom = headroom_parameters(folder, tokens, parameters, vdd)
    parameters.update(vkload=headroom["vkload"], vkcore=headroom["vkcore"])
    (folder / "block_parameters.json").write_text(json.dumps(dict(parameters, headroom=headroom), indent=2))
    compile_model(folder)
    small_gain = model_gain_db(folder, parameters, RF_AMPLITUDE, vdd, temp, "small_signal")
    transistors, transistor_seconds = transistor_gain_db(folder, tokens, parameters, vdd)
    p1db = compression_point(folder, parameters, vdd, temp, small_gain)
    large, large_failure = {}, None
    if corner in large_corners:
        large, large_failure = kept_apart(large_signal, folder, tokens, parameters, vdd, temp, large_mv * 1e-3, transistors["gain_db"], small_gain)
        if large_failure:
            print(f"model_bench: the large-signal comparison at {large_mv:g} mV failed: {large_failure}", file=sys.stderr)

    record = {
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "parameters": parameters,
        "headroom": headroom,
        "sources": SOURCES,
        "model_gain_db": small_gain,
        "transistor_gain_db": transistors["gain_db"],
        "p1db_v": p1db,
        "large_signal": large,
        "large_signal_failure": large_failure,
    }
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2))

    for name, source in SOURCES.items():
        print(f"source of {name}: {source}")
    figures = {
        "gain_db": small_gain,
        "gain_error_db": small_gain - transistors["gain_db"],
        "p1db_mv": p1db * 1e3,
        "mixer_gain_db": transistors["gain_db"],
        "mixer_if_drift_mv": transistors["if_drift_mv"],
        "mixer_analysis_s": transistor_seconds,
        **large,
        "n": parameters["n"],
        "itot_ua": parameters["itot"] * 1e6,
        "dvt_mv": parameters["dvt"] * 1e3,
        "rif_kohm": parameters["rif"] / 1e3,
        "cif_ff": parameters["cif"] * 1e15,
        "k_rf": parameters["k_rf"],
        "lo1_mv": parameters["lo1_amp"] * 1e3,
        "lo2_mv": parameters["lo2_amp"] * 1e3,
        "lo2_deg": parameters["lo2_deg"],
        "cm866_mv": parameters["cm_amp"] * 1e3,
        "cm866_deg": parameters["cm_deg"],
        "vkload_mv": parameters["vkload"] * 1e3,
        "vkcore_mv": parameters["vkcore"] * 1e3,
        "load_half_v": headroom["load_half_v"],
        "core_half_v": headroom["core_half_v"],
        "load_law_error": headroom["load_fit_worst"],
        "core_law_error": headroom["core_fit_worst"],
        "vb_start_v": parameters["vb_start"],
        "g_mix_ms": parameters["g_mix"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
