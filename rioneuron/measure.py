"""Waveform measurements shared by the benches' post scripts."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns under one name (real, then
    imaginary) and comes back as one complex array.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")

    data = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            data[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            data[name] = rows[:, column]
            column += 1
    return data


def _check_series(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{what}: need two equal one-dimensional series")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: abscissa not strictly increasing")
    return x, y


def crossing_times(t, v, level, rising=True):
    """Times at which v crosses level in the given direction, interpolated."""
    t, v = _check_series(t, v, "crossing_times")
    above = v >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_at(t, v, instants):
    """Values of v at the given instants, which must lie inside the record."""
    t, v = _check_series(t, v, "sample_at")
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasureError("sample_at: instant outside the record")
    return np.interp(instants, t, v)


def settling_time(t, v, t_start, band, t_final):
    """Time from t_start to the last exit from a band of +/- band around v(t_final)."""
    t, v = _check_series(t, v, "settling_time")
    if band <= 0:
        raise MeasureError("settling_time: band must be positive")
    if not t[0] <= t_start < t_final <= t[-1]:
        raise MeasureError("settling_time: start and final instants must lie inside the record, in order")

    final = np.interp(t_final, t, v)
    window = (t >= t_start) & (t <= t_final)
    times = t[window]
    error = np.abs(v[window] - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times):
        raise MeasureError("settling_time: still outside the band at the final instant")

    # interpolate the last exit between the two samples that straddle it
    e0, e1 = error[last], error[last + 1]
    t0, t1 = times[last], times[last + 1]
    t_exit = t0 + (e0 - band) * (t1 - t0) / (e0 - e1)
    return t_exit - t_start


def loop_margins(freq, loop_gain):
    """Phase and gain margin of a return ratio T (positive at low frequency).

    Returns (pm_deg, gm_db, f_unity_hz). The phase margin is the worst over
    every unity-gain crossing, the gain margin the worst over every crossing
    of -180 degrees (odd multiples), and f_unity is the highest unity-gain
    crossing. gm_db is math.inf when the phase never reaches -180 degrees in
    the sweep.
    """
    freq, loop_gain = _check_series(freq, loop_gain, "loop_margins")
    if np.any(freq <= 0):
        raise MeasureError("loop_margins: frequencies must be positive")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 100:
        raise MeasureError("loop_margins: low-frequency phase is near 180 degrees, so the sign of T is wrong")
    if magnitude_db[0] <= 0:
        raise MeasureError("loop_margins: loop gain below unity at the lowest frequency")
    logf = np.log10(freq)

    unity = np.nonzero(np.sign(magnitude_db[:-1]) != np.sign(magnitude_db[1:]))[0]
    if unity.size == 0:
        raise MeasureError("loop_margins: no unity-gain crossing in the sweep")
    margins = []
    f_unity = None
    for i in unity:
        share = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
        phase_at = phase[i] + share * (phase[i + 1] - phase[i])
        margins.append(180.0 + phase_at)
        f_unity = 10 ** (logf[i] + share * (logf[i + 1] - logf[i]))

    gains = []
    shifted = (phase + 180.0) / 360.0
    turns = np.floor(shifted)
    for i in np.nonzero(turns[:-1] != turns[1:])[0]:
        # only odd multiples of 180 degrees below zero phase
        target = 360.0 * max(turns[i], turns[i + 1]) - 180.0
        if target >= 0:
            continue
        share = (target - phase[i]) / (phase[i + 1] - phase[i])
        gains.append(-(magnitude_db[i] + share * (magnitude_db[i + 1] - magnitude_db[i])))

    gm_db = min(gains) if gains else math.inf
    return min(margins), gm_db, f_unity


def dc_gain_over_range(vin, vout, lo, hi):
    """Worst small-signal gain |dvout/dvin| in dB over output levels lo to hi."""
    vin, vout = _check_series(vin, vout, "dc_gain_over_range")
    if lo >= hi:
        raise MeasureError("dc_gain_over_range: empty range")
    if vout.min() > lo or vout.max() < hi:
        raise MeasureError(f"dc_gain_over_range: output spans {vout.min():.3f} to {vout.max():.3f} V, not {lo} to {hi} V")
    gain = np.gradient(vout, vin)
    inside = (vout >= lo) & (vout <= hi)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("dc_gain_over_range: fewer than three points in the range")
    return float(20 * np.log10(np.min(np.abs(gain[inside]))))


def ideal_neuron(weights, spikes, theta):
    """Fire sequence and membrane (LSB) of the ideal integrate-and-fire neuron.

    weights holds the signed weight of each synapse and spikes[k][i] the
    spike of synapse i in cycle k. fire[k] = V[k-1] >= theta and
    V[k] = (0 if fire[k] else V[k-1]) + sum_i spikes[k][i] * weights[i],
    starting from V[-1] = 0.
    """
    weights = np.asarray(weights, dtype=float)
    spikes = np.asarray(spikes, dtype=float)
    if spikes.ndim != 2 or spikes.shape[1] != weights.size:
        raise MeasureError("ideal_neuron: spikes must be cycles x synapses")
    fires = np.zeros(len(spikes), dtype=bool)
    membrane = np.zeros(len(spikes))
    previous = 0.0
    for k, row in enumerate(spikes):
        fires[k] = previous >= theta
        previous = (0.0 if fires[k] else previous) + float(row @ weights)
        membrane[k] = previous
    return fires, membrane


def fire_errors(measured, ideal):
    """Cycles on which the measured fire sequence differs from the ideal one."""
    measured = np.asarray(measured, dtype=bool)
    ideal = np.asarray(ideal, dtype=bool)
    if measured.shape != ideal.shape or measured.ndim != 1:
        raise MeasureError("fire_errors: sequences of different lengths")
    return int(np.count_nonzero(measured != ideal))


PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_printed(path, names):
    """The figures a bench printed as "name = number" in its log, for the names asked."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    found = {}
    for line in lines:
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} printed twice, as {found[name]:g} and {value:g}")
        found[name] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found
