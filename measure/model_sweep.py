import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import iv

sys.path.insert(0, str(Path(__file__).resolve().parent))
import large_signal  # noqa: E402
import model_bench as bench  # noqa: E402
from spectrum import F_IF, F_LO, F_RF, RF_AMPLITUDE, WaveformError, tone  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 3  # ngspice runs at a time

# SWEEPS
LO_SWEEP = np.round(np.arange(0.10, 0.801, 0.05), 3)  # V peak, G1 less G2
COMPRESSION_SWEEP = [1e-3, 3e-3, 10e-3, 20e-3, 40e-3, 60e-3, 80e-3, 100e-3, 130e-3, 160e-3, 200e-3, 250e-3, 300e-3]
TWO_TONE_SECOND = F_RF + 0.2e6
TWO_TONE_AMPLITUDES = [5e-3, 10e-3, 20e-3, 40e-3]  # open-circuit, each tone
TWO_TONE_WINDOW = 10e-6  # halves of 5 us hold whole periods of the 0.2 MHz spacing
TWO_TONE_GRID = 0.2e6
IM2_TONES = (869e6, 871e6)  # 2 MHz apart; their own products land at 3 and 5 MHz
IM2_AMPLITUDES = [2e-3, 5e-3, 10e-3, 20e-3, 40e-3]  # open-circuit, each tone
IM2_WINDOW = 2e-6  # halves of 1 us hold whole periods of every tone and product
IM2_GRID = 1e6
IM2_FREQUENCY = IM2_TONES[1] - IM2_TONES[0]
IM2_PRODUCTS = tuple(abs(frequency - 2 * F_LO) for frequency in IM2_TONES)
SPUR_AMPLITUDE = 10e-3
SPUR_ORDERS = [(m, n) for n in (1, 2, 3) for m in range(1, 7)]


def attempt(function, argument):
    """One point of a record. A point that fails is kept, with its reason, and the others go on."""
    try:
        return function(argument), None
    except (bench.BenchError, WaveformError, ValueError) as error:
        return None, str(error)


def each(function, arguments):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda argument: attempt(function, argument), arguments))


def lo_scaled(parameters, differential):
    """The same drive with the LO at both gates scaled to a peak of differential volts, G1 less G2."""
    scale = differential / (parameters["lo1_amp"] + parameters["lo2_amp"])
    return dict(parameters, lo1_amp=parameters["lo1_amp"] * scale, lo2_amp=parameters["lo2_amp"] * scale)


def lo_sweep(folder, parameters, vdd, temp):
    def one(differential):
        return bench.model_gain_db(folder, lo_scaled(parameters, differential), RF_AMPLITUDE, vdd, temp, f"lo_{differential * 1e3:.0f}mv")

    return each(one, LO_SWEEP)


def transistor_compression(record_folder, corner="tt"):
    """Gain against RF amplitude at one corner from a make large-signal record, with that record's
    command and commit."""
    record = json.loads((Path(record_folder) / "record.json").read_text())
    gains = {level: gain for (name, level), gain in large_signal.gains(record).items() if name == corner}
    if not gains:
        raise ValueError(f"the large-signal record in {record_folder} has no run at {corner}")
    return {"gains": gains, "command": record["command"], "commit": record["commit"]}


def compression_sweep(folder, parameters, vdd, temp):
    def one(amplitude):
        return bench.model_gain_db(folder, parameters, amplitude, vdd, temp, f"compression_{amplitude * 1e3:.0f}mv")

    return each(one, COMPRESSION_SWEEP)


def two_tone(folder, parameters, vdd, temp):
    """Wanted products at 2.0 and 2.2 MHz and third-order products at 1.8 and 2.4 MHz, at the IF."""

    def one(amplitude):
        tones = [(amplitude, F_RF), (amplitude, TWO_TONE_SECOND)]
        time, v_if = bench.balanced_model(folder, parameters, tones, vdd, temp, TWO_TONE_WINDOW, TWO_TONE_GRID, f"two_tone_{amplitude * 1e3:.0f}mv")
        wanted = [tone(time, v_if, frequency, TWO_TONE_GRID) for frequency in (2.0e6, 2.2e6)]
        third = [tone(time, v_if, frequency, TWO_TONE_GRID) for frequency in (1.8e6, 2.4e6)]
        bench.settled_model(time, v_if, max(wanted), TWO_TONE_WINDOW, TWO_TONE_GRID)
        return {"amplitude": amplitude, "wanted": float(np.mean(wanted)), "third": float(np.mean(third))}

    return each(one, TWO_TONE_AMPLITUDES)


