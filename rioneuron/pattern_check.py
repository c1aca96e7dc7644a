"""Fires of the whole neuron against the ideal neuron, from a pattern bench run.

Run by signoff after benches/pattern.sp (the run folder is $SIGNOFF_DIR), or
by hand on a run folder with --plot to draw the membrane.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rioneuron import measure, timing
from rioneuron.pattern import CASES, read_text

WAVE = "pattern_wave.txt"


def compare_instants(t, strobe, vdd, first_edge, cycles):
    """The strobe's rising 50% crossing after each rising clk edge."""
    rising = measure.crossing_times(t, strobe, vdd / 2, rising=True)
    instants = []
    for k in range(cycles):
        edge = timing.edge(first_edge + k)
        after = rising[(rising > edge) & (rising < edge + 20e-9)]
        if after.size != 1:
            raise measure.MeasureError(f"cycle {k}: {after.size} strobe edges within 20 ns of the clock edge")
        instants.append(after[0])
    return np.array(instants)


def evaluate(wave, pattern):
    weights, spikes, theta, ideal_fires = read_text(pattern)
    data = measure.read_wrdata(wave)
    for name in ("time", "v(vmem)", "v(fire)", "v(ready)", "v(xn.strobe)", "v(vth)", "v(vdd)"):
        if name not in data:
            raise measure.MeasureError(f"{wave}: no column {name}")
    t = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    cycles = len(spikes)
    first = timing.ready_edge()
    end = timing.edge(first + cycles) + timing.PERIOD / 2
    if t[-1] < end:
        raise measure.MeasureError(f"{wave}: record ends at {t[-1]:.3g} s, before the last fire is registered")

    # fire registered at the edge after each compare, read mid-cycle
    fire_at = np.array([timing.edge(first + 1 + k) + timing.PERIOD / 2 for k in range(cycles)])
    fires = measure.sample_at(t, data["v(fire)"], fire_at) > vdd / 2
    errors = measure.fire_errors(fires, ideal_fires)

    # nothing may fire, and ready must stay low, before the first cycle of operation
    before = [timing.edge(n) + timing.PERIOD / 2 for n in range(timing.first_search_edge(), first + 1)]
    early = int(np.count_nonzero(measure.sample_at(t, data["v(fire)"], before) > vdd / 2))
    ready_before = measure.sample_at(t, data["v(ready)"], [timing.edge(first) - timing.PERIOD / 2])[0]
    ready_after = measure.sample_at(t, data["v(ready)"], [timing.edge(first) + timing.PERIOD / 2])[0]
    ready_ok = ready_before < vdd / 2 < ready_after

    instants = compare_instants(t, data["v(xn.strobe)"], vdd, first, cycles + 1)
    vmem = measure.sample_at(t, data["v(vmem)"], instants)
    vth = measure.sample_at(t, data["v(vth)"], instants)
    _, ideal_membrane = measure.ideal_neuron(weights, spikes, theta)

    # instant k compares the membrane after cycle k-1; instant 0 sees the reset level
    membrane_lsb = (vmem[1:] - vmem[0]) / timing.LSB
    fires_next = np.append(ideal_fires[1:], ideal_membrane[-1] >= theta)
    sign = np.where(fires_next, 1.0, -1.0)
    margin = sign * (vmem[1:] - vth[1:]) / timing.LSB
    return {
        "fire_errors": errors + early,
        "early_fires": early,
        "ready_ok": int(ready_ok),
        "min_margin_lsb": float(margin.min()),
        "membrane_error_lsb": float(np.max(np.abs(membrane_lsb - ideal_membrane))),
        "fires": int(np.count_nonzero(fires)),
        "ideal_fires": int(np.count_nonzero(ideal_fires)),
    }, (t, data, instants, vmem, ideal_membrane, fires, ideal_fires)


def plot(path, detail):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t, data, instants, vmem, ideal_membrane, fires, ideal_fires = detail
    first = timing.edge(timing.ready_edge())
    figure, axis = plt.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot((t - first) * 1e6, data["v(vmem)"], lw=0.6, label="vmem (transistors)")
    ideal = vmem[0] + ideal_membrane * timing.LSB
    axis.step((instants[1:] - first) * 1e6, ideal, where="pre", lw=0.8, ls="--", label="ideal sum")
    axis.axhline(float(np.median(data["v(vth)"])), color="gray", lw=0.6, label="vth")
    for k in np.nonzero(fires)[0]:
        axis.axvline((instants[k] - first) * 1e6, color="red", lw=0.5)
    axis.set_xlim(-0.2, (instants[-1] - first) * 1e6 + 0.2)
    axis.set_xlabel("time from the first cycle of operation (us)")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--pattern", type=Path, default=CASES / "pattern_100.txt")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args()
    if not args.run:
        sys.exit("pattern_check: no run folder (set SIGNOFF_DIR or give one)")
    try:
        figures, detail = evaluate(Path(args.run) / WAVE, args.pattern)
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"pattern_check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if args.plot:
        plot(args.plot, detail)


if __name__ == "__main__":
    main()
