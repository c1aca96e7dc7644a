"""Parasitic figures of the extracted charge core, each less the MIM units' own plate-to-plate figure.

Magic puts capacitance between the plates of every MIM unit that the kit's model
already holds, so we extract a lone unit drawn as in the arrays and take its
plate-to-plate figure off every unit between the same two nets. What remains is
wiring, and it is added to the model's value of the units at the corner.
"""

import argparse
import json
import os
import re
import statistics
import subprocess
import sys
import textwrap
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from rioneuron import generated

CELL = "charge_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"
CF_UNITS = 150
SYNAPSES = 8
BITS = 4

X, S, N, VMEM = "x", "s", "n", "vmem"
GROUNDS = ("vss", "vdd", "vreset")
DATA_PORT = re.compile(r"(spike\d+|w\d+_\d+|s\d+|mask|reset|trim\d+|cal)")
PLATE = re.compile(r"xsyn(\d+)_plate(\d+)")

TIMEOUT_S = 300
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

START = ".. generated parasitics table: start"
END = ".. generated parasitics table: end"
COMMAND = "make parasitics"
CORNERS = ("tt", "ss_cold", "ff_hot")
REPORT = "parasitics.json"


class ParasiticsError(ValueError):
    """A netlist or run from which the figures cannot be taken."""


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ParasiticsError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# netlist

@dataclass
class Netlist:
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    coupling: dict = field(default_factory=dict)

    def between(self, a, b):
        return self.coupling.get(frozenset((a, b)), 0.0)

    def on(self, net):
        """Every capacitance from net to another, by that other net."""
        found = {}
        for pair, value in self.coupling.items():
            if net in pair:
                (other,) = pair - {net}
                found[other] = found.get(other, 0.0) + value
        return found

    def nets(self):
        names = set(self.ports)
        for _, nets, _, _ in self.devices:
            names.update(nets)
        for pair in self.coupling:
            names.update(pair)
        return names


def parse_netlist(text, cell=CELL):
    """Ports, devices and net-to-net capacitance of a flat netlist.

    With cell named, the netlist must hold that one subcircuit. With cell None, a
    top-level netlist or one subcircuit of any name is taken. Any line that is not a
    comment, a capacitor, a subcircuit instance or the subcircuit's own lines fails.
    """
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParasiticsError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    netlist = Netlist()
    state = "top" if cell is None else "before"
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if state not in ("before", "top") or len(words) < 2 or (cell is not None and words[1] != cell):
                raise ParasiticsError(f"line {number}: unexpected subcircuit {' '.join(words[:2])}")
            netlist.ports = words[2:]
            state = "inside"
        elif head == ".ends":
            if state != "inside":
                raise ParasiticsError(f"line {number}: .ends outside a subcircuit")
            state = "after"
        elif head == ".end":
            state = "after" if state in ("inside", "after") else state
        elif state not in ("inside", "top"):
            raise ParasiticsError(f"line {number}: outside the subcircuit: {line}")
        elif head.startswith("c"):
            if len(words) < 4:
                raise ParasiticsError(f"line {number}: unparsed capacitor: {line}")
            a, b = words[1], words[2]
            value = spice_number(words[3])
            if a != b:
                pair = frozenset((a, b))
                netlist.coupling[pair] = netlist.coupling.get(pair, 0.0) + value
        elif head.startswith("x"):
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ParasiticsError(f"line {number}: unparsed instance: {line}")
            netlist.devices.append((words[0], tuple(plain[:-1]), plain[-1], params))
        else:
            raise ParasiticsError(f"line {number}: unparsed line: {line}")
    if cell is not None and state != "after":
        raise ParasiticsError(f"no complete subcircuit {cell}")
    return netlist


def mim_units(netlist):
    """Count of MIM units by (top net, bottom net, side in um); shorted dummies left out."""
    units = Counter()
    for name, nets, model, params in netlist.devices:
        if model != MIM:
            continue
        if len(nets) != 2:
            raise ParasiticsError(f"{name}: a MIM with {len(nets)} terminals")
        try:
            width, length = spice_number(params["w"]), spice_number(params["l"])
        except KeyError as missing:
            raise ParasiticsError(f"{name}: no {missing.args[0]}") from None
        if abs(width - length) > 1e-9:
            raise ParasiticsError(f"{name}: a MIM unit that is not square ({width} x {length})")
        if nets[0] != nets[1]:
            units[(nets[0], nets[1], round(width, 4))] += 1
    return units


