"""Cycle-by-cycle stimulus for block simulations of the neuron's analog part.

The analog part (neuron_core) runs without its controller in benches/core_fixture.spice.
Each cycle sets the controls that the controller would drive (trim code, cal,
rst_req, mask), the synapses that spike and any weight that changes. Weights are
static configuration in the product, so a synapse's weight changes only in the
middle of phase 1 of a cycle in which it does not spike, when its plates are on vss.

python3 -m rioneuron.blocksim writes tests/cases/packets.sp for the packets bench.
"""

import argparse
from dataclasses import dataclass, field
from pathlib import Path

from rioneuron import timing
from rioneuron.pattern import CASES, SYNAPSES

CONTROL_DELAY = 0.3e-9      # the controller's bridged outputs start after the clk edge
CONTROL_RAMP = 1e-9         # dac_bridge edge
SPIKE_RAMP = 0.5e-9
WEIGHT_DELAY = 50e-9        # weights change mid phase 1
HIGH_VTH = 1.25             # above every membrane level the sequences reach, so nothing fires
READ_DELAY = 30e-9          # spike_latch read after the clk edge


class StimulusError(ValueError):
    """A cycle table that the analog part cannot be driven with."""


@dataclass
class Cycle:
    rst_req: bool = False
    cal: bool = False
    mask: bool = False
    code: int = 32
    spikes: tuple = ()
    weights: dict = field(default_factory=dict)


def _pwl(name, positive, negative, values, times, high, low="0", ramp=CONTROL_RAMP):
    """A PWL source from per-cycle levels that switch at the given times."""
    points = [f"0 {high if values[0] else low}"]
    for value, before, t in zip(values[1:], values[:-1], times[1:]):
        if value != before:
            points.append(f"{t:.6g} {high if before else low}")
            points.append(f"{t + ramp:.6g} {high if value else low}")
    return f"{name} {positive} {negative} pwl({' '.join(points)})"


def weight_table(cycles, initial):
    """The weight of every synapse in every cycle, checked against the spikes."""
    if len(initial) != SYNAPSES or any(abs(int(w)) > 15 for w in initial):
        raise StimulusError("eight initial weights of -15 to +15 are needed")
    table, current = [], [int(w) for w in initial]
    for k, cycle in enumerate(cycles):
        for synapse, weight in cycle.weights.items():
            if not 0 <= synapse < SYNAPSES or abs(int(weight)) > 15:
                raise StimulusError(f"cycle {k}: weight {weight} for synapse {synapse}")
            if synapse in cycle.spikes:
                raise StimulusError(f"cycle {k}: synapse {synapse} changes its weight while it spikes")
            current[synapse] = int(weight)
        table.append(list(current))
    return table


def sources(cycles, initial_weights, vth_src="vth_src"):
    """Clock, controls, spikes and weights for benches/core_fixture.spice."""
    if not cycles:
        raise StimulusError("no cycles")
    for k, cycle in enumerate(cycles):
        if not 0 <= cycle.code < 64:
            raise StimulusError(f"cycle {k}: trim code {cycle.code}")
        if any(not 0 <= s < SYNAPSES for s in cycle.spikes):
            raise StimulusError(f"cycle {k}: spikes {cycle.spikes}")
    vdd = "{vdd}"
    edges = [timing.edge(k) for k in range(len(cycles))]
    lines = [
        f"vclk clk_src 0 pulse(0 {vdd} {timing.FIRST_EDGE:.4g} {timing.EDGE:.4g} {timing.EDGE:.4g} "
        f"{timing.PERIOD / 2 - timing.EDGE:.4g} {timing.PERIOD:.4g})",
        "rclk clk_src clk 200",
    ]

    # controls, inverted as the fixture's inverters restore them
    control_times = [t + CONTROL_DELAY for t in edges]
    controls = {
        "cal": [c.cal for c in cycles],
        "rst_req": [c.rst_req for c in cycles],
        "mask": [c.mask for c in cycles],
    }
    for b in range(6):
        controls[f"trim{b}"] = [bool((c.code >> b) & 1) for c in cycles]
    for name, values in controls.items():
        lines.append(_pwl(f"v{name}_drive", f"{name}_drive", "0", [not v for v in values], control_times, vdd))

    # spikes and weights, each through its source resistance
    spike_times = [t + timing.INPUT_DELAY for t in edges]
    weight_times = [t + WEIGHT_DELAY for t in edges]
    weights = weight_table(cycles, initial_weights)
    for i in range(SYNAPSES):
        values = [i in c.spikes for c in cycles]
        lines.append(_pwl(f"vspike{i}", f"spike{i}_src", "0", values, spike_times, vdd, ramp=SPIKE_RAMP))
        lines.append(f"rspike{i} spike{i}_src spike{i} 500")
        magnitude = [abs(row[i]) for row in weights]
        for b in range(4):
            bits = [bool((m >> b) & 1) for m in magnitude]
            lines.append(_pwl(f"vw{i}_{b}", f"w{i}_{b}_src", "0", bits, weight_times, vdd))
            lines.append(f"rw{i}_{b} w{i}_{b}_src w{i}_{b} 1k")
        signs = [row[i] < 0 for row in weights]
        lines.append(_pwl(f"vs{i}", f"s{i}_src", "0", signs, weight_times, vdd))
        lines.append(f"rs{i} s{i}_src s{i} 1k")
    return lines


