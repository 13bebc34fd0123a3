import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, bias_point, environment, printed, run_spice, write_deck  # noqa: E402
from quadrature import COLUMNS, quadrature_figures  # noqa: E402
from spectrum import RF_AMPLITUDE, WaveformError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "iq"
SETTLE = 4e-6  # from the warm start the IF first overshoots by about 4 mV (ss_cold), which the drift check sees at 3 us
WINDOW = 1e-6  # whole periods of 1 MHz, halves of whole 2 MHz periods for the drift check
OP_FIGURES = ["vbi_op", "vbq_op", "ifii_op", "ifiq_op"]


def lo_running_shift(folder, tokens):
    """VB with the LO off less VB with the LO running, both at I_tot, and the driver's mean
    outputs with the LO running, from the single channel's bias run at this corner without
    mismatch. A sample's own draw in that run would match neither channel, and moved the shift
    from 74 to 103 mV over ten samples at tt; each channel's mismatch comes in through the
    quadrature mixer's own operating point instead."""
    header = folder / "nominal_header.spice"
    header.write_text(f".include {tokens['SIGNOFF_HEADER']}\n.param MC_MM_SWITCH=0\n")
    values = printed(bias_point(folder, dict(tokens, SIGNOFF_HEADER=str(header))), ["vb_dc", "vb_start", "ldp_mean", "ldn_mean"])
    return values["vb_dc"] - values["vb_start"], values["ldp_mean"], values["ldn_mean"]


def warm_tokens(op, shift, ldp, ldn):
    return {
        "VBI_START": f"{op['vbi_op'] - shift:.6f}",
        "VBQ_START": f"{op['vbq_op'] - shift:.6f}",
        "IFII_START": f"{op['ifii_op']:.6f}",
        "IFIQ_START": f"{op['ifiq_op']:.6f}",
        "LDP_START": f"{ldp:.6f}",
        "LDN_START": f"{ldn:.6f}",
    }


def analysis_seconds(log):
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.M)
    if not found:
        raise BenchError("the warm run gives no analysis time")
    return float(found[-1])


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

    # LO-RUNNING BIAS OF ONE CHANNEL
    shift, ldp, ldn = lo_running_shift(folder, tokens)

    # BOTH CHANNELS WITH THE LO OFF
    write_deck("circuit.inc", folder, {"RF_AMPLITUDE": f"{RF_AMPLITUDE:.9g}"}, DECKS)
    op = printed(run_spice(write_deck("op.sp", folder, tokens, DECKS), folder), OP_FIGURES)

    # WARM RUN
    timing = {"SETTLE": f"{SETTLE:.9g}", "STOP": f"{SETTLE + WINDOW:.9g}"}
    log = run_spice(write_deck("warm.sp", folder, dict(tokens, **timing, **warm_tokens(op, shift, ldp, ldn)), DECKS), folder)
    data = read_wrdata(folder / "window.txt", COLUMNS)
    figures = quadrature_figures(*(data[name] for name in COLUMNS), vdd)
    figures["vb_shift_mv"] = shift * 1e3
    figures["analysis_s"] = analysis_seconds(log)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"iq_bench: {error}", file=sys.stderr)
        sys.exit(1)