# figures

def figures(netlist, lone, model):
    """Figures of the core and the nets that give the largest couplings, from its
    netlist, the lone unit's extracted figures by side in um (plate, bottom and top,
    in farads) and the model's value of a unit by side (farads)."""
    for net in (X, S, N, VMEM, "phi1", "phi2", "phi1e", "phi2e"):
        if net not in netlist.nets():
            raise ParasiticsError(f"net {net} is not in the netlist")
    units = mim_units(netlist)
    for _, _, side in units:
        if side not in lone or side not in model:
            raise ParasiticsError(f"no lone or model figure for a {side} um unit")

    def pair_units(top, bottom):
        return {side: count for (t, b, side), count in units.items() if t == top and b == bottom}

    def device(top, bottom):
        return sum(count * model[side] for side, count in pair_units(top, bottom).items())

    def extra(top, bottom):
        own = sum(count * lone[side]["plate"] for side, count in pair_units(top, bottom).items())
        return netlist.between(top, bottom) - own

    def count(top, bottom):
        return sum(pair_units(top, bottom).values())

    result = {}

    # synapse units: one net pair for each bit of each synapse
    plates = {}
    for top, bottom, _ in units:
        match = PLATE.fullmatch(bottom)
        if top == X and match:
            plates[(int(match.group(1)), int(match.group(2)))] = bottom
    wanted = {(k, b) for k in range(SYNAPSES) for b in range(BITS)}
    if set(plates) != wanted:
        raise ParasiticsError(f"synapse plates on x: missing {sorted(wanted - set(plates))}, "
                              f"unexpected {sorted(set(plates) - wanted)}")
    if not count(S, VMEM):
        raise ParasiticsError("no Cf units between s and vmem")

    # Cf as the integrate phase sees it: with X on S, X's capacitance to vmem adds to Cf
    cf = device(S, VMEM) + extra(S, VMEM) + netlist.between(X, VMEM)
    synapse = {key: device(X, net) + extra(X, net) for key, net in plates.items()}
    unit = sum(synapse.values()) / (SYNAPSES * (2 ** BITS - 1))
    result["cf_units"] = cf / unit
    result["gain_error_pct"] = 100 * max(abs(synapse[(k, b)] * CF_UNITS / (2 ** b * cf) - 1)
                                         for k, b in synapse)

    # per-unit capacitance beyond the lone unit, each bit over the eight synapses
    for b in range(BITS):
        per_unit = [extra(X, plates[(k, b)]) / count(X, plates[(k, b)]) for k in range(SYNAPSES)]
        result[f"bit{b}_extra_fF"] = statistics.mean(per_unit) * 1e15
        result[f"bit{b}_spread_fF"] = (max(per_unit) - min(per_unit)) * 1e15
    result["bit_spread_fF"] = max(result[f"bit{b}_spread_fF"] for b in range(BITS))
    result["cf_extra_fF"] = extra(S, VMEM) / count(S, VMEM) * 1e15
    result["x_vmem_fF"] = netlist.between(X, VMEM) * 1e15
    cf_sides = pair_units(S, VMEM)
    if len(cf_sides) != 1:
        raise ParasiticsError(f"Cf units of {len(cf_sides)} sizes")
    (side,) = cf_sides
    result["unit_fF"] = model[side] * 1e15
    result["lone_plate_fF"] = lone[side]["plate"] * 1e15

    # N to vmem, which leaks each membrane step onto S through Caz once the reset is open
    result["n_vmem_fF"] = netlist.between(N, VMEM) * 1e15

    # phase lines onto X
    phi1, phi2 = netlist.between("phi1", X), netlist.between("phi2", X)
    result["phi1_x_fF"] = phi1 * 1e15
    result["phi2_x_fF"] = phi2 * 1e15
    result["phase_x_fF"] = abs(phi2 - phi1) * 1e15
    result["phase_e_x_fF"] = abs(netlist.between("phi2e", X) - netlist.between("phi1e", X)) * 1e15

    # data ports and, for the record, any other line of the core onto X, S and N
    data = [port for port in netlist.ports if DATA_PORT.fullmatch(port)]
    if not data:
        raise ParasiticsError("no data ports found")
    array_plates = {bottom for top, bottom, _ in units if top in (X, S, N)}
    sensitive = {X, S, N, VMEM, *GROUNDS}
    if set(data) & {net for pair in units for net in pair[:2]}:
        raise ParasiticsError("a data port is a MIM plate")
    worst = {}
    for target in (X, S, N):
        found = netlist.on(target)
        name = max(data, key=lambda port: found.get(port, 0.0))
        result[f"data_{target}_fF"] = found.get(name, 0.0) * 1e15
        worst[f"data_{target}"] = name
        inner = [net for net in found if net not in sensitive and net not in array_plates and net not in data]
        if inner:
            name = max(inner, key=lambda net: found[net])
            result[f"inner_{target}_fF"] = found[name] * 1e15
            worst[f"inner_{target}"] = name
    on_s = netlist.on(S)
    synapse_plates = set(plates.values())
    name = max(synapse_plates, key=lambda net: on_s.get(net, 0.0))
    result["plate_s_fF"] = on_s.get(name, 0.0) * 1e15
    worst["plate_s"] = name

    # wiring on X: everything on it but the synapse units' model values and lone figures
    own = sum(count * lone[side]["plate"] for (top, _, side), count in units.items() if top == X)
    wiring = sum(netlist.on(X).values()) - own
    result["x_wiring_fF"] = wiring * 1e15
    result["x_wiring_pct"] = 100 * wiring / sum(device(X, net) for net in plates.values())

    # S to the quiet nets, and Caz's bottom plates on S as lone units
    result["s_ground_fF"] = sum(netlist.between(S, net) for net in GROUNDS) * 1e15
    caz = pair_units(N, S)
    if not caz:
        raise ParasiticsError("no Caz units between n and s")
    result["caz_units"] = sum(caz.values())
    result["caz_bottom_fF"] = sum(count * lone[side]["bottom"] for side, count in caz.items()) * 1e15
    if not (result["s_ground_fF"] > 0 and result["caz_bottom_fF"] > 0):
        raise ParasiticsError("S has no capacitance to ground, or Caz's bottom plates none to substrate")
    return result, worst


