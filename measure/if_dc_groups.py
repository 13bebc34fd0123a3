import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NO_MISMATCH = "1e8"
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
ROW = re.compile(r"sample (\d+)$")

SERVO_GROUPS = {
    "ota_pair": ["XPA", "XPB"],
    "ota_mirror": ["XNA1", "XNA2", "XNB1", "XNB2"],
    "ota_tails": ["XMR", "XTA", "XTB", "XTAS", "XTBS"],
    "ota_degeneration": ["XRS1", "XRS2", "XRS3", "XRS4", "XSWR"],
    "vref_divider": ["XRU", "XRD1", "XRD2"],
    "assist": ["XCT0", "XCA", "XCB", "XCM1", "XCM2", "XI1P", "XI1N", "XTL", "XTC", "XTD", "XTS", "XCT",
               "XI2P", "XI2N", "XI3P", "XI3N", "XAS1", "XAS2", "XAS3", "XAB"],
    "servo_filters": ["XRIN", "XCC", "XRX", "XCX"],
}
CORE_NETS = {"G1", "G2", "xcore_sum"}
DRIVER_NETS = {"LDP", "LDN", "VTAIL", "LOP", "LON"}
GROUPS = list(SERVO_GROUPS) + ["ptat_ref", "core", "lo_driver", "load_mirror", "load_resistors"]
CHECKS = ["all", "none"]


class GroupError(Exception):
    pass


# DEVICE GROUPS
def core_group(nets, device):
    """Group of a device in the extracted mixer_core, from the nets it touches."""
    nets = set(nets)
    if nets & CORE_NETS:
        return "core"
    if nets & DRIVER_NETS or any(net.startswith("xdriver_") for net in nets):
        return "lo_driver"
    if "res_high_po" in device and nets & {"IFI", "IF"}:
        return "load_resistors"
    if nets & {"IFI", "ILD", "MODE"} or any(net.startswith("xload_") for net in nets):
        return "load_mirror"
    if nets == {"VSS"}:
        return "core"
    raise GroupError(f"no group for a {device} on {sorted(nets)}")


def group_of(cell, name, nets, device):
    if cell == "ptat_ref":
        return "ptat_ref"
    if cell == "dc_servo":
        for group, names in SERVO_GROUPS.items():
            if name in names:
                return group
        raise GroupError(f"dc_servo's {name} is in no group")
    if cell == "mixer_core":
        return core_group(nets, device)
    raise GroupError(f"no groups for cell {cell}")


# LAB NETLISTS
def set_mult(line, value):
    if re.search(r"\bmult=\S+", line):
        return re.sub(r"\bmult=\S+", f"mult={value}", line)
    return f"{line} mult={value}"


def lab_netlist(text, keep):
    """The netlist with mult = 1e8 on every kit device whose group is not in keep, and the groups seen.

    The kit's mismatch terms scale as 1/sqrt(l w mult), and nothing else reads mult, so such a device
    keeps its size and loses its mismatch. Each instance draws its random numbers whatever its mult,
    so one seed gives every device the same draw in every group's copy, and the groups' deviations
    in one sample add up to that of the whole circuit."""
    out = []
    cell = None
    seen = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif words and words[0][0] in "Xx" and cell is not None:
            device = KIT_DEVICE.search(line)
            if device is None:
                raise GroupError(f"{cell}: {words[0]} is no kit device")
            terminals = words[1:words.index(device.group(0))]
            group = group_of(cell, words[0], terminals, device.group(0))
            seen.add(group)
            if group not in keep:
                line = set_mult(line, NO_MISMATCH)
        elif line.startswith("+"):
            raise GroupError(f"continuation lines are not read: {line}")
        out.append(line)
    return "\n".join(out) + "\n", seen


def lab_config(folder):
    """signoff/mixer.toml with the cells read from folder/$group and the op bench's row added."""
    text = (ROOT / "signoff" / "mixer.toml").read_text()
    schematic = 'schematic = "circuits/{cell}.spice"'
    extracted = 'extracted = "build/extracted/mixer_core_merged.spice"'
    if schematic not in text or extracted not in text:
        raise GroupError("signoff/mixer.toml no longer names its schematic and extracted core as expected")
    text = text.replace(schematic, f'schematic = "{folder}/$group/{{cell}}.spice"')
    text = text.replace(extracted, f'extracted = "{folder}/$group/mixer_core_merged.spice"')
    return (
        text + '\n[vars]\ngroup = "all"\n\n[[bench]]\nname = "if_dc_op"\ndeck = "benches/if_dc_op.sp"\n\n'
        '[[spec]]\nname = "if_dc_op_mismatch"\nabout = "IF DC less half the supply at the LO-off operating point, HI range"\n'
        'figure = "if_dc_op.if_dc_mv"\nmin = -40\nmax = 40\nunit = "mV"\nat = {hi = 1}\nsamples = 20\n'
        'reason = "lab screen of the mismatch groups"\n'
    )


