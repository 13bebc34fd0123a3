import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, bias_point, environment, printed, run_spice, write_deck  # noqa: E402
from spectrum import WaveformError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OP_FIGURES = ["ifi_op_v", "vb_op_v", "ota_idd_ua", "ota_tail_room_v", "ota_tail_ratio", "vcas_ratio"]


def crossing(frequency, loop_db, loop_phase, gain=1.0):
    """Frequency and phase where gain times the loop gain falls through 1, on a log-frequency
    interpolation between the two points around the first such fall."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(loop_db, dtype=float) + 20 * math.log10(gain)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise WaveformError("the loop gain is not on a rising frequency grid")
    if level[0] <= 0:
        raise WaveformError(f"the loop gain starts at {level[0]:.1f} dB, with no crossover to find")
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if len(falls) == 0:
        raise WaveformError("the loop gain never falls through 0 dB")
    i = falls[0]
    share = level[i] / (level[i] - level[i + 1])
    log_f = math.log10(frequency[i]) + share * (math.log10(frequency[i + 1]) - math.log10(frequency[i]))
    phase = loop_phase[i] + share * (loop_phase[i + 1] - loop_phase[i])
    return 10**log_f, phase


def margins(frequency, loop_db, loop_phase, gm_ratio):
    """Phase margins of the loop as the AC run gives it (LO off) and with the core's transconductance
    scaled by gm_ratio, its value with the LO running over that with the LO off. The reported margin
    is the lower of the two."""
    if not gm_ratio > 0:
        raise BenchError(f"the transconductance ratio {gm_ratio:g} is not positive")
    off_hz, off_phase = crossing(frequency, loop_db, loop_phase)
    run_hz, run_phase = crossing(frequency, loop_db, loop_phase, gm_ratio)
    off_margin = 180 + off_phase
    run_margin = 180 + run_phase
    return {
        "phase_margin_deg": min(off_margin, run_margin),
        "crossover_khz": run_hz / 1e3,
        "lo_running_margin_deg": run_margin,
        "lo_off_margin_deg": off_margin,
        "lo_off_crossover_khz": off_hz / 1e3,
        "gm_ratio": gm_ratio,
        "loop_dc_db": float(loop_db[0]),
    }


def loop_at(frequency, loop_db, loop_phase, target):
    """Complex loop gain at target, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise WaveformError(f"{target:g} Hz lies outside the AC run")
    log_f = np.log10(frequency)
    level = np.interp(math.log10(target), log_f, loop_db)
    phase = np.interp(math.log10(target), log_f, loop_phase)
    return 10 ** (level / 20) * complex(math.cos(math.radians(phase)), math.sin(math.radians(phase)))


def core_transconductances(log):
    """The core's transconductance from VB into the held IFI with the LO running, I_tot / (n V_T),
    and with it off, from the bias deck's log."""
    values = printed(log, ["itot", "vt", "n_slope", "g_off"])
    if not values["g_off"] > 0:
        raise BenchError(f"the LO-off core transconductance {values['g_off']:g} S is not positive")
    return values["itot"] / (values["n_slope"] * values["vt"]), values["g_off"]


def loop_gain(folder, tokens):
    """Operating-point figures and the loop gain against frequency from the LO-off AC run."""
    log = run_spice(write_deck("servo_loop.sp", folder, dict({"HI": "1"}, **tokens), ROOT / "benches"), folder)
    return printed(log, OP_FIGURES), read_wrdata(folder / "loop.txt", ["frequency", "loop_db", "loop_phase"])


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    hi = float(environment("SIGNOFF_HI"))
    tokens = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "ROOT": str(ROOT),
        "HI": f"{hi:g}",
    }

    # LO-OFF LOOP GAIN
    op, loop = loop_gain(folder, tokens)

    # CORE TRANSCONDUCTANCE WITH THE LO RUNNING AND OFF
    g_running, g_off = core_transconductances(bias_point(folder, tokens))

    figures = margins(loop["frequency"], loop["loop_db"], loop["loop_phase"], g_running / g_off)
    figures.update(op)
    figures["g_running_us"] = g_running * 1e6
    figures["g_off_us"] = g_off * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"servo_loop: {error}", file=sys.stderr)
        sys.exit(1)
