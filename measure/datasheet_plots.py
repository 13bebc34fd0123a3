import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import printed  # noqa: E402
from quadrature import COLUMNS as IQ_COLUMNS, QUADRATURE_WINDOW  # noqa: E402
from spectrum import F_IF, F_LO, GRID, IF_OFFSETS, OFFSET_GRID, OFFSET_WINDOW, RF_AMPLITUDE, check_window, offset_name, read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "slown_fastp_hot", "ff_hot_high_rc"]


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def if_spectrum(window, path):
    """Spectrum of the IF output over the mixer bench's window, whose tones lie on its bins."""
    data = read_wrdata(window, ["time", "if"])
    time, v_if = data["time"], data["if"]
    check_window(time, OFFSET_WINDOW, OFFSET_GRID)
    samples = v_if[:-1] - np.mean(v_if[:-1])
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.fft.rfftfreq(len(samples), time[1] - time[0])
    keep = frequency <= 2.0e9
    level = 20 * np.log10(np.maximum(spectrum[keep], 1e-9))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.plot(frequency[keep] / 1e6, level, linewidth=0.8)
    for marked, label in ((F_IF, "IF"), (F_LO, "LO"), (2 * F_LO, "2 LO")):
        index = int(np.argmin(abs(frequency - marked)))
        axes.annotate(label, (frequency[index] / 1e6, level[index]), textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xscale("symlog", linthresh=10)
    axes.set_xlabel("frequency, MHz")
    axes.set_ylabel("IF output, dBV peak")
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def iq_spectra(window, path):
    """Spectra of both IF pins of the quadrature mixer over the iq bench's window, on its 1 MHz bins."""
    data = read_wrdata(window, IQ_COLUMNS)
    time = data["time"]
    check_window(time, QUADRATURE_WINDOW, GRID)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for name, label in (("if_i", "IF_I"), ("if_q", "IF_Q")):
        samples = data[name][:-1] - np.mean(data[name][:-1])
        spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
        frequency = np.fft.rfftfreq(len(samples), time[1] - time[0])
        keep = frequency <= 2.0e9
        level = 20 * np.log10(np.maximum(spectrum[keep], 1e-9))
        axes.plot(frequency[keep] / 1e6, level, linewidth=0.8, label=label)
    for marked, text in ((F_IF, "IF"), (F_LO, "LO"), (2 * F_LO, "2 LO")):
        axes.axvline(marked / 1e6, color="grey", linewidth=0.5, alpha=0.5)
        axes.annotate(text, (marked / 1e6, -20), textcoords="offset points", xytext=(3, 0), fontsize=8)
    axes.set_xscale("symlog", linthresh=10)
    axes.set_xlabel("frequency, MHz")
    axes.set_xlim(0, 2e3)
    axes.set_ylabel("IF pin, dBV peak")
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def if_response(spec, path):
    """Gain at the three IF offsets from every mixer run without mismatch."""
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    offsets = np.array(IF_OFFSETS) / 1e6
    for index, corner in enumerate(CORNERS):
        for hi, style in ((1, "-"), (0, "--")):
            folder = spec / "mixer" / f"{corner}_hi_{hi}"
            names = [offset_name(offset) for offset in IF_OFFSETS]
            figures = printed((folder / "post.log").read_text(), names)
            label = corner if hi else None
            axes.plot(offsets, [figures[name] for name in names], style, marker="o", color=f"C{index}", label=label)
    axes.set_xlabel("IF, MHz (RF at 866 MHz plus the IF)")
    axes.set_ylabel(f"conversion gain, dB (to {RF_AMPLITUDE * 1e3:g} mV open-circuit)")
    axes.set_title("HI solid, LO dashed", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    spec = Path(sys.argv[1])
    doc = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    if_spectrum(spec / "mixer" / "tt_hi_1" / "window.txt", doc / "if_spectrum_tt.png")
    if_response(spec, doc / "if_response.png")
    iq_spectra(spec / "iq" / "tt_hi_1" / "window.txt", doc / "iq_spectra_tt.png")
    print(f"datasheet plots written to {doc}")


if __name__ == "__main__":
    main()
