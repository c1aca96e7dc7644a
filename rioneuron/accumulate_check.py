"""Sixteen-cycle accumulation error and idle drift, from an accumulate bench run.

The membrane is read at the compare instants. Instant 0 sees the reset level
left by the calibration's last cycle, instant 16 the sum of 16 cycles of +7
LSB, instant 18 the reset level after the fire from 1.33 V, and instant 34 the
same membrane 16 idle cycles later.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rioneuron import measure, timing
from rioneuron.pattern import CASES, read_text
from rioneuron.pattern_check import compare_instants

WAVE = "accumulate_wave.txt"
SUM_CYCLES = 16
NET_LSB = 7


def evaluate(wave, pattern):
    weights, spikes, theta, ideal_fires = read_text(pattern)
    data = measure.read_wrdata(wave)
    for name in ("time", "v(vmem)", "v(fire)", "v(xn.strobe)", "v(vdd)"):
        if name not in data:
            raise measure.MeasureError(f"{wave}: no column {name}")
    t = data["time"]
    vdd = float(np.median(data["v(vdd)"]))
    first = timing.ready_edge()
    cycles = len(spikes)

    instants = compare_instants(t, data["v(xn.strobe)"], vdd, first, cycles + 1)
    vmem = measure.sample_at(t, data["v(vmem)"], instants)
    fire_at = [timing.edge(first + 1 + k) + timing.PERIOD / 2 for k in range(cycles)]
    fires = measure.sample_at(t, data["v(fire)"], fire_at) > vdd / 2

    fire_cycle = int(np.nonzero(ideal_fires)[0][0])
    idle_start = fire_cycle + 1
    idle_end = idle_start + SUM_CYCLES
    if idle_end > cycles:
        raise measure.MeasureError(f"{pattern}: too few idle cycles after the fire")
    return {
        "error_lsb": float((vmem[SUM_CYCLES] - vmem[0]) / timing.LSB - SUM_CYCLES * NET_LSB),
        "offset_lsb": float((vmem[0] - timing.VRESET) / timing.LSB),
        "drift_lsb": float((vmem[idle_end] - vmem[idle_start]) / timing.LSB),
        "drift_per_cycle_lsb": float((vmem[idle_end] - vmem[idle_start]) / timing.LSB / SUM_CYCLES),
        "peak_v": float(vmem[fire_cycle]),
        "fire_errors": measure.fire_errors(fires, ideal_fires),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--pattern", type=Path, default=CASES / "accumulate_16.txt")
    args = parser.parse_args()
    if not args.run:
        sys.exit("accumulate_check: no run folder (set SIGNOFF_DIR or give one)")
    try:
        figures = evaluate(Path(args.run) / WAVE, args.pattern)
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"accumulate_check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
