"""Seeded input patterns for the whole-neuron benches, and their stimulus decks.

python3 -m rioneuron.pattern writes tests/cases/pattern_100.txt and .sp,
tests/cases/hold_100.txt and .sp and tests/cases/accumulate_16.txt and .sp. The .sp files are generated and say so.
"""

import argparse
from pathlib import Path

import numpy as np

from rioneuron import timing
from rioneuron.measure import ideal_neuron

SYNAPSES = 8
LOW_LSB = (0.34 - timing.VRESET) / timing.LSB       # membrane floor, 0.34 V
HIGH_LSB = (1.33 - timing.VRESET) / timing.LSB      # membrane ceiling, 1.33 V
MARGIN_LSB = 3
LONG_RUN = 95
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


class PatternError(ValueError):
    """A pattern that breaks one of the rules every bench pattern keeps."""


def check_weights(weights):
    weights = np.asarray(weights, dtype=int)
    if weights.size != SYNAPSES or np.any(np.abs(weights) > 15):
        raise PatternError("eight weights of -15 to +15 are needed")
    for sign in (1, -1):
        magnitudes = [abs(w) for w in weights if w * sign > 0]
        used = 0
        for magnitude in magnitudes:
            used |= magnitude
        if used != 15:
            raise PatternError(f"the {'positive' if sign > 0 else 'negative'} weights do not use every bit")


def check_pattern(weights, spikes, theta=timing.THETA, long_run=0):
    """Refuse a pattern whose compare instants come within 3 LSB of threshold,
    whose membrane leaves 0.34 to 1.33 V, or that lacks a fire-free run of
    long_run cycles ending above threshold. Returns (fires, membrane)."""
    check_weights(weights)
    spikes = np.asarray(spikes, dtype=int)
    fires, membrane = ideal_neuron(weights, spikes, theta)
    distance = np.abs(membrane - theta)
    if np.any(distance < MARGIN_LSB):
        k = int(np.argmin(distance))
        raise PatternError(f"cycle {k}: membrane {membrane[k]:+.0f} LSB is within {MARGIN_LSB} LSB of threshold")
    if membrane.min() < LOW_LSB or membrane.max() > HIGH_LSB:
        raise PatternError("the membrane leaves 0.34 to 1.33 V")
    if long_run:
        fire_cycles = np.nonzero(fires)[0]
        gaps = np.diff(fire_cycles)
        if not np.any(gaps >= long_run):
            raise PatternError(f"no fire-free run of {long_run} cycles ending in a fire")
    return fires, membrane


def _choose(rng, weights, previous, accept, tries=4000):
    for _ in range(tries):
        row = (rng.random(SYNAPSES) < 0.5).astype(int)
        value = previous + float(row @ weights)
        if accept(value):
            return row, value
    raise PatternError("no spike vector meets the cycle's rule; try another seed")


def make_weights(rng):
    for _ in range(10000):
        magnitudes = rng.integers(1, 16, SYNAPSES)
        signs = np.where(rng.random(SYNAPSES) < 0.5, -1, 1)
        weights = magnitudes * signs
        try:
            check_weights(weights)
        except PatternError:
            continue
        # keep the sum of positive weights large enough to fire in one cycle
        if weights[weights > 0].sum() >= timing.THETA + MARGIN_LSB:
            return weights
    raise PatternError("no weight set found")


def make_pattern(seed, cycles=100, theta=timing.THETA, long_run=LONG_RUN):
    """A pattern with fires early on, then a fire-free run of long_run cycles
    that ends at least 3 LSB above threshold, then free cycles to the end."""
    rng = np.random.default_rng(seed)
    weights = make_weights(rng)
    low = LOW_LSB + 1
    last_reset = cycles - long_run - 1      # the run starts with this cycle's reset
    if last_reset < 2:
        raise PatternError("too few cycles for the long run")

    for _ in range(200):
        rows, previous, fires = [], 0.0, []
        try:
            for k in range(cycles):
                fire_now = previous >= theta
                base = 0.0 if fire_now else previous
                fires.append(fire_now)
                end_of_run = last_reset + long_run - 1
                if k < last_reset - 1:
                    rule = lambda v: low <= v <= HIGH_LSB and abs(v - theta) >= MARGIN_LSB
                elif k == last_reset - 1:
                    # fire at the compare that opens the long run
                    rule = lambda v: theta + MARGIN_LSB <= v <= HIGH_LSB
                elif k < end_of_run:
                    rule = lambda v: low <= v <= theta - MARGIN_LSB
                elif k == end_of_run:
                    rule = lambda v: theta + MARGIN_LSB <= v <= HIGH_LSB
                else:
                    rule = lambda v: low <= v <= HIGH_LSB and abs(v - theta) >= MARGIN_LSB
                row, previous = _choose(rng, weights, base, rule)
                rows.append(row)
        except PatternError:
            continue
        spikes = np.array(rows)
        fires, _ = ideal_neuron(weights, spikes, theta)
        if np.count_nonzero(fires[:last_reset + 1]) >= 2:
            check_pattern(weights, spikes, theta, long_run)
            return weights, spikes
    raise PatternError("no pattern found for this seed")


