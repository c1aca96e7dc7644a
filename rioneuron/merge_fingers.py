"""Merge the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a transistor as a device of its own, which makes
a whole-neuron deck slow. Fingers with the same gate, bulk, model, length,
width and pair of drain and source nets become one device of the summed width
with nf set to their count, so the model still sees the drawn finger's width.
Each net keeps the junction area and perimeter that its fingers had, so the
junction capacitance is unchanged, and every capacitor and resistor is copied
as it stands. A merged device gets one mismatch draw of its whole area, which
is what its fingers average to.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SIZES = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(ValueError):
    """A netlist line that the merge does not understand."""


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"parameter without a value: {line}")
        name, value = word.split("=", 1)
        number = NUMBER.fullmatch(value)
        if not number:
            raise MergeError(f"parameter {name} is not a number: {line}")
        suffix = number.group(2).lower() if number.group(2) else None
        found[name.lower()] = float(number.group(1)) * SCALE[suffix]
    return found


def merge(text):
    """The merged netlist and the device counts before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in an extracted netlist")

    head, tail, groups = [], [], OrderedDict()
    fingers = 0
    inside = False
    for line in lines:
        words = line.split()
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError("more than one .subckt")
            inside = True
            head.append(line)
            continue
        if lowered.startswith(".ends"):
            inside = False
            tail.append(line)
            continue
        if not inside or not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOSFET.fullmatch(words[5]):
            (head if not groups else tail).append(line)
            continue

        drain, gate, source, bulk, model = words[1:6]
        sizes = parameters(words[6:], line)
        missing = [name for name in SIZES + ("l",) if name not in sizes]
        if missing:
            raise MergeError(f"no {', '.join(missing)}: {line}")
        if set(sizes) - set(SIZES) - {"l"}:
            raise MergeError(f"unexpected parameters {sorted(set(sizes) - set(SIZES) - {'l'})}: {line}")

        key = (model, gate, bulk, round(sizes["l"], 6), round(sizes["w"], 6), frozenset((drain, source)))
        group = groups.setdefault(key, {"name": words[0], "drain": drain, "source": source,
                                        "w": 0.0, "fingers": 0, "area": {}, "perimeter": {}})
        group["w"] += sizes["w"]
        group["fingers"] += 1
        for net, area, perimeter in ((drain, sizes["ad"], sizes["pd"]), (source, sizes["as"], sizes["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + area
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + perimeter
        fingers += 1

    devices = []
    for (model, gate, bulk, length, _, _), group in groups.items():
        drain, source = group["drain"], group["source"]
        if drain == source:
            ad = as_ = group["area"][drain] / 2
            pd = ps = group["perimeter"][drain] / 2
        else:
            ad, as_ = group["area"][drain], group["area"][source]
            pd, ps = group["perimeter"][drain], group["perimeter"][source]
        devices.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                       f"w={group['w']:.6g} l={length:.6g} nf={group['fingers']} "
                       f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")

    note = [f"* parallel fingers merged by rioneuron/merge_fingers.py: {fingers} fingers, {len(devices)} devices"]
    return "\n".join(head[:1] + note + head[1:] + devices + tail) + "\n", fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's flat extracted netlist")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