def intercept(amplitude, wanted, product, order):
    """Input amplitude at which a product of this order, extrapolated from one level at its slope
    of order dB per dB, meets the wanted response extrapolated at 1 dB per dB."""
    if not (amplitude > 0 and wanted > 0 and product > 0) or order < 2:
        raise ValueError("an intercept needs positive levels and an order of at least 2")
    return amplitude * (wanted / product) ** (1 / (order - 1))


def pair_im2_ratio(parameters, amplitude):
    """IM2 at the IF less the wanted IF of one tone, as a ratio, for two equal RF tones of this
    open-circuit amplitude in phase on an exponential pair. The common-mode RF v moves the mean
    current by exp(v / n V_T), whose square term beats two tones of amplitude a to their
    difference at (a / n V_T)^2 / 2 of I_tot, against the wanted product (I2(x) / I0(x)) a / n V_T."""
    nvt = parameters["n"] * parameters["vt"]
    x = (parameters["lo1_amp"] + parameters["lo2_amp"]) / 2 / nvt
    return amplitude * parameters["k_rf"] / nvt * iv(0, x) / (2 * iv(2, x))


def second_order(folder, parameters, vdd, temp, small_gain_db):
    """IM2 at 2 MHz from two RF tones 2 MHz apart, against the wanted response that the small-signal
    gain gives at the same amplitude, and the tones' own products at 3 and 5 MHz."""
    gain = 10 ** (small_gain_db / 20)

    def one(amplitude):
        tones = [(amplitude, frequency) for frequency in IM2_TONES]
        time, v_if = bench.balanced_model(folder, parameters, tones, vdd, temp, IM2_WINDOW, IM2_GRID, f"im2_{amplitude * 1e3:.0f}mv")
        products = [tone(time, v_if, frequency, IM2_GRID) for frequency in IM2_PRODUCTS]
        bench.settled_model(time, v_if, max(products), IM2_WINDOW, IM2_GRID)
        return {
            "amplitude": amplitude,
            "im2": tone(time, v_if, IM2_FREQUENCY, IM2_GRID),
            "wanted": gain * amplitude,
            "products": products,
            "pair": pair_im2_ratio(parameters, amplitude),
        }

    return each(one, IM2_AMPLITUDES)


def spur_runs():
    """RF frequencies that reach the 2 MHz IF through m LO - n RF = +/- IF."""
    runs = []
    for m, n in SPUR_ORDERS:
        for sign in (1, -1):
            frequency = (m * F_LO + sign * F_IF) / n
            runs.append({"m": m, "n": n, "frequency": frequency})
    return runs


def spur_table(folder, parameters, vdd, temp):
    def one(run):
        denominator = run["n"]
        window = 2e-6 * denominator  # a whole number of periods of every product, in each half
        grid = 1e6 / denominator
        tag = f"spur_{run['m']}_{run['n']}_{run['frequency'] / 1e6:.3f}"
        time, v_if = bench.balanced_model(folder, parameters, [(SPUR_AMPLITUDE, run["frequency"])], vdd, temp, window, grid, tag)
        level = tone(time, v_if, F_IF, grid)
        bench.settled_model(time, v_if, level, window, grid)
        return dict(run, level=level)

    return each(one, spur_runs())


def balanced_lo_spur(folder, parameters, vdd, temp):
    """The m = 1, n = 1 response with the LO at G2 made the exact opposite of that at G1."""
    balanced = dict(parameters, lo2_amp=parameters["lo1_amp"], lo2_deg=180.0)

    def one(frequency):
        time, v_if = bench.balanced_model(folder, balanced, [(SPUR_AMPLITUDE, frequency)], vdd, temp, 2e-6, 1e6, f"balanced_{frequency / 1e6:.0f}")
        level = tone(time, v_if, F_IF)
        bench.settled_model(time, v_if, level, 2e-6, 1e6)
        return level

    return attempt(lambda pair: 20 * math.log10(one(pair[1]) / one(pair[0])), (F_RF, F_LO + F_IF))


