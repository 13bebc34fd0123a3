import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mixer_post import analysis_seconds  # noqa: E402
from model_bench import BenchError, environment, printed, run_spice, write_deck  # noqa: E402
from quadrature import figures_of  # noqa: E402
from spectrum import RF_AMPLITUDE, WaveformError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "iq"
SETTLE = 2.5e-6  # channel Q, whose LO starts at 45 degrees, still drifted by 1.2 mV from 2 us at ff_hot_high_rc
WINDOW = 1e-6  # whole periods of 1 MHz, halves of whole 2 MHz periods for the drift check
OP_FIGURES = ["vbi_op", "vbq_op", "ifii_op", "ifiq_op"]
BIAS_FIGURES = ["vbi_start", "vbq_start", "ldpi_mean", "ldni_mean", "ldpq_mean", "ldnq_mean"]


def warm_tokens(op, bias):
    """Each channel's VB at its own bias for its load current with the LO running, IFI at its
    level with the LO off and the driver outputs at their mean with the LO running."""
    tokens = {
        "IFII_START": f"{op['ifii_op']:.6f}",
        "IFIQ_START": f"{op['ifiq_op']:.6f}",
    }
    for name in BIAS_FIGURES:
        tokens[name.upper().replace("_MEAN", "_START")] = f"{bias[name]:.6f}"
    return tokens


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    hi = float(environment("SIGNOFF_HI"))
    tokens = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
        "ROOT": str(ROOT),
        "HI": f"{hi:g}",
    }

    # BOTH CHANNELS WITH THE LO OFF
    write_deck("circuit.inc", folder, {"RF_AMPLITUDE": f"{RF_AMPLITUDE:.9g}"}, DECKS)
    op = printed(run_spice(write_deck("op.sp", folder, tokens, DECKS), folder), OP_FIGURES)

    # EACH CHANNEL'S BIAS WITH THE LO RUNNING
    # The decks include the same circuit in the same order, so a mismatch sample draws the same
    # devices in each.
    held = {
        "IFII_OP": f"{op['ifii_op']:.6f}",
        "IFIQ_OP": f"{op['ifiq_op']:.6f}",
        "VBI_LOW": f"{op['vbi_op'] - 0.10:.6f}",
        "VBQ_LOW": f"{op['vbq_op'] - 0.10:.6f}",
        "VBI_HIGH": f"{op['vbi_op'] - 0.04:.6f}",
        "VBQ_HIGH": f"{op['vbq_op'] - 0.04:.6f}",
    }
    bias = printed(run_spice(write_deck("bias.sp", folder, dict(tokens, **held), DECKS), folder), BIAS_FIGURES)

    # WARM RUN
    timing = {"SETTLE": f"{SETTLE:.9g}", "STOP": f"{SETTLE + WINDOW:.9g}"}
    log = run_spice(write_deck("warm.sp", folder, dict(tokens, **timing, **warm_tokens(op, bias)), DECKS), folder)
    figures = figures_of(folder, vdd)
    figures["vbi_shift_mv"] = (op["vbi_op"] - bias["vbi_start"]) * 1e3
    figures["vbq_shift_mv"] = (op["vbq_op"] - bias["vbq_start"]) * 1e3
    figures["analysis_s"] = analysis_seconds(log)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"iq_bench: {error}", file=sys.stderr)
        sys.exit(1)
