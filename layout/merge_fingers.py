"""Writes Magic's extraction of pa_core with the parallel fingers of each transistor merged into one
instance with nf fingers, and every other line as extracted."""

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$")
PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")
# The kit bins its transistors on total width and has no bin past about 1 mm.
WIDEST = 1000.0


class NetlistError(Exception):
    pass


def parameters(text, line):
    values = dict(re.findall(r"(\w+)=(\S+)", text))
    missing = [name for name in PARAMETERS if name not in values]
    if missing or set(values) - set(PARAMETERS):
        raise NetlistError(f"a transistor with parameters {', '.join(sorted(values))}: {line}")
    return {name: float(value) for name, value in values.items()}


def merge(lines):
    """Lines of the netlist with the fingers of each device merged, in the order first seen."""
    groups = {}
    order = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            order.append(line)
            continue
        drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest, line)
        # a finger is the same device with drain and source swapped
        key = (frozenset((drain, source)), gate, body, model, values["l"])
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "width": 0.0, "fingers": 0,
                           "area": defaultdict(float), "perimeter": defaultdict(float), "finger": values["w"]}
            order.append(key)
        group = groups[key]
        if values["w"] != group["finger"]:
            raise NetlistError(f"fingers of {values['w']} and {group['finger']} um on one device: {line}")
        group["width"] += values["w"]
        group["fingers"] += 1
        group["area"][drain] += values["ad"]
        group["area"][source] += values["as"]
        group["perimeter"][drain] += values["pd"]
        group["perimeter"][source] += values["ps"]
    merged = []
    count = 0
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        drain, source = group["drain"], group["source"]
        gate, body, model, length = item[1], item[2], item[3], item[4]
        parts = -(-group["width"] // WIDEST)
        if group["fingers"] % parts:
            raise NetlistError(f"{group['fingers']} fingers of {model} do not split into {parts:.0f} equal parts")
        for _ in range(int(parts)):
            count += 1
            merged.append(f"Xmerged{count} {drain} {gate} {source} {body} {model} w={group['width'] / parts:.6g} "
                          f"l={length:.6g} nf={group['fingers'] // parts:.0f} "
                          f"ad={group['area'][drain] / parts:.6g} as={group['area'][source] / parts:.6g} "
                          f"pd={group['perimeter'][drain] / parts:.6g} ps={group['perimeter'][source] / parts:.6g}")
    return merged


def main(source, target):
    lines = Path(source).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise NetlistError(f"{source} holds no subcircuit")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(merge(lines)) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {error}")