# PLOTS
def new_plot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(5.2, 3.4), dpi=110)


def save_plot(figure, axes, path, xlabel, ylabel):
    import matplotlib.pyplot as plt

    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def kept(arguments, results):
    """The points that ran, as two lists."""
    pairs = [(argument, value) for argument, (value, _) in zip(arguments, results) if value is not None]
    return [argument for argument, _ in pairs], [value for _, value in pairs]


def plot_lo(path, gains, parameters, transistor_gain):
    figure, axes = new_plot()
    axes.plot(*kept(LO_SWEEP, gains), "o-", label="model, tt")
    operating = parameters["lo1_amp"] + parameters["lo2_amp"]
    axes.plot([operating], [transistor_gain], "s", color="C3", label="transistors at the driver's LO, tt")
    save_plot(figure, axes, path, "LO at the gates, V peak (G1 less G2)", "HI conversion gain, dB")


def plot_compression(path, gains, small_gain, p1db, transistors):
    figure, axes = new_plot()
    amplitudes, values = kept(COMPRESSION_SWEEP, gains)
    axes.semilogx(np.array(amplitudes) * 1e3, values, "o-", label="model, tt")
    if transistors:
        levels = sorted(level for level, gain in transistors["gains"].items() if gain is not None)
        axes.semilogx(levels, [transistors["gains"][level] for level in levels], "s", color="C3", label="transistors, tt (make large-signal)")
    axes.axhline(small_gain - 1, color="C3", linestyle="--", linewidth=1, label="1 dB under small-signal (model)")
    axes.axvline(p1db * 1e3, color="C2", linestyle=":", linewidth=1, label=f"P1dB {p1db * 1e3:.0f} mV")
    save_plot(figure, axes, path, "RF amplitude, mV peak open-circuit", "HI conversion gain, dB")


def plot_products(path, results, amplitudes, wanted_label, product_label, order, crossing):
    """Wanted response and one product against the level of each tone, with their lines of slope 1
    and of the product's order from the lowest level to the intercept."""
    _, results = kept(amplitudes, results)
    amplitude = np.array([result["amplitude"] for result in results])
    wanted = np.array([result["wanted"] for result in results])
    product = np.array([result["product"] for result in results])
    figure, axes = new_plot()
    axes.loglog(amplitude * 1e3, wanted, "o", label=wanted_label)
    axes.loglog(amplitude * 1e3, product, "s", label=product_label)
    if crossing is not None:
        line = np.logspace(math.log10(amplitude[0]), math.log10(crossing * 1.5), 50)
        axes.loglog(line * 1e3, wanted[0] * line / amplitude[0], "C0--", linewidth=1)
        axes.loglog(line * 1e3, product[0] * (line / amplitude[0]) ** order, "C1--", linewidth=1)
        axes.axvline(crossing * 1e3, color="C2", linestyle=":", linewidth=1, label=f"IIP{order} {crossing * 1e3:.0f} mV")
    save_plot(figure, axes, path, "each RF tone, mV peak open-circuit", "IF amplitude, V")


def plot_two_tone(path, results, iip3):
    products = [({"amplitude": value["amplitude"], "wanted": value["wanted"], "product": value["third"]} if value else None, reason) for value, reason in results]
    plot_products(path, products, TWO_TONE_AMPLITUDES, "wanted, 2.0 and 2.2 MHz", "third order, 1.8 and 2.4 MHz", 3, iip3)


def plot_second_order(path, results, iip2):
    products = [({"amplitude": value["amplitude"], "wanted": value["wanted"], "product": value["im2"]} if value else None, reason) for value, reason in results]
    plot_products(path, products, IM2_AMPLITUDES, "wanted at 2 MHz, small-signal gain", "IM2 at 2 MHz, tones at 869 and 871 MHz", 2, iip2)


# RECORD
def section(title, text, image, columns, rows):
    """A record section: its text, its plot and its table."""
    lines = ["", f"## {title}", "", text, ""]
    if image:
        lines += [f"![{title.lower()}]({image})", ""]
    lines += ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def cell(result, form):
    value, reason = result
    return form.format(value) if value is not None else f"failed: {reason}"


