import math

import numpy as np
import pytest
from scipy.optimize import brentq

from rioneuron import measure
from rioneuron.measure import MeasureError


# settling

def first_order_step(tau, height, t_step=10e-9, t_end=2e-6, points=400001):
    t = np.linspace(0, t_end, points)
    v = np.where(t < t_step, 0.0, height * (1 - np.exp(-(t - t_step) / tau)))
    return t, v


@pytest.mark.parametrize("height", [0.48, -0.48])
def test_settling_of_first_order_step(height):
    tau = 8e-9
    t, v = first_order_step(tau, height)
    band = 0.00048
    expected = tau * math.log(abs(height) / band)
    got = measure.settling_time(t, v, 10e-9, band, 1.5e-6)
    assert got == pytest.approx(expected, rel=0.005)


def test_settling_tells_twice_the_time_constant_apart():
    t, v = first_order_step(8e-9, 0.48)
    _, v_slow = first_order_step(16e-9, 0.48)
    fast = measure.settling_time(t, v, 10e-9, 0.00048, 1.5e-6)
    slow = measure.settling_time(t, v_slow, 10e-9, 0.00048, 1.5e-6)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settling_counts_the_last_exit_of_a_ringing_step():
    t = np.linspace(0, 1e-6, 200001)
    v = 0.48 * (1 - np.exp(-t / 10e-9) * np.cos(2 * np.pi * 50e6 * t))
    got = measure.settling_time(t, v, 0.0, 0.00048, 0.9e-6)
    envelope = 10e-9 * math.log(0.48 / 0.00048)
    assert envelope - 12e-9 < got <= envelope


def test_settling_refuses_a_final_instant_outside_the_record():
    t, v = first_order_step(8e-9, 0.48)
    with pytest.raises(MeasureError):
        measure.settling_time(t, v, 10e-9, 0.00048, 3e-6)


# loop margins

def three_pole(freq, gain, pole):
    s = 1j * freq / pole
    return gain / (1 + s) ** 3


def test_margins_of_three_equal_poles():
    freq = np.logspace(3, 9, 3001)
    pm, gm, fu = measure.loop_margins(freq, three_pole(freq, 4.0, 1e6))
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert gm == pytest.approx(20 * math.log10(8 / 4), abs=0.05)
    assert fu == pytest.approx(1e6 * x, rel=0.005)


def two_pole(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def test_margin_of_two_poles_against_root_finding():
    freq = np.logspace(2, 10, 4001)
    gain, p1, p2 = 1e4, 1e4, 50e6
    pm, gm, _ = measure.loop_margins(freq, two_pole(freq, gain, p1, p2))
    f1 = brentq(lambda f: abs(two_pole(f, gain, p1, p2)) - 1, 1e5, 1e10)
    expected = 180 + math.degrees(np.angle(two_pole(f1, gain, p1, p2)))
    assert pm == pytest.approx(expected, abs=0.1)
    assert gm == math.inf


def shaped_loop(freq, dip_first, dip_second):
    # -20 dB/decade through unity at 100 kHz, then a +30 dB bump at 1 MHz
    # that crosses unity twice more; the phase dips at each region
    logf = np.log10(freq)
    magnitude_db = 40 - 20 * (logf - 3) + 30 * np.exp(-((logf - 6) / 0.15) ** 2)
    phase = (-90 - dip_first * np.exp(-((logf - 5) / 0.2) ** 2)
             - dip_second * np.exp(-((logf - 6) / 0.3) ** 2))
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("dips, worst", [((60, 20), 30), ((20, 60), None)])
def test_margin_picks_the_worse_crossing_in_either_order(dips, worst):
    freq = np.logspace(3, 8, 20001)
    pm, _, _ = measure.loop_margins(freq, shaped_loop(freq, *dips))
    if worst is None:
        # second region is the worse: phase near -150 at the outer crossings
        assert pm < 35
        first_only = measure.loop_margins(freq[freq < 3e5], shaped_loop(freq[freq < 3e5], *dips))[0]
        assert first_only == pytest.approx(70, abs=0.5)
    else:
        assert pm == pytest.approx(worst, abs=0.5)


def test_margin_refuses_an_inverted_loop_gain():
    freq = np.logspace(3, 9, 601)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, -three_pole(freq, 4.0, 1e6))


