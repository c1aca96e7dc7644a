"""Threshold error after the start-up trim, one mismatch sample a run.

signoff runs this once per corner and sample with $SIGNOFF_HEADER (models,
corner, seed) and $SIGNOFF_NETLIST (the listed cells). The neuron starts from
rst_n, calibrates, and then integrates exactly theta in every cycle while
ngspice bisects vth between stops: a fire raises the lower bound, a no-fire
lowers the upper bound. A no-fire leaves the membrane unreset, so the spikes
stop for the next cycle and the membrane holds theta for the next decision,
moved only by one cycle's drift and leak (about 0.02 LSB). A fire resets it and
the spikes return. The error is the trip level of vth minus theta in LSB, so a
positive error fires early.

With --supply ramp the supply rises from 0 V at the start of the run and rst_n
is released --wait seconds after it reaches its level. With --supply return the
neuron first starts so, then rst_n falls, the supply goes down to 0 V, stays off
and comes back, rst_n is released --wait seconds later, and the threshold is
read after that second search. In both, ibias, vreset and vth come from sources
of their own that stay on while the neuron's supply is off.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from rioneuron import timing

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rioneuron.toml"
WEIGHTS = [15, 13, 11, 9, 7, 5, 3, 1]          # every bit, sum = theta
SPAN_LSB = 4.0                                  # vth searched over theta +/- 4 LSB
DECISIONS = 6                                   # 8 LSB / 2**6 = 1/8 LSB
READ_DELAY = 30e-9                              # decision read after the clk edge


def cell_files():
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]
    pattern = library["schematic"]
    return {(ROOT / pattern.format(cell=cell)).resolve() for cell in library["cells"]}


def flatten(path, skip, seen=None):
    """Inline .include lines, dropping the cells that the netlist supplies."""
    seen = set() if seen is None else seen
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if not target.exists():
            # decks and fixtures name their includes from the project's root
            target = (ROOT / match.group(1)).resolve()
        if target in skip or target in seen:
            continue
        seen.add(target)
        lines.extend(flatten(target, skip, seen))
    return lines


class Plan(NamedTuple):
    """The supply's and rst_n's corners (time, level as a fraction of vdd; power is
    None for a steady supply), the edge at which ready rises for the search that the
    threshold is read after, and the time rst_n falls before a power-down."""
    power: list
    rst: list
    first: int
    down: float = None


def supply_plan(supply, wait):
    edge = timing.EDGE
    if supply == "steady":
        rst = [(0, 1), (timing.RST_FALL, 1), (timing.RST_FALL + edge, 0),
               (timing.RST_RELEASE, 0), (timing.RST_RELEASE + edge, 1)]
        return Plan(None, rst, timing.ready_edge())
    up = timing.SUPPLY_START + timing.SUPPLY_RAMP
    release = up + wait
    power = [(0, 0), (timing.SUPPLY_START, 0), (up, 1)]
    rst = [(0, 0), (release, 0), (release + edge, 1)]
    if supply == "ramp":
        return Plan(power, rst, timing.ready_edge(release))
    # rst_n falls half a cycle after the first search's ready, and the supply
    # follows 20 ns later
    down = timing.edge(timing.ready_edge(release)) + timing.PERIOD / 2
    fall = down + 20e-9
    back = fall + timing.SUPPLY_RAMP + timing.SUPPLY_OFF
    power += [(fall, 1), (fall + timing.SUPPLY_RAMP, 0), (back, 0), (back + timing.SUPPLY_RAMP, 1)]
    second = back + timing.SUPPLY_RAMP + wait
    rst += [(down, 1), (down + edge, 0), (second, 0), (second + edge, 1)]
    return Plan(power, rst, timing.ready_edge(second), down)


def pwl(points, vdd):
    return "pwl(" + " ".join(f"{time:.6g} {level * vdd:.4g}" for time, level in points) + ")"


def sources(vdd, supply="steady", wait=timing.SUPPLY_WAIT):
    edge = timing.EDGE
    power, rst, _, _ = supply_plan(supply, wait)
    lines = [
        f"vclk clk_src 0 pulse(0 {vdd} {timing.FIRST_EDGE:.4g} {edge:.4g} {edge:.4g} "
        f"{timing.PERIOD / 2 - edge:.4g} {timing.PERIOD:.4g})",
        "rclk clk_src clk 200",
        f"vrst rst_src 0 {pwl(rst, vdd)}",
        "rrst rst_src rst_n 1k",
        f"vsupply vdd_src 0 {vdd if power is None else pwl(power, vdd)}",
        "rsupply vdd_src vdd 0.5",
        "cdecouple vdd 0 1n",
        f"vreset_src vreset_src 0 {timing.VRESET}",
        "rreset vreset_src vreset 100",
        "creset vreset 0 50p",
        f"vthsrc vth_src 0 dc {timing.vth():.6f}",
        "rth vth_src vth 1k",
        "cth vth 0 10p",
    ]
    if power is None:
        lines += ["ibias vdd ibias 10u", "rbias vdd ibias 5meg"]
    else:
        # the bias current's own supply stays on while the neuron's is off
        lines += [f"vbias_supply bias_supply 0 {vdd}", "ibias bias_supply ibias 10u",
                  "rbias bias_supply ibias 5meg"]
    # Each spike is a DC source that the deck switches between stops, behind an
    # RC that gives it a 0.5 ns edge.
    for i, weight in enumerate(WEIGHTS):
        lines.append(f"vspike{i} spike{i}_drive 0 dc 0")
        lines.append(f"rspike_edge{i} spike{i}_drive spike{i}_src 1k")
        lines.append(f"cspike_edge{i} spike{i}_src 0 0.5p")
        lines.append(f"rspike{i} spike{i}_src spike{i} 500")
        for b in range(4):
            level = vdd if (weight >> b) & 1 else 0
            lines.append(f"vw{i}_{b} w{i}_{b}_src 0 {level}")
            lines.append(f"rw{i}_{b} w{i}_{b}_src w{i}_{b} 1k")
        lines.append(f"vs{i} s{i}_src 0 0")
        lines.append(f"rs{i} s{i}_src s{i} 1k")
    pins = " ".join(f"spike{i}" for i in range(7, -1, -1))
    pins += " " + " ".join(f"w{i}_3 w{i}_2 w{i}_1 w{i}_0 s{i}" for i in range(7, -1, -1))
    lines.append(f"xn vdd 0 clk rst_n ibias vreset vth {pins} fire ready trim_saturated vmem neuron")
    lines += ["cfire fire 0 10f", "cready ready 0 10f", "csaturated trim_saturated 0 10f", "cprobe vmem 0 50f"]
    return lines


def first_code(vdd, at):
    if at is None:
        return ""
    lines = [f"meas tran trim_first{b} find v(xn.trim{b}) at={at:.6g}" for b in range(6)]
    lines.append("let code_first = 0")
    lines += [f"if trim_first{b} > {vdd / 2}\n  let code_first = code_first + {2 ** b}\nend" for b in range(6)]
    lines.append('echo "code_first = $&code_first"')
    return "\n".join(lines) + "\n"


def control(vdd, first, first_code_at=None):
    """The search's reading, and the bisection of vth from edge first on. With
    first_code_at, the code held at that time is printed too (code_first)."""
    theta = timing.THETA
    lsb = timing.LSB
    start = timing.edge(first) + timing.INPUT_DELAY
    read = [timing.edge(first + 1 + j) + READ_DELAY for j in range(DECISIONS)]
    stop_time = read[-1] + timing.PERIOD
    spikes = "\n".join(f"  alter vspike{i} dc = $&level" for i in range(len(WEIGHTS)))
    trim_nodes = " ".join(f"v(xn.trim{b})" for b in range(5, -1, -1))
    code_lines = "\n".join(
        f"if v(xn.trim{b})[length(time)-1] > {vdd / 2}\n  let code = code + {2 ** b}\nend" for b in range(6))
    return f"""
