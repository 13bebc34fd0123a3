import argparse
import json
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mixer_post import analysis_seconds  # noqa: E402
from model_bench import BIAS_FIGURES, BenchError, bias_point, environment, printed, run_spice, warm_start, write_deck  # noqa: E402
from spectrum import WaveformError, check_window, phasor, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"
CORE_SCHEMATIC = ROOT / "layout" / "mixer_core.spice"

F_NOISE = 2e6
SETTLE = 1e-6
WINDOW = 2e-6
TONE_GRID = 0.5e6  # 1.5, 2 and 2.5 MHz all close on the 2 us window
RATIO_LIMITS = (0.05, 20.0)
SUM_TOLERANCE = 0.01
SIZE_TOLERANCE = 0.01
TOP = 5

# INSTANCES OF THE DECKS
BLOCKS = {"xref": "ptat_ref", "xservo": "dc_servo", "xmix": "mixer_core"}
IP_INSTANCES = set(BLOCKS) | {"xwires"}

# INJECTIONS
# path: (node, tone frequency, tone amplitude in A)
# The servo still settles from the warm start, and what a straight line leaves of that settling
# reads about 20 uV at 1.5 and 2 MHz (tt). At 2 nA and 20 nA that was 1.5 to 1.7 % of the tail
# and load tones, so those two run three times larger, where the transfers are still linear to 0.1 %.
INJECTIONS = {
    "tail": ("VTAIL", 2.0e6, 6e-9),
    "load": ("IFI", 1.5e6, 60e-9),
    "vb": ("VB", 2.5e6, 20e-9),
}
PATHS = tuple(INJECTIONS)

# DEVICES BY PATH
TAIL_DEVICES = {"xmix.xdriver.xmtail", "xref.xmref", "xref.xrft", "xref.xcft", "xref.xmlo"}
LOAD_DEVICES = {f"xmix.xload.{name}" for name in ("xmpa", "xmpb", "xmpr", "xrfl", "xcfl", "xmsw", "xrlu", "xrld")} | {"xref.xmld"}


def path_of(name):
    if name in TAIL_DEVICES:
        return "tail"
    if name in LOAD_DEVICES:
        return "load"
    if name.startswith("xservo.") or name == "xref.xmsv":
        return "vb"
    return "rest"


