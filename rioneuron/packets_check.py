"""Figures of the packets bench: each weight bit's packet in both signs."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from rioneuron import blocksim, measure, model_extract, timing

WAVE = "packets_wave.txt"


def evaluate(wave):
    data = measure.read_wrdata(wave)
    for name in ("time", "v(vmem)", "v(strobe)", "v(vdd)"):
        if name not in data:
            raise measure.MeasureError(f"{wave}: no column {name}")
    vdd = float(np.median(data["v(vdd)"]))
    count = len(blocksim.packets_cycles()) + 1
    v, _ = model_extract.compare_values(data["time"], data["v(vmem)"], data["v(strobe)"], vdd, count)
    return model_extract.packets_figures(v, timing.VRESET)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.run:
        sys.exit("packets_check: no run folder (set SIGNOFF_DIR or give one)")
    try:
        figures = evaluate(Path(args.run) / WAVE)
    except (measure.MeasureError, ValueError) as error:
        sys.exit(f"packets_check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
