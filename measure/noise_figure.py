import csv
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
T0 = 290.0  # the standard noise temperature of the source
SOURCE_OHM = 1e3
CORNERS = ["tt", "ss_cold", "ff_hot", "slown_fastp_hot", "ff_hot_high_rc"]


class FigureError(ValueError):
    pass


def noise_figure_db(density, gain_db, source_ohm=SOURCE_OHM):
    """Double- and single-sideband noise figure from the IP's own IF noise density (V/sqrt(Hz)) and
    the voltage conversion gain against the source's open-circuit amplitude. The source's noise
    reaches the IF from the RF and the image sideband alike, so a double-sideband figure counts both."""
    if not (math.isfinite(density) and density > 0 and math.isfinite(gain_db)):
        raise FigureError(f"no noise figure from {density!r} V/sqrt(Hz) and {gain_db!r} dB")
    source = 4 * BOLTZMANN * T0 * source_ohm
    gain = 10 ** (gain_db / 20)
    dsb = 1 + density**2 / (2 * gain**2 * source)
    return 10 * math.log10(dsb), 10 * math.log10(2 * dsb)


def read_rows(path):
    """Row name: {corner: value} from the values.csv of a signoff run, HI range only."""
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner, _, condition = record["where"].partition(" ")
            if condition not in ("", "hi=1.0", "hi=1"):
                continue
            rows.setdefault(record["row"], {})[corner] = float(record["value"])
    return rows


def table(rows):
    for name in ("if_noise", "gain_hi"):
        missing = [corner for corner in CORNERS if corner not in rows.get(name, {})]
        if missing:
            raise FigureError(f"the run has no {name} at {', '.join(missing)}")
    lines = [
        "| Corner | IF noise (nV/rtHz) | HI gain (dB) | NF, DSB (dB) | NF, SSB (dB) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        density = rows["if_noise"][corner]
        gain = rows["gain_hi"][corner]
        dsb, ssb = noise_figure_db(density * 1e-9, gain)
        lines.append(f"| {corner} | {density:.0f} | {gain:.2f} | {dsb:.1f} | {ssb:.1f} |")
    return "\n".join(lines)


def main():
    print(table(read_rows(Path(sys.argv[1]))))


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        sys.exit(1)
