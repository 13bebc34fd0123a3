import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spectrum import F_IF, F_LO, F_RF, GRID, RF_AMPLITUDE, WaveformError, fitted_phasor, mixer_figures, read_wrdata  # noqa: E402

COLUMNS = ["time", "if_i", "if_q", "gate1_i", "gate2_i", "gate1_q", "gate2_q", "supply"]

QUADRATURE_WINDOW = 1e-6  # whole periods of 1 MHz, so of 2, 433 and 868 MHz too
HALF_GRID = F_IF  # each half of 0.5 us holds whole periods of the IF only
IRR_CEILING_DB = 200.0
RESIDUES = (F_LO, 2 * F_LO, F_RF)  # fitted beside the IF, so that the baseline leaves them alone


# IMAGE REJECTION
def wrapped_degrees(angle):
    """An angle in degrees wrapped into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def image_rejection_db(ratio, phase_error_deg):
    """Image rejection of an ideal IF combiner for a gain ratio Q/I (linear) and a phase error.

    The usual form (1 + 2 g cos e + g^2) / (1 - 2 g cos e + g^2) is written with
    1 - cos e = 2 sin^2(e/2), because its denominator cancels to nothing near a balanced pair.
    A balanced pair has no finite ratio, so the result is held within IRR_CEILING_DB either way."""
    if not ratio > 0:
        raise WaveformError(f"the gain ratio {ratio!r} is not positive")
    half_sine = np.sin(np.radians(phase_error_deg) / 2) ** 2
    wanted = (1 + ratio) ** 2 - 4 * ratio * half_sine
    image = (1 - ratio) ** 2 + 4 * ratio * half_sine
    floor = 10 ** (-IRR_CEILING_DB / 10)
    return float(np.clip(10 * np.log10(max(wanted, floor) / max(image, floor)), -IRR_CEILING_DB, IRR_CEILING_DB))


# CHANNEL FIGURES
def channel_figures(name, time, v_if, v_g1, v_g2, i_vdd, vdd):
    try:
        return mixer_figures(time, v_if, v_g1, v_g2, i_vdd, vdd, QUADRATURE_WINDOW, GRID, HALF_GRID)
    except WaveformError as error:
        raise WaveformError(f"channel {name}: {error}") from None


def quadrature_figures(time, v_if_i, v_if_q, v_gate1_i, v_gate2_i, v_gate1_q, v_gate2_q, i_vdd, vdd):
    """Figures of one window of the quadrature mixer. The Q channel's IF should lag the I
    channel's by 90 degrees, since the RF lies above 2 F_LO."""
    channel_i = channel_figures("I", time, v_if_i, v_gate1_i, v_gate2_i, i_vdd, vdd)
    channel_q = channel_figures("Q", time, v_if_q, v_gate1_q, v_gate2_q, i_vdd, vdd)

    # Both IF phasors are fitted over a quadratic baseline, which the servo's last trim leaves.
    phasor_i = fitted_phasor(time, v_if_i, F_IF, others=RESIDUES)
    phasor_q = fitted_phasor(time, v_if_q, F_IF, others=RESIDUES)
    if phasor_i == 0 or phasor_q == 0:
        raise WaveformError("an IF phasor is exactly zero")
    relative = phasor_q / phasor_i
    ratio = abs(relative)
    phase_error = wrapped_degrees(np.degrees(np.angle(relative)) + 90.0)

    if_dc_i = channel_i["if_dc_mv"]
    if_dc_q = channel_q["if_dc_mv"]
    return {
        "gain_i_db": 20 * np.log10(abs(phasor_i) / RF_AMPLITUDE),
        "gain_q_db": 20 * np.log10(abs(phasor_q) / RF_AMPLITUDE),
        "gain_db": 20 * np.log10(min(abs(phasor_i), abs(phasor_q)) / RF_AMPLITUDE),
        "gain_ratio_db": 20 * np.log10(ratio),
        "phase_error_deg": phase_error,
        "image_rejection_db": image_rejection_db(ratio, phase_error),
        "if_dc_i_mv": if_dc_i,
        "if_dc_q_mv": if_dc_q,
        "if_dc_mv": if_dc_q if abs(if_dc_q) > abs(if_dc_i) else if_dc_i,
        "lo_rejection_i_db": channel_i["lo_rejection_db"],
        "lo_rejection_q_db": channel_q["lo_rejection_db"],
        "lo_rejection_db": min(channel_i["lo_rejection_db"], channel_q["lo_rejection_db"]),
        "idd_ua": channel_i["idd_ua"],
        "if_drift_i_mv": channel_i["if_drift_mv"],
        "if_drift_q_mv": channel_q["if_drift_mv"],
    }


# POST
def figures_of(folder, vdd):
    data = read_wrdata(folder / "window.txt", COLUMNS)
    return quadrature_figures(*(data[name] for name in COLUMNS), vdd)


def main():
    figures = figures_of(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"quadrature: {error}", file=sys.stderr)
        sys.exit(1)
