# ==============================================================================
# merge_fingers.py  Parallel fingers of an extracted netlist merged
# ==============================================================================

import re
import sys

DEVICE = re.compile(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1].lower() in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1].lower()]
    return float(text)


def merge(lines):
    """Fingers with the same model, gate, bulk, length and drain and source
    nets become one device with summed width, areas and perimeters."""
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = DEVICE.match(line.strip())
        if not match:
            kept.append(line.rstrip("\n"))
            continue
        drain, gate, source, bulk, model, rest = match.groups()
        values = {key.lower(): value for key, value in PARAMETER.findall(rest)}
        if set(values) - {"w", "l", "ad", "as", "pd", "ps", "nf"}:
            raise ValueError(f"unexpected parameter in: {line.strip()}")
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, number(values["l"]), ends)
        if key not in groups:
            groups[key] = {"drain": drain, "fingers": 0, "w": 0.0,
                           "area": {drain: 0.0, source: 0.0},
                           "perimeter": {drain: 0.0, source: 0.0}}
            order.append(key)
        group = groups[key]
        fingers = int(number(values.get("nf", "1")))
        group["fingers"] += fingers
        group["w"] += number(values["w"])
        group["area"][drain] = group["area"].get(drain, 0.0) + number(values["ad"])
        group["area"][source] = group["area"].get(source, 0.0) + number(values["as"])
        group["perimeter"][drain] = group["perimeter"].get(drain, 0.0) + number(values["pd"])
        group["perimeter"][source] = group["perimeter"].get(source, 0.0) + number(values["ps"])

    devices = []
    for index, key in enumerate(order):
        model, gate, bulk, length, ends = key
        group = groups[key]
        drain = group["drain"]
        source = ends[1] if ends[0] == drain else ends[0]
        devices.append(
            f"X{index} {drain} {gate} {source} {bulk} {model}"
            f" w={group['w']:.6g} l={length:.6g} nf={group['fingers']}"
            f" ad={group['area'][drain]:.6g} as={group['area'][source]:.6g}"
            f" pd={group['perimeter'][drain]:.6g} ps={group['perimeter'][source]:.6g}")

    if not devices:
        raise ValueError("no transistor found")
    header = [line for line in kept if not line.lower().startswith(".ends")]
    footer = [line for line in kept if line.lower().startswith(".ends")]
    if len(footer) != 1:
        raise ValueError("expected exactly one .ends")
    return header + devices + footer


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    with open(sys.argv[1]) as source:
        merged = merge(source.readlines())
    with open(sys.argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
