"""The neuron model's parameters from a block simulation of the analog part.

Every value is read at a compare instant (the strobe's rising crossing after a
clk edge). The model (rtl/neuron_model.sv) advances the settled membrane in every
cycle without a reset by

    settled += packet + drift - leak * (settled + packet - vreset)

and a compare sees settled - residue * packet. A reset sets it to the reset
level at the trim code, less the half step in calibration. A synapse's packet is the sum of
its weight bits' gains plus an offset that every active synapse with a nonzero
weight adds, each for its sign. The extraction inverts these equations.
"""

import numpy as np

from rioneuron import blocksim, measure, timing
from rioneuron.measure import MeasureError

def compare_values(t, vmem, strobe, vdd, count):
    """vmem at the first strobe crossing after each of the first count clk edges."""
    rising = measure.crossing_times(t, strobe, vdd / 2, rising=True)
    instants = []
    for k in range(count):
        edge = timing.edge(k)
        after = rising[(rising > edge) & (rising < edge + 20e-9)]
        if after.size != 1:
            raise MeasureError(f"cycle {k}: {after.size} strobe edges within 20 ns of the clock edge")
        instants.append(after[0])
    return measure.sample_at(t, vmem, instants), np.array(instants)


def trip_point(thresholds, fired):
    """Threshold at which the comparator stops firing, from bisection decisions.

    Every threshold that fired must lie below every one that did not, and both
    kinds must be present, or the trip point is outside the searched window."""
    thresholds = np.asarray(thresholds, dtype=float)
    fired = np.asarray(fired, dtype=bool)
    if thresholds.shape != fired.shape or thresholds.size < 2:
        raise MeasureError("trip_point: need equal series of at least two decisions")
    if fired.all() or not fired.any():
        raise MeasureError("trip_point: the comparator gave one decision only, trip outside the window")
    highest_fire = thresholds[fired].max()
    lowest_hold = thresholds[~fired].min()
    if highest_fire >= lowest_hold:
        raise MeasureError("trip_point: decisions are not monotonic in the threshold")
    return 0.5 * (highest_fire + lowest_hold), lowest_hold - highest_fire


def fit_idle(levels, changes, vreset):
    """Least-squares drift and leak from idle changes at several levels."""
    levels = np.asarray(levels, dtype=float) - vreset
    changes = np.asarray(changes, dtype=float)
    if levels.size < 3 or levels.shape != changes.shape:
        raise MeasureError("fit_idle: need idle changes at three levels or more")
    if np.ptp(levels) < 0.1:
        raise MeasureError("fit_idle: the idle levels span less than 100 mV")
    slope, intercept = np.polyfit(levels, changes, 1)
    return float(intercept), float(-slope)


