"""Merge the parallel fingers of an extracted netlist into one instance each, with m and mult."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(text):
    pairs = dict(item.split("=", 1) for item in text.split())
    missing = [key for key in ("w", "l") + AREAS if key not in pairs]
    if missing:
        raise NetlistError(f"a device has no {', '.join(missing)}: {text}")
    return pairs


def merge(lines):
    """MOS fingers with the same nets (drain and source in either order), model, w and l become one line."""
    groups = OrderedDict()
    others = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            others.append((len(groups), line.rstrip("\n")))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        key = (model, gate, body, tuple(sorted((drain, source))), values["w"], values["l"])
        group = groups.setdefault(key, {"name": name, "drain": drain, "source": source, "areas": [], "count": 0})
        group["count"] += 1
        group["areas"].append([float(values[area]) for area in AREAS])
    if not groups:
        raise NetlistError("the netlist holds no MOS device")

    merged = []
    for (model, gate, body, _, width, length), group in groups.items():
        count = group["count"]
        means = [sum(column) / count for column in zip(*group["areas"])]
        areas = " ".join(f"{area}={value:.6g}" for area, value in zip(AREAS, means))
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"w={width} l={length} m={count} mult={count} {areas}")

    # devices go where the first MOS line stood, so the subcircuit wrapper keeps its order
    first = next((position for position, (index, _) in enumerate(others) if index > 0), len(others))
    body_lines = [text for _, text in others]
    return body_lines[:first] + merged + body_lines[first:]


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = merge(source.read_text().splitlines())
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError, IndexError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