def spur_level(spur, wanted):
    level, reason = spur
    if level is None or wanted is None:
        return f"failed: {reason or 'the wanted response failed'}"
    return f"{20 * math.log10(level['level'] / wanted['level']):.1f}"


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def level_cell(value, form):
    return form.format(value) if value is not None else ""


def compression_rows(compression, small_gain, transistors):
    """Model gain and compression at each level, with the transistors' where the record has the level."""
    rows = []
    reference = transistors["gains"].get(RF_AMPLITUDE * 1e3) if transistors else None
    for amplitude, (gain, reason) in zip(COMPRESSION_SWEEP, compression):
        level = round(amplitude * 1e3, 6)
        row = [f"{level:g}", cell((gain, reason), "{:.2f}"), level_cell(None if gain is None else small_gain - gain, "{:.2f}")]
        if transistors:
            measured = transistors["gains"].get(level)
            row += [level_cell(measured, "{:.2f}"), level_cell(None if measured is None or reference is None else reference - measured, "{:.2f}")]
        rows.append(row)
    return rows


def write_record(path, run_folder, record, results, revision):
    parameters = record["parameters"]
    small_gain = record["model_gain_db"]
    p1db = record["p1db_v"]
    transistors = results["transistors"]
    spurs = results["spurs"]
    wanted = next(spur for run, (spur, _) in zip(spur_runs(), spurs) if run["m"] == 2 and run["n"] == 1 and abs(run["frequency"] - F_RF) < 1)
    lines = [
        "# Model sweeps at tt",
        "",
        "Generated by measure/model_sweep.py (make sweep); do not edit by hand.",
        "",
        f"Run: make sweep on {revision}, from the model bench at tt in {run_folder.relative_to(ROOT)}. "
        "Every figure below is a model figure unless a column says otherwise: the Verilog-A pair of model/shm_pair.va with the "
        "parameters that the block simulations of the drawn core gave at tt, its IF limited at the knees of the load and the "
        "core, in ngspice with a 5 ps step. Each run's hold is corrected until the IF mean sits within 1 mV of mid-supply, "
        "as the servo holds the transistors' IF.",
        "",
        "## Parameters",
        "",
        "| Parameter | Value | Source |",
        "|---|---|---|",
    ]
    units = {
        "n": (1, ""),
        "itot": (1e6, " uA"),
        "dvt": (1e3, " mV"),
        "rif": (1e-3, " kohm"),
        "cif": (1e15, " fF"),
        "vkload": (1e3, " mV"),
        "vkcore": (1e3, " mV"),
        "k_rf": (1, ""),
        "lo1_amp": (1e3, " mV"),
        "lo2_amp": (1e3, " mV"),
        "lo2_deg": (1, " deg"),
        "cm_amp": (1e3, " mV"),
        "cm_deg": (1, " deg"),
    }
    for name, (scale, unit) in units.items():
        lines.append(f"| {name} | {parameters[name] * scale:.4g}{unit} | {bench.SOURCES[name]} |")
    headroom = record["headroom"]
    lines += [
        "",
        f"The load's current falls to half at an IF of {headroom['load_half_v']:.3f} V and the core's at "
        f"{headroom['core_half_v']:.3f} V on the held-IFI sweep. The model's small-signal HI gain is {small_gain:.2f} dB, "
        f"and the transistor mixer at the same corner gives {record['transistor_gain_db']:.2f} dB (extracted core, whole mixer "
        "from the model bench's warm start).",
    ]
    lines += section(
        "Gain against LO amplitude",
        "The LO at both gates is scaled together, with the common-mode 866 MHz held at the level that the driver gives. "
        f"The driver puts {(parameters['lo1_amp'] + parameters['lo2_amp']) * 1e3:.0f} mV peak (G1 less G2) on the gates at tt, "
        f"where the model reads {small_gain - record['transistor_gain_db']:.2f} dB above the transistors. At a lower LO it reads "
        "further above them (note \"Verilog-A model notes\").",
        "model_gain_vs_lo.png",
        ["LO, V peak (G1 less G2)", "HI gain, dB"],
        [[f"{differential:.2f}", cell(gain, "{:.2f}")] for differential, gain in zip(LO_SWEEP, results["lo"])],
    )
    columns = ["RF, mV peak", "Model gain, dB", "Model compression, dB"]
    text = f"The model's 1 dB compression point is {p1db * 1e3:.1f} mV peak open-circuit RF (the model bench's search)."
    if transistors:
        columns += ["Transistor gain, dB", "Transistor compression, dB"]
        text += (
            " The transistor columns are whole-mixer runs from a cold start, extracted core, from the large-signal record "
            f"(note \"Large-signal record\"): `{transistors['command']}` on {transistors['commit']}. Each compression is "
            "taken against the same view's gain at 1 mV."
        )
    lines += section("Compression", text, "model_compression.png", columns, compression_rows(results["compression"], small_gain, transistors))

    two_tone_rows = []
    for amplitude, (result, reason) in zip(TWO_TONE_AMPLITUDES, results["two_tone"]):
        if result is None:
            two_tone_rows.append([f"{amplitude * 1e3:.0f}", f"failed: {reason}", "", "", ""])
            continue
        two_tone_rows.append(
            [
                f"{result['amplitude'] * 1e3:.0f}",
                f"{result['wanted'] * 1e3:.3f}",
                f"{result['third'] * 1e6:.2f}",
                f"{20 * math.log10(result['wanted'] / result['third']):.1f}",
                f"{intercept(result['amplitude'], result['wanted'], result['third'], 3) * 1e3:.0f}",
            ]
        )
    iip3 = results["iip3"]
    lines += section(
        "Two tones, third order",
        "RF tones at 868.0 and 868.2 MHz of equal amplitude give the IF at 2.0 and 2.2 MHz and third-order products "
        "at 1.8 and 2.4 MHz. "
        + (
            f"The input third-order intercept, extrapolated from the lowest level, is {iip3 * 1e3:.0f} mV peak open-circuit for each tone."
            if iip3 is not None
            else "No level ran, so no intercept is given."
        ),
        "model_two_tone.png",
        ["Each tone, mV peak", "Wanted, mV", "Third order, uV", "Wanted less third order, dB", "IIP3, mV"],
        two_tone_rows,
    )

    second_rows = []
    for amplitude, (result, reason) in zip(IM2_AMPLITUDES, results["im2"]):
        if result is None:
            second_rows.append([f"{amplitude * 1e3:.0f}", f"failed: {reason}", "", "", "", ""])
            continue
        second_rows.append(
            [
                f"{result['amplitude'] * 1e3:.0f}",
                f"{result['im2'] * 1e3:.3f}",
                " and ".join(f"{product * 1e3:.1f}" for product in result["products"]),
                f"{20 * math.log10(result['im2'] / result['wanted']):.1f}",
                f"{20 * math.log10(result['pair']):.1f}",
                f"{intercept(result['amplitude'], result['wanted'], result['im2'], 2) * 1e3:.0f}",
            ]
        )
    iip2 = results["iip2"]
    nvt = parameters["n"] * parameters["vt"]
    x = (parameters["lo1_amp"] + parameters["lo2_amp"]) / 2 / nvt
    pair_iip2 = 2 * nvt * iv(2, x) / iv(0, x) / parameters["k_rf"]
    lines += section(
        "Two tones, second order",
        "RF tones at 869 and 871 MHz of equal amplitude convert to 3 and 5 MHz, and the second-order product at their "
        "2 MHz difference lands on the IF. The wanted response is what the small-signal gain gives at the IF for one tone of "
        "the same amplitude. The RF reaches both gates in phase, so it moves the pair's mean current by exp(v / n V_T), whose "
        "square term beats the two tones straight to their difference. Against the wanted product (I2(x) / I0(x)) v / n V_T, "
        "the IM2 at the IF of an exponential pair is (k_RF A / n V_T) I0(x) / (2 I2(x)) of the wanted response at a tone "
        "amplitude A (the column \"Exponential pair\"), and it reaches the wanted response at A = 2 n V_T (I2(x) / I0(x)) / k_RF, "
        f"{pair_iip2 * 1e3:.0f} mV here. "
        + (
            f"The input second-order intercept, extrapolated from the lowest level, is {iip2 * 1e3:.0f} mV peak open-circuit for each tone."
            if iip2 is not None
            else "No level ran, so no intercept is given."
        ),
        "model_second_order.png",
        ["Each tone, mV peak", "IM2 at 2 MHz, mV", "Products at 3 and 5 MHz, mV", "IM2 less wanted, dB", "Exponential pair, dB", "IIP2, mV"],
        second_rows,
    )
    lines += section(
        "Spurious responses",
        f"An RF tone of {SPUR_AMPLITUDE * 1e3:.0f} mV peak open-circuit at each frequency that reaches the 2 MHz IF through "
        "m LO - n RF, against the wanted response (m = 2, n = 1, 868 MHz) at the same amplitude. The model takes k_RF as flat, "
        "so the levels leave out the RF input network's response away from 868 MHz. The pair has no threshold mismatch at this "
        "corner, and the odd-m responses come from the small difference between the LO at the two gates of the drawn core "
        f"({parameters['lo1_amp'] * 1e3:.1f} and {parameters['lo2_amp'] * 1e3:.1f} mV, {abs(parameters['lo2_deg']):.2f} degrees apart). "
        f"With the LO at G2 made the exact opposite of that at G1, the m = 1, n = 1 response is {cell(results['balanced'], '{:.1f}')} dBc.",
        None,
        ["m", "n", "RF, MHz", "Level, dBc"],
        [
            [str(run["m"]), str(run["n"]), f"{run['frequency'] / 1e6:.3f}", spur_level(spur, wanted)]
            for run, spur in zip(spur_runs(), spurs)
        ],
    )
    path.write_text("\n".join(lines) + "\n")


