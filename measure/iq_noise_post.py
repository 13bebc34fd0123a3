import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402
from noise_bench import read_noise  # noqa: E402
from spectrum import F_RF, WaveformError, read_wrdata  # noqa: E402

STAGES = {"i": "xdut.xrfi.", "q": "xdut.xrfq."}
SOURCE_NOISE = 4.07e-9  # 1 kohm at 27 C, V/sqrt(Hz)


def channel_noise(path, own_stage, other_stage):
    """IF output noise density at 2 MHz, and the parts of it from the channel's own RF stage and
    from the other channel's, in V/sqrt(Hz)."""
    total, instances = read_noise(path, ip_instances={"xdut"})
    own = math.sqrt(math.fsum(value for name, value in instances.items() if name.startswith(own_stage)))
    other = math.sqrt(math.fsum(value for name, value in instances.items() if name.startswith(other_stage)))
    if own <= 0:
        raise WaveformError(f"{path}: no noise from {own_stage.rstrip('.')}")
    return total, own, other


def rf_input_noise(path):
    """Noise at the I stage's output at 868 MHz, referred to the open-circuit RF source, and the
    stage's own share of it in power."""
    total, instances = read_noise(path, F_RF, {"xdut"})
    own = math.fsum(value for name, value in instances.items() if name.startswith(STAGES["i"]))
    data = read_wrdata(path, ["frequency", "inoise_spectrum"])
    rows = np.flatnonzero(np.isclose(data["frequency"], F_RF, rtol=1e-9, atol=0))
    if len(rows) != 1:
        raise WaveformError(f"{path} holds no single row at 868 MHz")
    referred = float(data["inoise_spectrum"][rows[0]])
    if not referred > SOURCE_NOISE:
        raise WaveformError(f"{path}: {referred:.3g} V/sqrt(Hz) at the source is below its own 1 kohm")
    return referred, own / total**2


def figures_of(folder):
    figures = {}
    for channel, other in (("i", "q"), ("q", "i")):
        total, own, crossed = channel_noise(folder / f"noise_{channel}.txt", STAGES[channel], STAGES[other])
        figures[f"if_noise_{channel}_nv"] = total * 1e9
        figures[f"rf_stage_{channel}_nv"] = own * 1e9
        figures[f"rf_stage_{channel}_share"] = (own / total) ** 2
        figures[f"other_stage_{channel}_nv"] = crossed * 1e9
    referred, share = rf_input_noise(folder / "noise_rf.txt")
    figures["rf_referred_nv"] = referred * 1e9
    figures["rf_stage_rf_share"] = share
    return figures


def main():
    for name, value in figures_of(Path(os.environ["SIGNOFF_DIR"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"iq_noise_post: {error}", file=sys.stderr)
        sys.exit(1)