def parameters(v, thresholds, fired, vreset):
    """The model's parameters from the characterisation sequence of blocksim.

    v holds the compare values, thresholds and fired the bisection's decisions at
    compares 1 to 7."""
    v = np.asarray(v, dtype=float)
    need = len(blocksim.characterise_cycles()) + 1
    if v.size != need:
        raise MeasureError(f"parameters: {v.size} compare values, {need} needed")
    lsb = timing.LSB
    change = np.diff(v)

    reset_values = v[blocksim.RESET_READS]
    reset_level = float(reset_values.mean())
    trip, window = trip_point(thresholds, fired)
    settled_reads = [k for k in blocksim.TRIP_READS if k in blocksim.RESET_READS]
    comparator_offset = float(v[settled_reads].mean()) - trip

    half_step = reset_level - float(v[blocksim.CAL_READ])
    low, high = v[blocksim.CODE_READS[24]], v[blocksim.CODE_READS[40]]
    trim_step = float((high - low) / 16)
    if trim_step <= 0:
        raise MeasureError(f"parameters: the reset level falls with the trim code ({trim_step * 1e3:.3f} mV a code)")

    # The idle cycle after the big step also settles its remainder.
    big = blocksim.BIG_STEP
    residue = float((change[big + 1] - change[big + 2]) / change[big])
    idle = blocksim.IDLE_CYCLES
    drift, leak = fit_idle(v[idle], change[idle], vreset)

    first = blocksim.POSITIVE_BITS[0]
    settled = v[first]
    packets = {}
    for c in range(first, blocksim.RESET_FROM_LEVEL - 1):
        packet = (v[c + 1] - drift - leak * vreset - settled * (1 - leak)) / (1 - leak - residue)
        packets[c] = packet
        settled = v[c + 1] + residue * packet

    def sign_terms(bit_cycles, full_cycle, sign):
        one_bit = np.array([sign * packets[c] for c in bit_cycles])
        full = sign * packets[full_cycle]
        offset = (one_bit.sum() - full) / 3
        return one_bit, one_bit - offset, full, offset

    one_pos, gain_pos, full_pos, offset_pos = sign_terms(blocksim.POSITIVE_BITS, blocksim.FULL_POSITIVE, 1)
    one_neg, gain_neg, full_neg, offset_neg = sign_terms(blocksim.NEGATIVE_BITS, blocksim.FULL_NEGATIVE, -1)
    nominal = np.array([lsb * 2 ** b for b in range(4)])
    bit_error = np.max(np.abs(np.concatenate([one_pos, one_neg]) - np.tile(nominal, 2))) / lsb
    big_step_error = (packets[big] - blocksim.BIG_STEP_SYNAPSES * full_pos) / lsb
    down_step_error = (-packets[blocksim.DOWN_STEP] - blocksim.DOWN_STEP_SYNAPSES * full_neg) / lsb

    params = {
        "vreset": vreset,
        "reset_level": reset_level,
        "trim_step": trim_step,
        "half_step": half_step,
        "comparator_offset": comparator_offset,
        "drift": drift,
        "leak": leak,
        "residue": residue,
        "offset_pos": float(offset_pos),
        "offset_neg": float(offset_neg),
    }
    for b in range(4):
        params[f"gain_pos_{b}"] = float(gain_pos[b])
        params[f"gain_neg_{b}"] = float(gain_neg[b])

    figures = {
        "reset_offset_mv": (reset_level - vreset) * 1e3,
        "reset_spread_mv": float(np.ptp(reset_values)) * 1e3,
        "reset_from_level_mv": (v[blocksim.RESET_FROM_LEVEL] - reset_level) * 1e3,
        "trim_step_mv": trim_step * 1e3,
        "half_step_mv": half_step * 1e3,
        "comparator_offset_mv": comparator_offset * 1e3,
        "trip_window_mv": window * 1e3,
        "drift_lsb": drift / lsb,
        "leak_ppm": leak * 1e6,
        "residue_ppm": residue * 1e6,
        "bit_error_lsb": float(bit_error),
        "offset_pos_lsb": offset_pos / lsb,
        "offset_neg_lsb": offset_neg / lsb,
        "full_pos_lsb": full_pos / lsb,
        "full_neg_lsb": full_neg / lsb,
        "big_step_error_lsb": float(big_step_error),
        "down_step_error_lsb": float(down_step_error),
    }
    for c in idle:
        figures[f"idle_{c}_level_lsb"] = (v[c] - vreset) / lsb
        figures[f"idle_{c}_change_lsb"] = change[c] / lsb
    for b in range(4):
        figures[f"bit_pos_{b}_lsb"] = one_pos[b] / lsb
        figures[f"bit_neg_{b}_lsb"] = one_neg[b] / lsb
    return params, figures


def packets_figures(v, vreset):
    """One-bit packets of the packets bench, with the drift of its two idle cycles
    taken out. The membrane stays within 15 LSB of the reset level, where the
    leak moves a packet by less than 0.02 LSB, so no leak is taken out."""
    v = np.asarray(v, dtype=float)
    need = len(blocksim.packets_cycles()) + 1
    if v.size != need:
        raise MeasureError(f"packets_figures: {v.size} compare values, {need} needed")
    lsb = timing.LSB
    change = np.diff(v)
    first = blocksim.PACKETS_FIRST_BIT
    drift = float(change[first - 2:first].mean())
    figures = {"drift_lsb": drift / lsb, "reset_offset_mv": (v[first - 2] - vreset) * 1e3}
    errors = []
    for i, weight in enumerate(blocksim.BIT_WEIGHTS):
        packet = (change[first + i] - drift) / lsb
        bit = int(np.log2(abs(weight)))
        name = f"bit_{'pos' if weight > 0 else 'neg'}_{bit}_lsb"
        figures[name] = packet if weight > 0 else -packet
        errors.append(abs(packet - weight))
    figures["bit_error_lsb"] = float(max(errors))
    return figures
