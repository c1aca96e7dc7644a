import math

import pytest

from rioneuron.membrane_noise import NoiseError, longest_run, rms_after

# noise bench at tt, signoff sim signoff/rioneuron.toml noise --corner tt on the charge core's schematic
TT = {"cycle_uv": 135.299, "caz_sample_uv": 72.3242, "caz_run_uv": 72.554, "carry": 0.82923}


def flat(cycle, caz, carry=0.8):
    return {"cycle_uv": cycle, "caz_sample_uv": caz, "caz_run_uv": caz, "carry": carry}


def test_sum_matches_the_bench():
    # the bench printed sixteen_uv = 1101.7 and run_uv = 5865.7 from the same figures
    assert rms_after(TT, 16) == pytest.approx(1101.67, rel=1e-4)
    assert rms_after(TT, 95) == pytest.approx(5865.7, rel=1e-4)


def test_each_term_alone():
    # the per-cycle term grows as the root of n, the Caz term as carry times n
    assert rms_after(flat(50, 0), 4) == pytest.approx(100)
    assert rms_after(flat(0, 50), 4) == pytest.approx(160)
    assert rms_after(flat(0, 50, 0.5), 4) == pytest.approx(100)
    assert rms_after(flat(100, 50), 16) == pytest.approx(math.sqrt(160000 + 640**2))


def test_the_long_run_takes_the_sample_that_storage_leaves_after_95_cycles():
    figures = {"cycle_uv": 0, "caz_sample_uv": 10, "caz_run_uv": 20, "carry": 1.0}
    assert rms_after(figures, 16) == pytest.approx(160)
    assert rms_after(figures, 17) == pytest.approx(340)


def test_longest_run_at_the_margin():
    # 3 x 0.8 x 50 uV x n reaches 12 mV at exactly n = 100
    assert longest_run(flat(0, 50), 12000) == 100
    assert longest_run(flat(0, 50), 11999) == 99
    assert longest_run(flat(5000, 0), 12000) == 0


def test_missing_or_bad_figure_fails():
    with pytest.raises(NoiseError, match="caz_sample_uv"):
        rms_after({"cycle_uv": 98.3, "caz_run_uv": 70, "carry": 0.8}, 16)
    with pytest.raises(NoiseError, match="carry"):
        rms_after({"cycle_uv": 98.3, "caz_sample_uv": 70, "caz_run_uv": 70}, 16)
    with pytest.raises(NoiseError):
        longest_run(flat(math.nan, 71.4), 12000)
    with pytest.raises(NoiseError):
        rms_after(TT, -1)
    with pytest.raises(NoiseError):
        longest_run(flat(0, 0), 12000)
