import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import WaveformError, read_wrdata, three_tone_figures  # noqa: E402

COLUMNS = ["time", "if", "gate1", "gate2", "supply"]


def analysis_seconds(log):
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not found:
        raise WaveformError("the run's log gives no analysis time")
    return float(found[-1])


def figures_of(folder, vdd):
    data = read_wrdata(folder / "window.txt", COLUMNS)
    figures = three_tone_figures(data["time"], data["if"], data["gate1"], data["gate2"], data["supply"], vdd)
    figures["analysis_s"] = analysis_seconds((folder / "run.log").read_text())
    return figures


def main():
    figures = figures_of(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"mixer_post: {error}", file=sys.stderr)
        sys.exit(1)