# lone unit and model values

def run(command, folder, what):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as failure:
        raise ParasiticsError(f"{what}: {failure}") from failure
    (Path(folder) / f"{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ParasiticsError(f"{what} exited with {done.returncode} (see {what}.log)")
    return done.stdout


def lone_units(sides, folder, root):
    """Plate-to-plate, bottom-to-substrate and top-to-substrate capacitance of each unit
    side drawn alone by layout/mim_unit.tcl, written to GDS and extracted as signoff
    extracts a cell (no resistance, no threshold)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ParasiticsError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise ParasiticsError(f"no {rcfile}")
    folder = Path(folder)
    draw = [f"source {{{Path(root) / 'layout/mim_unit.tcl'}}}", "load lone"]
    def box(x1, y1, x2, y2):
        return "box " + " ".join(f"{round(value * 200) / 200:.3f}um" for value in (x1, y1, x2, y2))

    for index, side in enumerate(sides):
        # 40 um apart, far beyond the extraction's 8 um halo
        ux = 40.0 * index
        middle = side / 2
        draw += [f"mim_unit {ux} 0 {side}",
                 box(ux + 0.4, side + 0.2, ux + 0.5, side + 0.3), f"label bottom{index} c metal3",
                 box(ux + middle - 0.05, middle - 0.05, ux + middle + 0.05, middle + 0.05), f"label top{index} c metal4"]
    draw += ["gds write lone"]
    extract = ["crashbackups stop", "drc off", "gds read lone.gds", "load lone", "select top cell", "expand",
               "extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice cthresh 0",
               "extract no resistance", "extract all", "ext2spice -o lone.spice"]
    for name in ("lone.gds", "lone.spice"):
        (folder / name).unlink(missing_ok=True)

    # Magic carries on after a Tcl error, so each script says when it has finished.
    for script, steps in (("lone_draw", draw), ("lone_extract", extract)):
        body = "\n".join(f"    {step}" for step in steps)
        (folder / f"{script}.tcl").write_text(
            f"if {{[catch {{\n{body}\n}} problem]}} {{ puts \"Error: $problem\" }} else {{ puts FINISHED }}\n"
            "quit -noprompt\n")
        output = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{script}.tcl"], folder, script)
        if "FINISHED" not in output.split():
            raise ParasiticsError(f"{script} did not finish (see {script}.log)")
    try:
        netlist = parse_netlist((folder / "lone.spice").read_text(), cell=None)
    except OSError as failure:
        raise ParasiticsError(f"no lone-unit netlist: {failure}") from failure

    found = {}
    for index, side in enumerate(sides):
        top, bottom = f"top{index}", f"bottom{index}"
        if mim_units(netlist).get((top, bottom, round(side, 4))) != 1:
            raise ParasiticsError(f"the lone {side} um unit was not extracted as one MIM")
        grounds = [net for net in netlist.nets() if net.lower() in ("vsubs", "vss", "gnd", "0")]
        found[side] = {"plate": netlist.between(top, bottom),
                       "bottom": sum(netlist.between(bottom, net) for net in grounds),
                       "top": sum(netlist.between(top, net) for net in grounds)}
        if not found[side]["plate"] > 0:
            raise ParasiticsError(f"no plate-to-plate figure for the lone {side} um unit")
    return found


def model_values(sides, folder, header):
    """Capacitance of one unit of each side as the kit's model gives it at this corner."""
    lines = ["* MIM unit values", f".include {header}"]
    for index, side in enumerate(sides):
        lines += [f"Xunit{index} top{index} 0 {MIM} w={side} l={side}", f"Rtop{index} top{index} 0 1k"]
    probes = " ".join(f"@c.xunit{index}.c1[capacitance]" for index in range(len(sides)))
    lines += [".control", "set num_threads=1", "op", f"print {probes}", ".endc", ".end"]
    (Path(folder) / "mim_values.sp").write_text("\n".join(lines) + "\n")
    output = run(["ngspice", "-b", "mim_values.sp"], folder, "mim_values")
    found = {}
    for index, side in enumerate(sides):
        match = re.search(rf"@c\.xunit{index}\.c1\[capacitance\]\s*=\s*(\S+)", output)
        if not match:
            raise ParasiticsError(f"ngspice gave no value for the {side} um unit")
        found[side] = spice_number(match.group(1))
    return found


def bench():
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR")
    netlist_path, header, folder = (os.environ.get(name) for name in names)
    if not all((netlist_path, header, folder)):
        raise ParasiticsError(f"{', '.join(names)} must be set")
    netlist = parse_netlist(Path(netlist_path).read_text())
    sides = sorted({side for _, _, side in mim_units(netlist)})
    lone = lone_units(sides, folder, Path.cwd())
    model = model_values(sides, folder, header)
    result, worst = figures(netlist, lone, model)
    report = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": result, "worst": worst,
              "lone": {str(side): values for side, values in lone.items()},
              "model": {str(side): value for side, value in model.items()}}
    (Path(folder) / REPORT).write_text(json.dumps(report, indent=1) + "\n")
    for key, net in sorted(worst.items()):
        print(f"largest {key.replace('_', ' onto ')}: {net}")
    for side in sides:
        print(f"lone {side} um unit: plate to plate {lone[side]['plate'] * 1e15:.4f} fF, "
              f"model {model[side] * 1e15:.4f} fF")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