# one bit in each cycle, positive on synapses 0 to 3 and negative on 4 to 7
BIT_WEIGHTS = [1, 2, 4, 8, -1, -2, -4, -8]


def packets_cycles():
    """Five resets, two idle cycles for the drift, then one bit a cycle in both signs.
    The first resets after the operating point still settle by tenths of an LSB,
    because the membrane starts from wherever the operating point left it."""
    cycles = [Cycle(rst_req=True, mask=True) for _ in range(5)]
    cycles += [Cycle() for _ in range(2)]
    cycles += [Cycle(spikes=(i,)) for i in range(SYNAPSES)]
    return cycles


PACKETS_FIRST_BIT = 7       # cycle of the first one-bit packet


def characterise_cycles():
    """The model bench's sequence. Compares 1 to 7 follow resets at code 32 while
    the deck bisects vth for the comparator's trip point, compares 9 to 12 read
    the reset level at codes 24 and 40, at 32 in calibration (no half step) and
    at 32 again, then come idle cycles near 0, 120 and 60 LSB for drift and
    leak, each weight bit in both signs, one synapse at +15 and at -15 for the
    offset that every active synapse adds, and a +90 LSB step for the settling
    residue. The last cycle resets from 60 LSB, to compare that reset level
    with the ones reached from the reset level itself."""
    reset = dict(rst_req=True, mask=True)
    cycles = [Cycle(**reset) for _ in range(8)]
    cycles += [Cycle(code=24, **reset), Cycle(code=40, **reset), Cycle(cal=True, **reset), Cycle(**reset)]
    cycles += [Cycle(), Cycle()]                                        # 12, 13
    cycles += [Cycle(spikes=(i,)) for i in range(4)]                    # 14 to 17
    cycles[17].weights = {0: 15, 1: 15, 2: 15, 4: 15, 5: 15, 6: 15, 7: 15}
    cycles.append(Cycle(spikes=(0,)))                                   # 18
    cycles.append(Cycle(spikes=(1, 2, 4, 5, 6, 7)))                     # 19
    cycles.append(Cycle(weights={0: -15, 1: -15, 2: -15, 4: -1, 5: -2, 6: -4, 7: -8}))
    cycles.append(Cycle())                                              # 21
    cycles += [Cycle(spikes=(i,)) for i in range(4, 8)]                 # 22 to 25
    cycles.append(Cycle(spikes=(0,)))                                   # 26
    cycles.append(Cycle(spikes=(1, 2)))                                 # 27
    cycles += [Cycle(), Cycle()]                                        # 28, 29
    cycles.append(Cycle(rst_req=True))                                  # 30
    return cycles


TRIP_READS = range(1, 8)        # bisection decisions
RESET_READS = [3, 4, 5, 6, 7, 12]   # the first resets from the operating point still settle
CODE_READS = {24: 9, 40: 10}
CAL_READ = 11                   # reset level in calibration, without the half step
# Cycle 12 is the first after a reset and still carries the reset's settling
# (+0.03 to +0.04 LSB on the extracted core), which a fit would spread over every
# idle cycle as drift, so the fit starts at 13.
IDLE_CYCLES = [13, 21, 29]
POSITIVE_BITS = [14, 15, 16, 17]
NEGATIVE_BITS = [22, 23, 24, 25]
FULL_POSITIVE = 18
FULL_NEGATIVE = 26
BIG_STEP = 19                   # six synapses at +15
BIG_STEP_SYNAPSES = 6
DOWN_STEP = 27                  # two synapses at -15
DOWN_STEP_SYNAPSES = 2
RESET_FROM_LEVEL = 31           # compare after the reset from 60 LSB


def stop_time(cycles):
    """After the read of the compare that follows the last cycle."""
    return timing.edge(len(cycles)) + READ_DELAY


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=CASES / "packets.sp")
    args = parser.parse_args()
    cycles = packets_cycles()
    lines = [
        "* one-bit packets of both signs on the analog part, after five resets and two idle cycles",
        "* Generated by rioneuron.blocksim; edit the generator, not this file.",
        f"vth_src vth_src 0 {HIGH_VTH}",
    ]
    lines += sources(cycles, BIT_WEIGHTS)
    args.out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