def test_margin_refuses_a_sweep_without_crossing():
    freq = np.logspace(3, 5, 101)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, three_pole(freq, 4.0, 1e6))


# dc gain

def test_dc_gain_worst_over_the_range_in_either_order():
    vin = np.linspace(-1e-3, 1e-3, 2001)
    for low_gain_first in (True, False):
        gains = (300.0, 3000.0) if low_gain_first else (3000.0, 300.0)
        vout = 0.8 + np.where(vin < 0, gains[0] * vin, gains[1] * vin)
        got = measure.dc_gain_over_range(vin, vout, 0.6, 1.0)
        assert got == pytest.approx(20 * math.log10(300), abs=0.2)


def test_dc_gain_refuses_a_sweep_that_misses_the_range():
    vin = np.linspace(-1e-3, 1e-3, 101)
    vout = 0.8 + 100 * vin
    with pytest.raises(MeasureError):
        measure.dc_gain_over_range(vin, vout, 0.34, 1.33)


# crossings and sampling

def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t / 4)
    assert measure.crossing_times(t, v, 0.5, rising=True) == pytest.approx([1 / 3], abs=1e-3)
    assert measure.crossing_times(t, v, 0.5, rising=False) == pytest.approx([2 - 1 / 3], abs=1e-3)


def test_sample_outside_the_record_fails():
    with pytest.raises(MeasureError):
        measure.sample_at([0, 1], [0, 1], [2])


# ideal neuron

def test_ideal_neuron_fires_after_crossing_and_resets():
    weights = [10, -5]
    spikes = [[1, 0]] * 8
    fires, membrane = measure.ideal_neuron(weights, spikes, theta=30)
    # V: 10 20 30 | fire at k=3, V=10 ...
    assert list(fires) == [False, False, False, True, False, False, True, False]
    assert list(membrane) == [10, 20, 30, 10, 20, 30, 10, 20]


def test_ideal_neuron_sign():
    fires, membrane = measure.ideal_neuron([10, -5], [[1, 1]] * 3, theta=100)
    assert list(membrane) == [5, 10, 15]


def test_fire_errors_counts_and_refuses_unequal_lengths():
    assert measure.fire_errors([1, 0, 1, 0], [1, 1, 1, 1]) == 2
    with pytest.raises(MeasureError):
        measure.fire_errors([1, 0], [1, 0, 0])


# wrdata

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency v(b) v(b) v(a)\n"
        " 1e6 1.0 -0.5 2.0\n"
        " 2e6 0.5 -0.25 2.0\n")
    data = measure.read_wrdata(path)
    assert data["v(b)"][1] == pytest.approx(0.5 - 0.25j)
    assert data["v(a)"][0] == 2.0


def test_read_wrdata_refuses_garbled_rows(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0 1\n 1 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


# printed figures

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
supply_current      =  -5.396045e-04 from=  2.900500e-06 to=  4.900511e-06
power_mw = 9.7128810000e-01
cycle_uv = 98.347
caz_sample_uv = 71.3996
"""


def test_read_printed_takes_only_whole_figure_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert measure.read_printed(log, ["power_mw", "cycle_uv"]) == {"power_mw": 0.9712881, "cycle_uv": 98.347}
    with pytest.raises(MeasureError, match="supply_current"):
        measure.read_printed(log, ["supply_current"])


def test_read_printed_refuses_a_missing_or_twice_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG + "cycle_uv = 99\n")
    with pytest.raises(MeasureError, match="printed twice"):
        measure.read_printed(log, ["cycle_uv"])
    with pytest.raises(MeasureError, match="no figure run_uv"):
        measure.read_printed(log, ["caz_sample_uv", "run_uv"])
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_printed(tmp_path / "missing.log", ["cycle_uv"])
