"""Membrane noise estimates from the noise bench's spectra and its carry run."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rioneuron import measure, timing
from rioneuron.measure import MeasureError

SHORT_RUN = 16
PATTERN_RUN = 95


def storage_weight(freq, cycles, period=timing.PERIOD):
    """Share of the noise power at freq that offset storage leaves after the given cycles.

    The stored sample and the noise it cancels k cycles later differ by
    |1 - exp(-j w k T)|^2 of a slow component. Above 1/(6 k T), where that first
    reaches 1, we take the whole sample, because the later sample is the per-cycle
    noise, which the per-cycle terms carry already.
    """
    freq = np.asarray(freq, dtype=float)
    if cycles < 1 or period <= 0:
        raise MeasureError("cycles and period must be positive")
    corner = 1.0 / (6.0 * cycles * period)
    weight = 2.0 - 2.0 * np.cos(2.0 * math.pi * freq * cycles * period)
    return np.where(freq < corner, weight, 1.0)


def integrated_rms(freq, density, weight=None):
    """rms of a noise density (units/rtHz) over the sweep, with an optional power weight."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if weight is not None:
        power = power * weight
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("a noise sweep needs at least two rising frequencies")
    return float(math.sqrt(np.trapezoid(power, freq)))


def spectrum(path):
    data = measure.read_wrdata(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in data:
            raise MeasureError(f"{path}: no column {name}")
    return np.real(data["frequency"]), np.abs(data["onoise_spectrum"])


def carry(path):
    """C_X/Cf: the gain from vreset to vmem with X on S, less that with X open."""
    data = measure.read_wrdata(path)
    names = ("v(vmem_carry)", "v(vreset_carry)", "v(vmem_open)", "v(vreset_open)")
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    on = np.abs(data[names[0]][0] / data[names[1]][0])
    off = np.abs(data[names[2]][0] / data[names[3]][0])
    value = float(on - off)
    if not 0.3 < value < 2.0:
        raise MeasureError(f"{path}: carry {value:.4f} is far from C_X/Cf = 120/150")
    return value


def run_rms(cycle_uv, caz_uv, carry_value, cycles):
    """Per-cycle samples in quadrature, and the Caz sample carried linearly every cycle."""
    return math.sqrt(cycles * cycle_uv**2 + (cycles * carry_value * caz_uv) ** 2)


def noise(folder):
    folder = Path(folder)
    x_freq, x_density = spectrum(folder / "noise_x.txt")
    s_freq, s_density = spectrum(folder / "noise_s.txt")
    caz_freq, caz_density = spectrum(folder / "noise_caz.txt")
    carry_value = carry(folder / "noise_carry.txt")

    x_uv = 1e6 * integrated_rms(x_freq, x_density)
    s_uv = 1e6 * integrated_rms(s_freq, s_density)
    cycle_uv = carry_value * math.sqrt(x_uv**2 + s_uv**2)

    caz_raw_uv = 1e6 * integrated_rms(caz_freq, caz_density)
    caz_short_uv = 1e6 * integrated_rms(caz_freq, caz_density, storage_weight(caz_freq, SHORT_RUN))
    caz_run_uv = 1e6 * integrated_rms(caz_freq, caz_density, storage_weight(caz_freq, PATTERN_RUN))
    return {
        "carry": carry_value,
        "x_sample_uv": x_uv,
        "s_integrate_uv": s_uv,
        "cycle_uv": cycle_uv,
        "caz_unweighted_uv": caz_raw_uv,
        "caz_sample_uv": caz_short_uv,
        "caz_run_uv": caz_run_uv,
        "sixteen_uv": run_rms(cycle_uv, caz_short_uv, carry_value, SHORT_RUN),
        "run_uv": run_rms(cycle_uv, caz_run_uv, carry_value, PATTERN_RUN),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.run:
        parser.error("give the run folder or set SIGNOFF_DIR")
    try:
        figures = noise(args.run)
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