# NETLISTS
def read_netlist(path):
    """Subcircuits of a SPICE file and its includes, as name: (ports, element lines), in lower case."""
    path = Path(path)
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        if not line or line.startswith("*"):
            continue
        original = re.sub(r"\s*=\s*", "=", line.split(";")[0].split(" $ ")[0]).split()
        words = [word.lower() for word in original]
        if not words:
            continue
        if words[0] == ".include":
            subckts.update(read_netlist(path.parent / original[1].strip("'\"")))
        elif words[0] == ".subckt":
            current = words[1]
            subckts[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subckts[current][1].append(words)
    return subckts


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def flatten(subckts, cell, path=(), nets=None):
    """Kit devices of one cell as (name, model, nets, parameters). Names join instances with dots
    (xdriver.xmtail) and inner nets with underscores (xdriver_src), as the extraction writes them."""
    ports, body = subckts[cell]
    nets = nets if nets is not None else {port: port for port in ports}
    devices = []
    for words in body:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model, terminals = positional[-1], positional[:-1]
        local = [nets.get(net, "_".join(path + (net,))) for net in terminals]
        name = path + (words[0],)
        if model in subckts:
            inner_ports = subckts[model][0]
            if len(inner_ports) != len(local):
                raise BenchError(f"{'.'.join(name)} gives {len(local)} nets to {model}, which has {len(inner_ports)} ports")
            devices += flatten(subckts, model, name, dict(zip(inner_ports, local)))
        else:
            devices.append((".".join(name), model, local, parameters))
    return devices


def is_flat(subckts, cell):
    for words in subckts[cell][1]:
        positional = [word for word in words if "=" not in word]
        if words[0].startswith("x") and positional[-1] in subckts:
            return False
    return True


# EXTRACTED TO SCHEMATIC
def signature(device):
    """What identifies a device between the schematic and its extraction, or None for one that makes no noise."""
    _, model, nets, parameters = device
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        if len(nets) != 4:
            return None
        fingers = number(parameters.get("nf", "1")) or 1.0
        width = number(parameters.get("w"))
        return ("mos", model, nets[1], nets[3], frozenset(nets[0:3:2]), width / fingers if width else None, number(parameters.get("l")))
    if model.startswith("sky130_fd_pr__res_"):
        return ("res", re.sub(r"_\d+p\d+$", "", model), None, None, frozenset(nets[:2]), None, number(parameters.get("l")))
    return None


def close(a, b):
    if a is None and b is None:
        return True
    if a is None or b is None:
        return False
    return abs(a - b) <= SIZE_TOLERANCE * max(abs(a), abs(b))


def same_device(extracted, schematic):
    return extracted[:5] == schematic[:5] and close(extracted[5], schematic[5]) and close(extracted[6], schematic[6])


def map_extracted(extracted_cells, extracted_cell, schematic_cells, schematic_cell):
    """Extracted device name: schematic name, for every kit device of the extracted cell, and the
    noisy devices that match nothing, which keep their names. Ports are taken by position, as the
    simulator connects them."""
    extracted_ports = extracted_cells[extracted_cell][0]
    schematic_ports = schematic_cells[schematic_cell][0]
    if len(extracted_ports) != len(schematic_ports):
        raise BenchError(f"the extracted {extracted_cell} has {len(extracted_ports)} ports, its schematic {len(schematic_ports)}")
    renamed = dict(zip(extracted_ports, schematic_ports))

    schematic = [(device[0], signature(device)) for device in flatten(schematic_cells, schematic_cell)]
    names = {}
    unmatched = []
    for device in flatten(extracted_cells, extracted_cell, nets=renamed):
        key = signature(device)
        names[device[0]] = device[0]
        if key is None:
            continue
        matches = sorted({name for name, other in schematic if other is not None and same_device(key, other)})
        if len(matches) > 1:
            raise BenchError(f"the extracted {device[0]} matches {', '.join(matches)}")
        if matches:
            names[device[0]] = matches[0]
        else:
            unmatched.append(device[0])
    return names, unmatched


def device_names(netlist_path, core_schematic):
    """Every kit device of the IP as simulator name: schematic name, and the extracted ones left unmatched."""
    cells = read_netlist(netlist_path)
    missing = [cell for cell in BLOCKS.values() if cell not in cells]
    if missing:
        raise BenchError(f"{netlist_path} lacks {', '.join(missing)}")
    names = {}
    unmatched = []
    for instance, cell in BLOCKS.items():
        if cell == "mixer_core" and is_flat(cells, cell):
            mapping, left = map_extracted(cells, cell, read_netlist(core_schematic), cell)
            for extracted, schematic in mapping.items():
                names[f"{instance}.{extracted}"] = f"{instance}.{schematic}"
            unmatched += [f"{instance}.{name}" for name in left]
        else:
            for device in flatten(cells, cell):
                names[f"{instance}.{device[0]}"] = f"{instance}.{device[0]}"
    return names, unmatched


# NOISE
MOS_COLUMN = re.compile(r"onoise\.m\.(.+?)\.msky130_fd_pr__[a-z0-9_]+(\.[a-z0-9]+)?$")
RESISTOR_COLUMN = re.compile(r"onoise_r\.(.+)\.r[a-z0-9]+(_thermal|_1overf)?$")
BENCH_COLUMN = re.compile(r"onoise_[a-z][a-z0-9]*(_thermal|_1overf)?$")


def read_noise(path, frequency=F_NOISE, ip_instances=IP_INSTANCES):
    """Total output noise and each instance's noise power at one frequency of a wrdata file of the
    noise plot. Each instance sums the finest parts it has (.id, .1overf, _thermal ...) in power."""
    path = Path(path)
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
    names = list(dict.fromkeys(header))
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise WaveformError(f"{path} lacks onoise_spectrum or frequency")
    columns = read_wrdata(path, names)
    rows = np.flatnonzero(np.isclose(columns["frequency"], frequency, rtol=1e-9, atol=0))
    if len(rows) != 1:
        raise WaveformError(f"{path} holds no single row at {frequency / 1e6:g} MHz")
    row = rows[0]

    parents = set()
    for name in names:
        parents.update(name[:index] for index, char in enumerate(name) if char in "._")
    instances = {}
    bench = 0.0
    for name in names:
        if not name.startswith("onoise") or name == "onoise_spectrum" or name in parents:
            continue
        value = float(columns[name][row])
        match = MOS_COLUMN.match(name) or RESISTOR_COLUMN.match(name)
        if match and match.group(1).split(".")[0] in ip_instances:
            instances[match.group(1)] = instances.get(match.group(1), 0.0) + value**2
        elif match or BENCH_COLUMN.match(name):
            bench += value**2
        else:
            raise WaveformError(f"{path}: no device found in the column {name}")

    total = float(columns["onoise_spectrum"][row])
    summed = math.sqrt(math.fsum(instances.values()) + bench)
    if not math.isfinite(total) or total <= 0 or abs(summed - total) > SUM_TOLERANCE * total:
        raise WaveformError(f"{path}: the contributions add up to {summed:.4g} V/sqrt(Hz), the total is {total:.4g}")
    return total, instances


def device_of(instance, known):
    """The netlist device that a noise instance belongs to; kit subcircuits add levels below it."""
    parts = instance.split(".")
    for count in range(len(parts), 0, -1):
        candidate = ".".join(parts[:count])
        if candidate in known:
            return candidate
    return instance


def contributions(instances, names):
    """Schematic name: (path, noise density) for every IP device, devices mapped to one name summed in power."""
    power = {}
    for instance, value in instances.items():
        name = names.get(device_of(instance, names), instance)
        power[name] = power.get(name, 0.0) + value
    return {name: (path_of(name), math.sqrt(value)) for name, value in power.items()}


def combine(devices, ratios):
    """Total with each path's devices scaled by that path's ratio, and the rows by counted value."""
    found = {path for path, _ in devices.values()}
    missing = [path for path in PATHS if path not in found]
    if missing:
        raise BenchError(f"no device is mapped to the {', '.join(missing)} path")
    low, high = RATIO_LIMITS
    for path in PATHS:
        if not (math.isfinite(ratios[path]) and low <= ratios[path] <= high):
            raise BenchError(f"the {path} ratio {ratios[path]:.4g} is not between {low:g} and {high:g}")

    rows = []
    for name in sorted(devices):
        path, value = devices[name]
        if not math.isfinite(value):
            raise BenchError(f"the noise of {name} is not a number")
        rows.append((name, path, value, value * ratios.get(path, 1.0)))
    rows.sort(key=lambda row: (-row[3], row[0]))
    total = math.sqrt(math.fsum(row[3] ** 2 for row in rows))
    lo_off = math.sqrt(math.fsum(row[2] ** 2 for row in rows))
    return total, lo_off, rows


# TONES
def detrended(time, values, frequencies):
    """The window less a straight line, fitted together with the tones so that the line takes none of them."""
    offset = (time - time[0]) / (time[-1] - time[0])
    basis = [np.ones_like(time), offset]
    for frequency in frequencies:
        basis += [np.cos(2 * np.pi * frequency * time), np.sin(2 * np.pi * frequency * time)]
    fit = np.linalg.lstsq(np.column_stack(basis), values, rcond=None)[0]
    return values - fit[0] - fit[1] * offset


def tone_transfers(time, v_if, amplitudes):
    """IF volts per ampere of each injected tone, A sin(2 pi f t), as a complex number."""
    check_window(time, WINDOW, TONE_GRID)
    frequencies = [INJECTIONS[path][1] for path in PATHS]
    residue = detrended(time, v_if, frequencies)
    transfers = {}
    for path in PATHS:
        level = phasor(time, residue, INJECTIONS[path][1], TONE_GRID)
        transfers[path] = 1j * level / amplitudes[path]
    return transfers


def ac_transfers(log):
    values = printed(log, [f"{path}_ac_{part}" for path in PATHS for part in ("re", "im")])
    return {path: complex(values[f"{path}_ac_re"], values[f"{path}_ac_im"]) for path in PATHS}


def path_ratios(running, resting):
    ratios = {}
    for path in PATHS:
        if not (np.isfinite(running[path]) and np.isfinite(resting[path])) or resting[path] == 0:
            raise BenchError(f"the {path} transfer is not a number")
        ratios[path] = abs(running[path]) / abs(resting[path])
    return ratios


# SIMULATIONS
def write_noise_deck(template, folder, tokens):
    return write_deck(template, folder, tokens, DECKS)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="IF noise density at 2 MHz with the LO running, estimated from .noise and three injected tones")
    parser.add_argument("--tone-scale", type=float, default=1.0, help="multiplies the three tone amplitudes (linearity check)")
    arguments = parser.parse_args()
    if not arguments.tone_scale > 0:
        raise BenchError("the tone scale must be positive")

    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    hi = float(environment("SIGNOFF_HI"))
    if hi != 1:
        raise BenchError(f"SIGNOFF_HI is {hi:g}; the warm start comes from HI-range block runs, so only hi = 1 is measured")
    netlist = environment("SIGNOFF_NETLIST")
    tokens = {
        "SIGNOFF_HEADER": environment("SIGNOFF_HEADER"),
        "SIGNOFF_NETLIST": netlist,
        "ROOT": str(ROOT),
        "HI": f"{hi:g}",
    }
    for path, (_, frequency, _) in INJECTIONS.items():
        tokens[f"{path.upper()}_HZ"] = f"{frequency:.9g}"
    names, unmatched = device_names(netlist, CORE_SCHEMATIC)

    # LO OFF
    cpu = child_seconds()
    log = run_spice(write_noise_deck("lo_off.sp", folder, tokens), folder)
    cpu_lo_off = child_seconds() - cpu
    lo_off_seconds = analysis_seconds(log)
    resting = ac_transfers(log)
    _, instances = read_noise(folder / "lo_off_noise.txt")
    devices = contributions(instances, names)

    # BIAS FROM THE MODEL BENCH'S BLOCK RUN
    cpu = child_seconds()
    parameters = printed(bias_point(folder, tokens), BIAS_FIGURES)
    cpu_bias = child_seconds() - cpu

    # LO RUNNING
    amplitudes = {path: INJECTIONS[path][2] * arguments.tone_scale for path in PATHS}
    run_tokens = dict(
        tokens,
        TAIL_AMP=f"{amplitudes['tail']:.6g}",
        LOAD_AMP=f"{amplitudes['load']:.6g}",
        VB_AMP=f"{amplitudes['vb']:.6g}",
        **warm_start(parameters, vdd),
        START=f"{SETTLE:.9g}",
        STOP=f"{SETTLE + WINDOW:.9g}",
    )
    cpu = child_seconds()
    log = run_spice(write_noise_deck("lo_running.sp", folder, run_tokens), folder)
    cpu_lo_running = child_seconds() - cpu
    lo_running_seconds = analysis_seconds(log)
    window = read_wrdata(folder / "lo_running.txt", ["time", "if"])
    running = tone_transfers(window["time"], window["if"], amplitudes)

    # COMBINATION
    ratios = path_ratios(running, resting)
    total, lo_off, rows = combine(devices, ratios)

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "tone_scale": arguments.tone_scale,
        "if_noise_nv": total * 1e9,
        "lo_off_nv": lo_off * 1e9,
        "ratios": ratios,
        "transfers_lo_off": {path: [value.real, value.imag] for path, value in resting.items()},
        "transfers_lo_running": {path: [value.real, value.imag] for path, value in running.items()},
        "unmatched": unmatched,
        "devices": [{"name": name, "path": path, "lo_off_nv": value * 1e9, "counted_nv": counted * 1e9} for name, path, value, counted in rows],
    }
    (folder / "noise_record.json").write_text(json.dumps(record, indent=2))

    for path in PATHS:
        node, frequency, _ = INJECTIONS[path]
        shift = math.degrees(np.angle(running[path] / resting[path]))
        print(
            f"{path} path, {node} at {frequency / 1e6:g} MHz: {abs(resting[path]):.5g} V/A with the LO off, "
            f"{abs(running[path]):.5g} V/A with it running, {shift:+.1f} degrees apart"
        )
    if unmatched:
        print(f"extracted devices with no schematic match, counted as rest: {', '.join(sorted(unmatched))}")
    for rank, (name, path, value, counted) in enumerate(rows[:TOP], 1):
        print(f"contributor {rank}: {name} on the {path} path, {value * 1e9:.1f} nV/sqrt(Hz) with the LO off, {counted * 1e9:.1f} counted")
    figures = {
        "if_noise_nv": total * 1e9,
        "lo_off_nv": lo_off * 1e9,
        "ratio_tail": ratios["tail"],
        "ratio_load": ratios["load"],
        "ratio_vb": ratios["vb"],
    }
    for rank, row in enumerate(rows[:TOP], 1):
        figures[f"top{rank}_nv"] = row[3] * 1e9
    figures.update(
        {
            "lo_off_analysis_s": lo_off_seconds,
            "lo_running_analysis_s": lo_running_seconds,
            "lo_off_cpu_s": cpu_lo_off,
            "bias_cpu_s": cpu_bias,
            "lo_running_cpu_s": cpu_lo_running,
        }
    )
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError, KeyError, ValueError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        sys.exit(1)