def lowest_intercept(results, product, order):
    lowest = next((result for result, _ in results if result is not None), None)
    return intercept(lowest["amplitude"], lowest["wanted"], lowest[product], order) if lowest else None


def main():
    if not 2 <= len(sys.argv) <= 4:
        raise ValueError("usage: model_sweep.py MODEL_RUN_FOLDER [DOC_FOLDER [LARGE_SIGNAL_RUN_FOLDER]]")
    run_folder = Path(sys.argv[1]).resolve()
    doc = Path(sys.argv[2]).resolve() if len(sys.argv) > 2 else ROOT / "doc"
    revision = commit()  # before the plots below change the working tree
    transistors = transistor_compression(sys.argv[3]) if len(sys.argv) > 3 else None
    record = json.loads((run_folder / "model_parameters.json").read_text())
    parameters = record["parameters"]
    vdd, temp = record["vdd"], record["temp"]
    work = ROOT / "build" / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    bench.compile_model(work)

    small_gain = record["model_gain_db"]
    results = {
        "transistors": transistors,
        "lo": lo_sweep(work, parameters, vdd, temp),
        "compression": compression_sweep(work, parameters, vdd, temp),
        "two_tone": two_tone(work, parameters, vdd, temp),
        "im2": second_order(work, parameters, vdd, temp, small_gain),
        "spurs": spur_table(work, parameters, vdd, temp),
        "balanced": balanced_lo_spur(work, parameters, vdd, temp),
    }
    results["iip3"] = lowest_intercept(results["two_tone"], "third", 3)
    results["iip2"] = lowest_intercept(results["im2"], "im2", 2)

    plot_lo(doc / "model_gain_vs_lo.png", results["lo"], parameters, record["transistor_gain_db"])
    plot_compression(doc / "model_compression.png", results["compression"], small_gain, record["p1db_v"], transistors)
    plot_two_tone(doc / "model_two_tone.png", results["two_tone"], results["iip3"])
    plot_second_order(doc / "model_second_order.png", results["im2"], results["iip2"])
    write_record(doc / "model_sweeps.md", run_folder, record, results, revision)
    print(f"model sweeps written to {doc / 'model_sweeps.md'}")

    failed = [reason for key in ("lo", "compression", "two_tone", "im2", "spurs") for _, reason in results[key] if reason]
    failed += [results["balanced"][1]] if results["balanced"][1] else []
    for reason in failed:
        print(f"model_sweep: a point failed: {reason}", file=sys.stderr)
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