def prepare(folder):
    sources = {
        "ptat_ref.spice": ROOT / "circuits" / "ptat_ref.spice",
        "dc_servo.spice": ROOT / "circuits" / "dc_servo.spice",
        "mixer_core_merged.spice": ROOT / "build" / "extracted" / "mixer_core_merged.spice",
    }
    texts = {name: path.read_text() for name, path in sources.items()}
    for group in GROUPS + CHECKS:
        keep = set(GROUPS) if group == "all" else set() if group == "none" else {group}
        (folder / group).mkdir(parents=True, exist_ok=True)
        seen = set()
        for name, text in texts.items():
            lab, groups = lab_netlist(text, keep)
            seen |= groups
            (folder / group / name).write_text(lab)
        if group in GROUPS and group not in seen:
            raise GroupError(f"group {group} holds no device")
    (folder / "mixer.toml").write_text(lab_config(folder))


# SPREAD TABLE
def sample_values(path, row):
    """Values of one row by sample number from a values.csv that signoff sim wrote."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            found = ROW.search(record["where"])
            if found is None:
                continue
            value = float(record["value"])
            if not math.isfinite(value):
                raise GroupError(f"{path}: sample {found.group(1)} is {record['value']}")
            values[int(found.group(1))] = value
    if not values:
        raise GroupError(f"{path} holds no sample of {row}")
    return values


def sigma(values):
    if len(values) < 2:
        raise GroupError("a spread needs two samples at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread_table(runs):
    """Sigma of each group alone, its share of the whole circuit's variance, and the largest gap
    between the whole circuit's deviation and the sum of the groups' in one sample.

    runs maps group (and 'all' and 'none') to {sample: value}."""
    missing = [group for group in GROUPS + CHECKS if group not in runs]
    if missing:
        raise GroupError(f"no runs for {', '.join(missing)}")
    samples = sorted(runs["all"])
    for group, values in runs.items():
        if sorted(values) != samples:
            raise GroupError(f"group {group} has samples {sorted(values)}, the whole circuit {samples}")
    nominal = sum(runs["none"].values()) / len(samples)
    total = sigma([runs["all"][n] for n in samples])
    rows = []
    for group in GROUPS:
        spread = sigma([runs[group][n] for n in samples])
        rows.append((group, spread, spread**2 / total**2))
    rows.sort(key=lambda row: -row[1])
    gap = max(abs(runs["all"][n] - nominal - sum(runs[g][n] - nominal for g in GROUPS)) for n in samples)
    return {
        "rows": rows,
        "total": total,
        "none": sigma([runs["none"][n] for n in samples]),
        "nominal": nominal,
        "gap": gap,
        "samples": len(samples),
    }


def table(folder, row):
    runs = {group: sample_values(folder / group / "spec" / "values.csv", row) for group in GROUPS + CHECKS}
    result = spread_table(runs)
    print("| Group | Sigma alone (mV) | Share of the variance |")
    print("|---|---|---|")
    for group, spread, share in result["rows"]:
        print(f"| {group} | {spread:.2f} | {100 * share:.1f} % |")
    print(f"| all devices | {result['total']:.2f} | {100 * sum(r[2] for r in result['rows']):.1f} % (sum) |")
    print(f"| none | {result['none']:.3f} | |")
    print(f"nominal = {result['nominal']:.3f} mV, samples = {result['samples']}, "
          f"largest gap to the sum of the groups = {result['gap']:.3f} mV")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["prepare", "table", "groups"])
    parser.add_argument("folder", type=Path, nargs="?")
    parser.add_argument("--row", default="if_dc_op_mismatch")
    arguments = parser.parse_args()
    if arguments.action == "groups":
        print(" ".join(GROUPS + CHECKS))
    elif arguments.folder is None:
        parser.error(f"{arguments.action} needs a folder")
    elif arguments.action == "prepare":
        prepare(arguments.folder)
    else:
        table(arguments.folder, arguments.row)


if __name__ == "__main__":
    try:
        main()
    except (GroupError, OSError, KeyError, ValueError) as error:
        print(f"if_dc_groups: {error}", file=sys.stderr)
        sys.exit(1)
