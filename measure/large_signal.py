import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mixer_post import analysis_seconds  # noqa: E402
from spectrum import DRIFT_LIMIT, F_IF, WaveformError, check_window, drift, mean, read_wrdata, tone  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = ["time", "if", "ifi", "supply"]
REFERENCE_MV = 1.0  # the compression of every level is taken against this run at the same corner
RUN_FOLDER = re.compile(r"^(?P<corner>.+)_rf_mv_(?P<level>[0-9.]+)$")
FIGURES = ["if_dc_mv", "if_max_v", "if_min_v", "ifi_max_v", "ifi_min_v", "if_drift_mv", "idd_ua", "analysis_s"]


# WINDOW FIGURES
def large_signal_figures(time, v_if, v_ifi, i_vdd, vdd, rf_amplitude):
    """Figures of one window, and whether its IF mean held within the drift limit. The gain is
    given only for a window that held, as in the mixer bench."""
    if not rf_amplitude > 0:
        raise WaveformError(f"the RF amplitude {rf_amplitude!r} V is not positive")
    check_window(time)
    change = drift(time, v_if)
    supply = -mean(time, i_vdd)
    if supply <= 0:
        raise WaveformError("the supply delivers no current")
    figures = {
        "if_dc_mv": (mean(time, v_if) - vdd / 2) * 1e3,
        "if_max_v": float(np.max(v_if)),
        "if_min_v": float(np.min(v_if)),
        "ifi_max_v": float(np.max(v_ifi)),
        "ifi_min_v": float(np.min(v_ifi)),
        "if_drift_mv": change * 1e3,
        "idd_ua": supply * 1e6,
    }
    settled = abs(change) <= DRIFT_LIMIT
    if settled:
        level = tone(time, v_if, F_IF)
        if level <= 0:
            raise WaveformError("the IF tone is exactly zero")
        figures["gain_db"] = 20 * math.log10(level / rf_amplitude)
    return figures, settled


def post(folder, vdd, rf_mv):
    data = read_wrdata(folder / "window.txt", COLUMNS)
    figures, settled = large_signal_figures(data["time"], data["if"], data["ifi"], data["supply"], vdd, rf_mv * 1e-3)
    figures["analysis_s"] = analysis_seconds((folder / "run.log").read_text())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not settled:
        raise WaveformError(f"the IF mean drifts by {figures['if_drift_mv']:.3f} mV across the window; no gain is given")


# RECORD
def read_figures(text):
    """name = number lines of a post log. A line that names a figure but holds no number fails."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise WaveformError(f"{match.group(1)} is given as {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise WaveformError(f"{match.group(1)} is not a number")
        figures[match.group(1)] = value
    return figures


def collect(bench_folder):
    """Every run folder of the bench, as {(corner, level in mV): figures}. A run that printed none
    of the window's figures fails the whole record."""
    runs = {}
    folders = sorted(path for path in Path(bench_folder).iterdir() if path.is_dir())
    if not folders:
        raise WaveformError(f"{bench_folder} holds no run")
    for folder in folders:
        match = RUN_FOLDER.match(folder.name)
        if not match:
            raise WaveformError(f"{folder.name} is not a run at one RF level")
        log = folder / "post.log"
        if not log.exists():
            raise WaveformError(f"{folder.name} has no post log")
        figures = read_figures(log.read_text())
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise WaveformError(f"{folder.name} printed no {', '.join(missing)}")
        runs[(match.group("corner"), float(match.group("level")))] = figures
    return runs


def compressions(runs):
    """Gain of the reference run less that of each run, per corner; None where either gave no gain."""
    result = {}
    for (corner, level), figures in runs.items():
        reference = runs.get((corner, REFERENCE_MV), {}).get("gain_db")
        gain = figures.get("gain_db")
        result[(corner, level)] = None if reference is None or gain is None else reference - gain
    return result


def table_rows(runs, corner_order):
    squeezed = compressions(runs)
    order = {corner: index for index, corner in enumerate(corner_order)}
    rows = []
    for corner, level in sorted(runs, key=lambda key: (order.get(key[0], len(order)), key[0], key[1])):
        figures = runs[(corner, level)]
        gain = figures.get("gain_db")
        compression = squeezed[(corner, level)]
        rows.append(
            [
                corner,
                f"{level:g}",
                f"{gain:.2f}" if gain is not None else "none, drift check failed",
                f"{compression:.2f}" if compression is not None else "",
                f"{figures['if_dc_mv']:+.1f}",
                f"{figures['if_min_v']:.3f}",
                f"{figures['if_max_v']:.3f}",
                f"{figures['ifi_min_v']:.3f}",
                f"{figures['ifi_max_v']:.3f}",
                f"{figures['if_drift_mv']:+.3f}",
                f"{figures['analysis_s']:.0f}",
            ]
        )
    return rows


def gains(record):
    """{(corner, level in mV): gain in dB or None} from a record written by write_record."""
    return {(run["corner"], run["level_mv"]): run["figures"].get("gain_db") for run in record["runs"]}


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def write_record(path, out_folder, command, corner_order):
    """The note at path, and record.json beside the runs for the model sweep's plots."""
    runs = collect(Path(out_folder) / "spec" / "large_signal")
    revision = commit()
    columns = [
        "Corner",
        "RF, mV peak",
        "Gain, dB",
        f"Compression against {REFERENCE_MV:g} mV, dB",
        "IF DC less VDD/2, mV",
        "IF min, V",
        "IF max, V",
        "IFI min, V",
        "IFI max, V",
        "Drift, mV",
        "CPU, s",
    ]
    lines = [
        "# Large-signal record",
        "",
        "Generated by measure/large_signal.py (make large-signal); do not edit by hand.",
        "",
        f"Run: `make large-signal`, that is `{command}`, on {revision}, in {Path(out_folder).resolve().relative_to(ROOT)}. Whole mixer with the extracted "
        "core (capacitance only) and ptat_ref and dc_servo as schematic blocks, HI range, no mismatch, the mixer bench's LO, "
        "supply, settling and window, and one RF tone at 868 MHz of the given open-circuit amplitude from 1 kohm. The gain is "
        "the 2 MHz IF against that amplitude, and a window whose IF mean drifts by more than 1 mV between its halves gives no "
        "gain, as in the mixer bench. The extremes are those of the 2 us window at the IF pin and at IFI, and CPU is "
        "ngspice's analysis time.",
        "",
        "| " + " | ".join(columns) + " |",
        "|" + "---|" * len(columns),
    ]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows(runs, corner_order)]
    Path(path).write_text("\n".join(lines) + "\n")
    record = {
        "command": command,
        "commit": revision,
        "runs": [{"corner": corner, "level_mv": level, "figures": figures} for (corner, level), figures in sorted(runs.items())],
    }
    (Path(out_folder) / "record.json").write_text(json.dumps(record, indent=2))
    return runs


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "record":
        if len(sys.argv) != 6:
            raise WaveformError("usage: large_signal.py record OUT_FOLDER NOTE CORNERS COMMAND")
        write_record(sys.argv[3], sys.argv[2], sys.argv[5], sys.argv[4].split(","))
        print(f"large-signal record written to {sys.argv[3]}")
        return
    post(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_RF_MV"]))


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"large_signal: {error}", file=sys.stderr)
        sys.exit(1)
