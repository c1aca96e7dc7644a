"""Packets of the charge core alone, in LSB of Cf, from the charges its bench printed."""

import argparse
import os
import sys
from pathlib import Path

from rioneuron import measure
from rioneuron.measure import MeasureError

CF_UNITS = 150
WEIGHTS = [1, 2, 4, 8, -1, -2, -4, -8]      # synapse i spikes in cycle i + 2
IDLE = (0, 1, 10)
CF_STEP = 11
CYCLES = 12


def packets(charges):
    """Each synapse's packet and its error in LSB, taking the idle cycles' mean as the
    switches' own charge and the step of Cf's bottom plate by vreset as 150 LSB.
    A positive weight moves charge the same way as that step."""
    if len(charges) != CYCLES:
        raise MeasureError(f"{len(charges)} charges, not {CYCLES}")
    idle = sum(charges[k] for k in IDLE) / len(IDLE)
    reference = charges[CF_STEP] - idle
    if not abs(reference) > 0:
        raise MeasureError("Cf's reference step moved no charge")
    figures = {}
    worst = 0.0
    for i, weight in enumerate(WEIGHTS):
        value = CF_UNITS * (charges[i + 2] - idle) / reference
        sign = "pos" if weight > 0 else "neg"
        bit = abs(weight).bit_length() - 1
        figures[f"bit_{sign}_{bit}_lsb"] = value
        worst = max(worst, abs(value - weight))
    idle_spread = max(charges[k] for k in IDLE) - min(charges[k] for k in IDLE)
    figures["idle_spread_lsb"] = CF_UNITS * idle_spread / abs(reference)
    figures["bit_error_lsb"] = worst
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.run:
        sys.exit("charge_packets_check: no run folder (set SIGNOFF_DIR or give one)")
    names = [f"charge_{k}" for k in range(CYCLES)]
    try:
        printed = measure.read_printed(Path(args.run) / "run.log", names)
        figures = packets([printed[name] for name in names])
    except MeasureError as error:
        sys.exit(f"charge_packets_check: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