# datasheet table

ROWS = [
    ("phase_x_fF", "Net coupling of phi2 less phi1 onto X", "fF", "at most 0.02"),
    ("data_x_fF", "Largest data line onto X", "fF", "at most 0.1"),
    ("data_s_fF", "Largest data line onto S", "fF", "at most 0.1"),
    ("data_n_fF", "Largest data line onto N", "fF", "at most 0.1"),
    ("x_wiring_pct", "Wiring on X against the synapse units", "%", "at most 10"),
    ("cf_units", "Cf against the mean synapse unit", "units", "150 within 0.1%"),
    ("n_vmem_fF", "N to vmem, a leak of the membrane onto S", "fF", "at most 0.05"),
    ("gain_error_pct", "Worst bit gain against Cf", "%", ""),
    ("bit3_extra_fF", "Bit 3 unit beyond the lone unit (mean)", "fF", ""),
    ("bit2_extra_fF", "Bit 2 unit beyond the lone unit (mean)", "fF", ""),
    ("bit1_extra_fF", "Bit 1 unit beyond the lone unit (mean)", "fF", ""),
    ("bit0_extra_fF", "Bit 0 unit beyond the lone unit (mean)", "fF", ""),
    ("bit_spread_fF", "Largest spread of a bit over the synapses", "fF", ""),
    ("cf_extra_fF", "Cf unit beyond the lone unit (mean)", "fF", ""),
    ("x_vmem_fF", "X to vmem, part of Cf in integrate", "fF", ""),
    ("plate_s_fF", "Largest synapse plate onto S", "fF", ""),
    ("s_ground_fF", "S to vss, vdd and vreset", "fF", ""),
    ("caz_bottom_fF", "Caz bottom plates to substrate (lone units)", "fF", ""),
    ("unit_fF", "Unit from the kit's model", "fF", ""),
    ("lone_plate_fF", "Lone unit plate to plate, taken off", "fF", ""),
]


