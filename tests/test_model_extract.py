import numpy as np
import pytest

from rioneuron import blocksim, model_bench, model_extract, timing
from rioneuron.measure import MeasureError

LSB = timing.LSB
VRESET = timing.VRESET

TRUE = {
    "reset_level": 0.5925,
    "trim_step": 2.07e-3,
    "half_step": 1.02e-3,
    "comparator_offset": 0.8e-3,
    "drift": 0.01 * LSB,
    "leak": 250e-6,
    "residue": -200e-6,
    "offset_pos": -0.04 * LSB,
    "offset_neg": -0.09 * LSB,
    "gain_pos": [1.003 * LSB, 2.006 * LSB, 4.013 * LSB, 8.02 * LSB],
    "gain_neg": [0.998 * LSB, 1.997 * LSB, 3.995 * LSB, 7.99 * LSB],
}


def synapse_packet(weight, p):
    magnitude, negative = abs(weight), weight < 0
    if magnitude == 0:
        return 0.0
    gains = p["gain_neg"] if negative else p["gain_pos"]
    total = (p["offset_neg"] if negative else p["offset_pos"]) + sum(
        gains[b] for b in range(4) if (magnitude >> b) & 1)
    return -total if negative else total


def forward(p, cycles):
    """Compare values of the sequence, from the model's own equations."""
    weights = blocksim.weight_table(cycles, blocksim.BIT_WEIGHTS)
    settled, vmem, values = 0.58, 0.58, []
    for cycle, row in zip(cycles, weights):
        values.append(vmem)
        packet = sum(synapse_packet(row[i], p) for i in cycle.spikes)
        if cycle.rst_req:
            settled = p["reset_level"] + p["trim_step"] * (cycle.code - 32) + packet
            settled -= p["half_step"] if cycle.cal else 0.0
        else:
            settled += packet + p["drift"] - p["leak"] * (settled + packet - VRESET)
        vmem = settled - p["residue"] * packet
    values.append(vmem)
    return np.array(values)


def decisions(v, p):
    """The deck's bisection of vth, decided by the model's comparator."""
    lo, hi, now = VRESET - model_bench.TRIP_WINDOW, VRESET + model_bench.TRIP_WINDOW, VRESET
    thresholds, fired = [], []
    for k in blocksim.TRIP_READS:
        fire = v[k] - now > p["comparator_offset"]
        thresholds.append(now)
        fired.append(fire)
        lo, hi = (now, hi) if fire else (lo, now)
        now = (lo + hi) / 2
    return thresholds, fired


def test_parameters_recover_the_model_that_made_the_data():
    v = forward(TRUE, blocksim.characterise_cycles())
    thresholds, fired = decisions(v, TRUE)
    params, figures = model_extract.parameters(v, thresholds, fired, VRESET)
    assert params["reset_level"] == pytest.approx(TRUE["reset_level"], abs=1e-9)
    assert params["trim_step"] == pytest.approx(TRUE["trim_step"], rel=1e-6)
    assert params["half_step"] == pytest.approx(TRUE["half_step"], rel=1e-6)
    assert params["comparator_offset"] == pytest.approx(TRUE["comparator_offset"], abs=0.3e-3)
    assert params["drift"] == pytest.approx(TRUE["drift"], abs=1e-3 * LSB)
    assert params["leak"] == pytest.approx(TRUE["leak"], rel=0.02)
    assert params["residue"] == pytest.approx(TRUE["residue"], abs=20e-6)
    assert params["offset_pos"] == pytest.approx(TRUE["offset_pos"], abs=2e-3 * LSB)
    assert params["offset_neg"] == pytest.approx(TRUE["offset_neg"], abs=2e-3 * LSB)
    for b in range(4):
        assert params[f"gain_pos_{b}"] == pytest.approx(TRUE["gain_pos"][b], abs=2e-3 * LSB)
        assert params[f"gain_neg_{b}"] == pytest.approx(TRUE["gain_neg"][b], abs=2e-3 * LSB)
    assert abs(figures["big_step_error_lsb"]) < 0.02
    assert figures["bit_error_lsb"] == pytest.approx(0.09 + 0.01, abs=0.01)


def test_a_missing_unit_in_bit_2_shows_as_a_bit_error_of_one_lsb():
    broken = dict(TRUE, gain_pos=[g * 1.0 for g in TRUE["gain_pos"]], gain_neg=list(TRUE["gain_neg"]))
    broken["gain_pos"][2] = 3.013 * LSB
    broken["gain_neg"][2] = 2.995 * LSB
    v = forward(broken, blocksim.characterise_cycles())
    thresholds, fired = decisions(v, broken)
    _, figures = model_extract.parameters(v, thresholds, fired, VRESET)
    assert figures["bit_error_lsb"] == pytest.approx(1.095, abs=0.02)
    assert figures["bit_pos_2_lsb"] == pytest.approx(2.973, abs=0.01)