ACCUMULATE_THETA = 125      # vth = 1.1 V, above the 16-cycle sum of 112 LSB


def accumulate_pattern(cycles=16, idle=17):
    """Mixed-sign cycles netting +7 LSB each (448 mV after 16), then one cycle
    that lifts the membrane to 1.33 V and fires, then idle cycles for drift."""
    weights = np.array([15, 15, 14, 13, 13, -15, -9, -6])
    options = _vectors_with_sum(weights, 7)
    rows = [options[(5 * k) % len(options)] for k in range(cycles)]
    rows.append([1, 1, 1, 1, 1, 0, 0, 0])
    rows += [[0] * SYNAPSES] * idle
    spikes = np.array(rows)
    check_pattern(weights, spikes, ACCUMULATE_THETA)
    return weights, spikes


HOLD_WEIGHTS = (15, 9, -7, 7, -12, 6, -3, 11)


def hold_pattern(cycles=100, step_cycle=94):
    """The membrane raised to 3 LSB below threshold in two cycles and held there,
    with -7 and +7 together in every third cycle, then stepped to 3 LSB above it
    in step_cycle, so that the next compare must fire after a long run near
    threshold. A +15 follows the fire, and the remaining cycles are idle."""
    weights = np.array(HOLD_WEIGHTS)
    rows = [[1, 1, 0, 1, 0, 1, 0, 1], [0, 0, 0, 1, 0, 1, 0, 0]]
    for k in range(2, cycles):
        row = [0] * SYNAPSES
        if k == step_cycle:
            row[5] = 1
        elif k == step_cycle + 2:
            row[0] = 1
        elif k < step_cycle and k % 3 == 0:
            row[2] = row[3] = 1
        rows.append(row)
    spikes = np.array(rows)
    fires, _ = check_pattern(weights, spikes, timing.THETA)
    if list(np.nonzero(fires)[0]) != [step_cycle + 1]:
        raise PatternError("the hold pattern must fire once, at the compare after its step")
    return weights, spikes


def _vectors_with_sum(weights, total):
    """Spike vectors with the given packet that use at least one negative weight."""
    vectors = []
    for code in range(1, 2 ** SYNAPSES):
        row = [(code >> i) & 1 for i in range(SYNAPSES)]
        if int(np.dot(row, weights)) == total and any(r and w < 0 for r, w in zip(row, weights)):
            vectors.append(row)
    if not vectors:
        raise PatternError(f"no spike vector sums to {total}")
    return vectors


def write_text(path, weights, spikes, theta, seed, note):
    fires, membrane = ideal_neuron(weights, spikes, theta)
    with open(path, "w") as out:
        out.write(f"# {note}\n")
        out.write(f"# written by rioneuron.pattern, seed {seed}\n")
        out.write(f"theta {theta}\n")
        out.write("weights " + " ".join(f"{w:+d}" for w in weights) + "\n")
        out.write("# cycle spikes(synapse 0..7) packet membrane fire\n")
        for k, row in enumerate(spikes):
            packet = int(np.dot(row, weights))
            out.write(f"{k} {''.join(str(int(b)) for b in row)} {packet:+d} {membrane[k]:+.0f} {int(fires[k])}\n")