def read_reports(runs):
    reports = {}
    for corner in CORNERS:
        found = sorted(Path(runs, corner).glob(f"**/parasitics/{corner}/{REPORT}"))
        if len(found) != 1:
            raise ParasiticsError(f"{runs}/{corner}: {len(found)} reports of the parasitics bench")
        try:
            reports[corner] = json.loads(found[0].read_text())
        except (OSError, ValueError) as failure:
            raise ParasiticsError(f"{found[0]}: {failure}") from failure
    return reports


def render(reports, commit):
    header = ["Figure", *CORNERS, "Unit", "Budget"]
    body = []
    for key, words, unit, budget in ROWS:
        values = []
        for corner in CORNERS:
            value = reports[corner]["figures"].get(key)
            if value is None:
                raise ParasiticsError(f"no {key} at {corner}")
            values.append(f"{value:.2f}" if abs(value) >= 100 else f"{value:.4g}")
        body.append([words, *values, unit, budget])
    widths = [max(len(row[i]) for row in [header, *body]) for i in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    worst = reports["tt"]["worst"]
    about = (f"Extracted layout of charge_core, from ``{COMMAND}`` (``signoff sim signoff/charge_core.toml "
             f"parasitics`` at tt, ss_cold and ff_hot) on commit {commit}. Rerun the target rather than "
             f"editing this part. The largest data lines are {worst['data_x']} onto X, {worst['data_s']} "
             f"onto S and {worst['data_n']} onto N.")
    text = [START, "", *textwrap.wrap(about, 78, break_on_hyphens=False, break_long_words=False), "",
            rule, line(header), rule, *(line(row) for row in body), rule, "", END]
    return "\n".join(text) + "\n"


def table(args):
    reports = read_reports(args.runs)
    commit = generated.head_commit(args.document, ParasiticsError)
    generated.replace_block(args.document, START, END, render(reports, commit), ParasiticsError)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="print the figures, as signoff's command bench")
    tabler = commands.add_parser("table", help="write the datasheet table from three corner runs")
    tabler.add_argument("runs", help="folder with one signoff sim run a corner, named by corner")
    tabler.add_argument("document")
    args = parser.parse_args()
    try:
        bench() if args.command == "bench" else table(args)
    except (ParasiticsError, OSError) as error:
        sys.exit(f"parasitics: {error}")


if __name__ == "__main__":
    main()
