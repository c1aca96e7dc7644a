"""Membrane noise against the cycles since the last fire, summed as the noise bench does."""

import math

import numpy as np

# C_X / Cf: X carries this share of the level of S, and so of the Caz sample, every cycle
CARRY = 0.8
FIGURES = ("cycle_uv", "caz_sample_uv")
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
    reset and is carried again every cycle, so it adds linearly.
    """
    cycle, caz = _figures(figures)
    n = np.asarray(cycles, dtype=float)
    if np.any(n < 0):
        raise NoiseError("cycles must not be negative")
    return np.sqrt(n * cycle**2 + (n * CARRY * caz) ** 2)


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