def read_text(path):
    """Read a pattern file back: (weights, spikes, theta, fires)."""
    weights, theta, rows, fires = None, None, [], []
    try:
        with open(path) as handle:
            for line in handle:
                line = line.strip()
                if not line or line.startswith("#"):
                    continue
                fields = line.split()
                if fields[0] == "theta":
                    theta = int(fields[1])
                elif fields[0] == "weights":
                    weights = np.array([int(x) for x in fields[1:]])
                else:
                    if len(fields) != 5 or int(fields[0]) != len(rows):
                        raise PatternError(f"{path}: garbled cycle line: {line}")
                    rows.append([int(c) for c in fields[1]])
                    fires.append(bool(int(fields[4])))
    except (OSError, ValueError) as error:
        raise PatternError(f"{path}: {error}") from error
    if weights is None or theta is None or not rows:
        raise PatternError(f"{path}: missing theta, weights or cycles")
    spikes = np.array(rows)
    ideal, _ = ideal_neuron(weights, spikes, theta)
    if list(ideal) != fires:
        raise PatternError(f"{path}: fire column disagrees with the weights and spikes")
    return weights, spikes, theta, np.array(fires)


def write_sources(path, weights, spikes, first_edge_index, note, end_time=None):
    """Bench sources: clk, rst_n, spikes (PWL), weights and signs (static),
    each through a series resistor into the neuron's pins."""
    period, edge = timing.PERIOD, timing.EDGE
    vdd = "{vdd}"
    start = timing.edge(first_edge_index) + timing.INPUT_DELAY
    if end_time is None:
        end_time = timing.edge(first_edge_index + len(spikes) + 2)
    lines = [
        f"* {note}",
        "* Generated by rioneuron.pattern; edit the generator, not this file.",
        f".param t_stop={end_time:.4g}",
        f".param t_pattern={timing.edge(first_edge_index):.4g}",
        f"vclk clk_src 0 pulse(0 {vdd} {timing.FIRST_EDGE:.4g} {edge:.4g} {edge:.4g} "
        f"{period / 2 - edge:.4g} {period:.4g})",
        "rclk clk_src clk 200",
        f"vrst rst_src 0 pwl(0 {vdd} {timing.RST_FALL:.4g} {vdd} {timing.RST_FALL + edge:.4g} 0 "
        f"{timing.RST_RELEASE:.4g} 0 {timing.RST_RELEASE + edge:.4g} {vdd})",
        "rrst rst_src rst_n 1k",
    ]
    ramp = 0.5e-9
    for i in range(SYNAPSES):
        points = ["0 0"]
        level = 0
        for k, row in enumerate(spikes):
            if row[i] != level:
                t = start + k * period
                points.append(f"{t:.6g} {'{vdd}' if level else 0}")
                points.append(f"{t + ramp:.6g} {'{vdd}' if row[i] else 0}")
                level = row[i]
        lines.append(f"vspike{i} spike{i}_src 0 pwl({' '.join(points)})")
        lines.append(f"rspike{i} spike{i}_src spike{i} 500")
    for i, weight in enumerate(weights):
        magnitude, sign = abs(int(weight)), int(weight < 0)
        for b in range(4):
            level = "{vdd}" if (magnitude >> b) & 1 else "0"
            lines.append(f"vw{i}_{b} w{i}_{b}_src 0 {level}")
            lines.append(f"rw{i}_{b} w{i}_{b}_src w{i}_{b} 1k")
        lines.append(f"vs{i} s{i}_src 0 {'{vdd}' if sign else '0'}")
        lines.append(f"rs{i} s{i}_src s{i} 1k")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, default=2026)
    parser.add_argument("--out", type=Path, default=CASES)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    weights, spikes = make_pattern(args.seed)
    note = "100-cycle input pattern with a 95-cycle fire-free run"
    write_text(args.out / "pattern_100.txt", weights, spikes, timing.THETA, args.seed, note)
    write_sources(args.out / "pattern_100.sp", weights, spikes, timing.ready_edge(), note)

    weights, spikes = hold_pattern()
    note = "100-cycle input pattern holding the membrane 3 LSB below threshold, then 3 LSB above"
    write_text(args.out / "hold_100.txt", weights, spikes, timing.THETA, "none", note)
    write_sources(args.out / "hold_100.sp", weights, spikes, timing.ready_edge(), note)

    weights, spikes = accumulate_pattern()
    note = "16 mixed-sign cycles netting +7 LSB each, a fire from 1.33 V, then idle cycles"
    write_text(args.out / "accumulate_16.txt", weights, spikes, ACCUMULATE_THETA, "none", note)
    write_sources(args.out / "accumulate_16.sp", weights, spikes, timing.ready_edge(), note)


if __name__ == "__main__":
    main()