.option klu
.control
set num_threads=1
save v(xn.spike_latch) {trim_nodes} v(vmem)
let lo = {timing.VRESET + (theta - SPAN_LSB) * lsb:.6f}
let hi = {timing.VRESET + (theta + SPAN_LSB) * lsb:.6f}
let now = {timing.vth():.6f}
let scored = 0
let cycles = {first + 1}
let fires = 0
let level = {vdd}
let tstart = {start:.6g}
let tread = {read[0]:.6g}
stop when time = $&tstart
tran 2n {stop_time:.6g}
{spikes.replace("  alter", "alter")}
stop when time = $&tread
resume
let code = 0
{code_lines}
while scored < {DECISIONS}
  let q = v(xn.spike_latch)[length(time)-1]
  if q > {vdd / 2}
    let lo = now
    let fires = fires + 1
    let level = {vdd}
  else
    let hi = now
    let level = 0
  end
  let scored = scored + 1
  let now = (lo + hi) / 2
  alter vthsrc dc = $&now
{spikes}
  let cycles = cycles + 1
  let tread = tread + {timing.PERIOD:.6g}
  if scored < {DECISIONS}
    stop when time = $&tread
    resume
  end
end
let error = (now - {timing.VRESET}) / {lsb} - {theta}
let offset = (32 - code) * 2
echo "threshold_error_lsb = $&error"
echo "offset_mv = $&offset"
echo "code = $&code"
echo "cycles = $&cycles"
echo "fires_scored = $&fires"
{first_code(vdd, first_code_at)}.endc
.end
"""


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (header and netlist and folder and vdd):
        sys.exit("trim_bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--supply", choices=("steady", "ramp", "return"), default="steady")
    parser.add_argument("--wait", type=float, default=timing.SUPPLY_WAIT,
                        help="seconds from the supply reaching its level to rst_n's release")
    args = parser.parse_args()
    plan = supply_plan(args.supply, args.wait)
    first, first_code_at = plan.first, plan.down   # the first search's code, read as rst_n falls

    body = flatten(ROOT / "spice" / "neuron.spice", cell_files())
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    deck = ["* trim bench, one mismatch sample", f".include {header}", f".include {netlist}"]
    deck += body + sources(vdd, args.supply, args.wait)
    deck.append(control(vdd, first, first_code_at))
    path = Path(folder) / "trim.sp"
    path.write_text("\n".join(deck))

    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "trim.log").write_text(result.stdout + result.stderr)
    names = ["threshold_error_lsb", "offset_mv", "code", "cycles", "fires_scored"]
    names += ["code_first"] * (first_code_at is not None)
    figures = re.findall(rf"^({'|'.join(names)}) = (\S+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(figures) != len(names) or re.search(r"^Error", result.stdout, re.MULTILINE):
        sys.stdout.write(result.stdout[-3000:])
        sys.exit(f"trim_bench: ngspice failed (exit {result.returncode}); see trim.log")
    for name, value in figures:
        print(f"{name} = {float(value):.4g}")


if __name__ == "__main__":
    main()
