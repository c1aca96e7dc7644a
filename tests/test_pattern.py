import numpy as np
import pytest

from rioneuron import pattern, pattern_check, timing
from rioneuron.measure import MeasureError, ideal_neuron
from rioneuron.pattern import PatternError


def test_committed_cases_match_their_generator(tmp_path):
    pattern_main_args = ["--seed", "2026", "--out", str(tmp_path)]
    import sys
    saved = sys.argv
    sys.argv = ["pattern"] + pattern_main_args
    try:
        pattern.main()
    finally:
        sys.argv = saved
    for name in ("pattern_100.txt", "pattern_100.sp", "hold_100.txt", "hold_100.sp",
                 "accumulate_16.txt", "accumulate_16.sp"):
        assert (tmp_path / name).read_text() == (pattern.CASES / name).read_text(), name


def test_pattern_keeps_its_rules():
    weights, spikes, theta, fires = pattern.read_text(pattern.CASES / "pattern_100.txt")
    assert len(spikes) == 100
    got_fires, membrane = pattern.check_pattern(weights, spikes, theta, long_run=pattern.LONG_RUN)
    assert list(got_fires) == list(fires)
    assert np.min(np.abs(membrane - theta)) >= 3
    assert membrane.min() >= pattern.LOW_LSB and membrane.max() <= pattern.HIGH_LSB


def test_hold_pattern_sits_three_lsb_below_threshold_then_fires_once():
    weights, spikes, theta, fires = pattern.read_text(pattern.CASES / "hold_100.txt")
    _, membrane = ideal_neuron(weights, spikes, theta)
    assert len(spikes) == 100
    assert np.all(membrane[1:94] == theta - 3)
    assert membrane[94] == theta + 3
    assert list(np.nonzero(fires)[0]) == [95]


def test_hold_pattern_refuses_a_step_that_does_not_fire():
    with pytest.raises(PatternError, match="fire once"):
        pattern.hold_pattern(step_cycle=99)


def test_generator_is_seeded():
    a = pattern.make_pattern(7)
    b = pattern.make_pattern(7)
    c = pattern.make_pattern(8)
    assert np.array_equal(a[1], b[1]) and np.array_equal(a[0], b[0])
    assert not np.array_equal(a[1], c[1])


def test_refuses_a_compare_too_close_to_threshold():
    weights = [15, 15, 14, 13, 13, -15, -9, -6]
    spikes = [[1, 1, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 0]]   # 57, within 3 of 59
    with pytest.raises(PatternError, match="within 3 LSB"):
        pattern.check_pattern(weights, spikes, theta=59)


def test_refuses_a_membrane_below_0_34_volt():
    weights = [15, 15, 14, 13, 13, -15, -15, -15]
    spikes = [[0, 0, 0, 0, 0, 1, 1, 1]] * 2                        # -90 LSB, 0.24 V
    with pytest.raises(PatternError, match="0.34"):
        pattern.check_pattern(weights, spikes, theta=64)


def test_refuses_weights_that_leave_a_bit_unused():
    with pytest.raises(PatternError, match="every bit"):
        pattern.check_weights([15, 7, 7, 7, -15, -7, -7, -7][:4] + [-14, -6, -6, -6])


def test_refuses_a_pattern_without_the_long_run():
    weights, spikes, theta, _ = pattern.read_text(pattern.CASES / "pattern_100.txt")
    with pytest.raises(PatternError, match="fire-free run"):
        pattern.check_pattern(weights, spikes[:60], theta, long_run=pattern.LONG_RUN)


def test_read_text_refuses_a_wrong_fire_column(tmp_path):
    text = (pattern.CASES / "pattern_100.txt").read_text().splitlines()
    index = next(i for i, line in enumerate(text) if line.startswith("3 "))
    fields = text[index].split()
    fields[4] = "1" if fields[4] == "0" else "0"
    text[index] = " ".join(fields)
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(PatternError, match="disagrees"):
        pattern.read_text(bad)


# fire-sequence check on a waveform with a known answer

def synthetic_run(folder, shift_fires=0, flip=None, early=False):
    weights, spikes, theta, fires = pattern.read_text(pattern.CASES / "pattern_100.txt")
    _, membrane = ideal_neuron(weights, spikes, theta)
    first = timing.ready_edge()
    t = np.arange(0, 23.4e-6, 0.5e-9)
    vdd = 1.8
    strobe = np.zeros_like(t)
    fire = np.zeros_like(t)
    vmem = np.full_like(t, 0.6)
    for n in range(120):
        start = timing.edge(n)
        strobe[(t > start + 2e-9) & (t < start + 100e-9)] = vdd
    levels = np.concatenate([[0.0], membrane])
    # the compare at edge first+k sees the membrane left by cycle k-1
    for k, level in enumerate(levels):
        start = timing.edge(first + k - 1) + 100e-9
        vmem[t > start] = 0.6 + level * timing.LSB
    fired = list(fires)
    if flip is not None:
        fired[flip] = not fired[flip]
    for k, value in enumerate(fired):
        if value:
            start = timing.edge(first + 1 + k + shift_fires)
            fire[(t > start) & (t < start + timing.PERIOD)] = vdd
    if early:
        start = timing.edge(first)
        fire[(t > start) & (t < start + timing.PERIOD)] = vdd
    ready = np.where(t > timing.edge(first), vdd, 0.0)
    vth = np.full_like(t, timing.vth())
    columns = [t, vmem, fire, ready, strobe, vth, np.full_like(t, vdd)]
    header = "time v(vmem) v(fire) v(ready) v(xn.strobe) v(vth) v(vdd)"
    np.savetxt(folder / pattern_check.WAVE, np.column_stack(columns), header=header, comments=" ")
    return folder / pattern_check.WAVE


def test_fire_check_passes_the_ideal_run(tmp_path):
    figures, _ = pattern_check.evaluate(synthetic_run(tmp_path), pattern.CASES / "pattern_100.txt")
    assert figures["fire_errors"] == 0
    assert figures["membrane_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["min_margin_lsb"] == pytest.approx(3, abs=1e-6)
    assert figures["ready_ok"] == 1


def test_fire_check_counts_a_missed_fire(tmp_path):
    _, _, _, fires = pattern.read_text(pattern.CASES / "pattern_100.txt")
    flip = int(np.nonzero(fires)[0][0])
    figures, _ = pattern_check.evaluate(synthetic_run(tmp_path, flip=flip), pattern.CASES / "pattern_100.txt")
    assert figures["fire_errors"] == 1


def test_fire_check_counts_fires_one_edge_late(tmp_path):
    _, _, _, fires = pattern.read_text(pattern.CASES / "pattern_100.txt")
    figures, _ = pattern_check.evaluate(synthetic_run(tmp_path, shift_fires=1), pattern.CASES / "pattern_100.txt")
    assert figures["fire_errors"] == 2 * np.count_nonzero(fires[:-1]) + int(fires[-1])


def test_fire_check_counts_a_fire_before_ready(tmp_path):
    figures, _ = pattern_check.evaluate(synthetic_run(tmp_path, early=True), pattern.CASES / "pattern_100.txt")
    assert figures["early_fires"] == 1 and figures["fire_errors"] == 1


def test_fire_check_refuses_a_short_record(tmp_path):
    path = synthetic_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="record ends"):
        pattern_check.evaluate(path, pattern.CASES / "pattern_100.txt")