def test_leak_and_drift_of_either_sign():
    for leak, drift in ((300e-6, -0.02 * LSB), (100e-6, 0.03 * LSB)):
        p = dict(TRUE, leak=leak, drift=drift)
        v = forward(p, blocksim.characterise_cycles())
        params, _ = model_extract.parameters(v, *decisions(v, p), VRESET)
        assert params["leak"] == pytest.approx(leak, rel=0.02)
        assert params["drift"] == pytest.approx(drift, abs=1e-3 * LSB)


def test_parameters_refuse_a_short_record():
    v = forward(TRUE, blocksim.characterise_cycles())
    with pytest.raises(MeasureError):
        model_extract.parameters(v[:-1], *decisions(v, TRUE), VRESET)


def test_parameters_refuse_a_trim_that_runs_backwards():
    p = dict(TRUE, trim_step=-2e-3)
    v = forward(p, blocksim.characterise_cycles())
    with pytest.raises(MeasureError):
        model_extract.parameters(v, *decisions(v, p), VRESET)


def test_trip_point_in_both_orders_and_outside_the_window():
    trip, window = model_extract.trip_point([0.6, 0.584, 0.592, 0.588], [False, True, False, True])
    assert trip == pytest.approx(0.590) and window == pytest.approx(0.004)
    trip, _ = model_extract.trip_point([0.588, 0.592, 0.584, 0.6], [True, False, True, False])
    assert trip == pytest.approx(0.590)
    with pytest.raises(MeasureError):
        model_extract.trip_point([0.6, 0.61], [True, True])
    with pytest.raises(MeasureError):
        model_extract.trip_point([0.6, 0.59], [True, False])


def test_fit_idle_needs_a_span_of_levels():
    drift, leak = model_extract.fit_idle([0.6, 0.84, 1.08], [1e-5, 1e-5 - 60e-6, 1e-5 - 120e-6], VRESET)
    assert drift == pytest.approx(1e-5) and leak == pytest.approx(250e-6)
    with pytest.raises(MeasureError):
        model_extract.fit_idle([0.6, 0.61, 0.62], [0, 0, 0], VRESET)


def test_packets_figures_take_out_the_drift():
    cycles = blocksim.packets_cycles()
    v = forward(dict(TRUE, leak=0.0, residue=0.0, offset_pos=0.0, offset_neg=0.0), cycles)
    figures = model_extract.packets_figures(v, VRESET)
    assert figures["drift_lsb"] == pytest.approx(0.01, abs=1e-6)
    assert figures["bit_pos_3_lsb"] == pytest.approx(8.02, abs=1e-4)
    assert figures["bit_neg_0_lsb"] == pytest.approx(0.998, abs=1e-4)
    assert figures["bit_error_lsb"] == pytest.approx(0.02, abs=1e-3)
    with pytest.raises(MeasureError):
        model_extract.packets_figures(v[1:], VRESET)


def test_weights_change_only_on_a_synapse_that_does_not_spike():
    cycles = [blocksim.Cycle(spikes=(0,), weights={0: 3})]
    with pytest.raises(blocksim.StimulusError):
        blocksim.weight_table(cycles, blocksim.BIT_WEIGHTS)
    table = blocksim.weight_table([blocksim.Cycle(spikes=(1,), weights={0: 3})], blocksim.BIT_WEIGHTS)
    assert table[0][0] == 3 and table[0][1] == 2


def test_control_sources_are_inverted_for_the_fixture_inverters():
    lines = blocksim.sources([blocksim.Cycle(rst_req=True), blocksim.Cycle()], blocksim.BIT_WEIGHTS)
    rst = next(line for line in lines if line.startswith("vrst_req_drive"))
    assert rst.split("pwl(")[1].startswith("0 0 ")
    assert rst.rstrip(")").endswith("{vdd}")


def test_packets_deck_stops_after_its_last_read():
    deck = (model_bench.ROOT / "benches" / "packets.sp").read_text()
    stop = blocksim.stop_time(blocksim.packets_cycles())
    assert f"tran 2n {stop * 1e6:.5g}u" in deck


def test_compare_counts_membrane_error_and_fire_mismatches():
    rows = [(0.6, 0, 0, 1, 32), (0.7, 1, 0, 1, 32), (0.61, 0, 1, 1, 32)]
    error, worst, mismatches = model_bench.compare(rows, [0.6, 0.704, 0.61], [True, True])
    assert error == pytest.approx(1.0) and worst == 1 and mismatches == 1
    error, worst, _ = model_bench.compare(rows, [0.608, 0.7, 0.61], [False, True])
    assert error == pytest.approx(2.0) and worst == 0
    with pytest.raises(MeasureError):
        model_bench.compare(rows, [0.6, 0.7], [True])


def test_read_trace_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 0.6 0 0 1 32\n2 0.7 0 0 1 32\n")
    with pytest.raises(MeasureError):
        model_bench.read_trace(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        model_bench.read_trace(path)
