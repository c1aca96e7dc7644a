"""Membrane noise against the cycles since the last fire, summed as the noise bench does."""

import math

import numpy as np

FIGURES = ("cycle_uv", "caz_sample_uv", "caz_run_uv", "carry")
SHORT_RUN = 16
LONGEST = 10000


class NoiseError(ValueError):
    """Noise figures that cannot be summed."""


def _figures(figures):
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise NoiseError(f"no noise figure {', '.join(missing)}")
    values = [float(figures[name]) for name in FIGURES]
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError(f"noise figures must be finite and not negative: {dict(zip(FIGURES, values))}")
    return values


def rms_after(figures, cycles):
    """rms membrane noise (uV) after the given number of cycles since the last reset.

    The per-cycle samples add in quadrature. The Caz sample stays until the next
    reset and X carries it again every cycle, so it adds linearly. Up to 16
    cycles we take the sample as the offset storage leaves it after 16 cycles,
    beyond that as it leaves it after 95, which keeps more of the slow noise.
    """
    cycle, caz_short, caz_run, carry = _figures(figures)
    n = np.asarray(cycles, dtype=float)
    if np.any(n < 0):
        raise NoiseError("cycles must not be negative")
    caz = np.where(n <= SHORT_RUN, caz_short, caz_run)
    return np.sqrt(n * cycle**2 + (n * carry * caz) ** 2)


def longest_run(figures, margin_uv, sigmas=3.0):
    """Longest fire-free run (cycles) whose noise times sigmas stays within margin_uv."""
    _figures(figures)
    if not margin_uv > 0 or not sigmas > 0:
        raise NoiseError("margin and sigmas must be positive")
    n = 0
    while sigmas * float(rms_after(figures, n + 1)) <= margin_uv:
        n += 1
        if n >= LONGEST:
            raise NoiseError(f"noise stays within the margin beyond {LONGEST} cycles")
    return n
