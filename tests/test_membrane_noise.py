import math

import pytest

from rioneuron.membrane_noise import NoiseError, longest_run, rms_after

# noise bench at tt, bash .ci/run on commit bf587cd
TT = {"cycle_uv": 98.347, "caz_sample_uv": 71.3996}


def test_sum_matches_the_bench():
    # the bench printed sixteen_uv = 994.985 and run_uv = 5510.38 from the same figures
    assert rms_after(TT, 16) == pytest.approx(994.985, rel=1e-5)
    assert rms_after(TT, 95) == pytest.approx(5510.38, rel=1e-5)


def test_each_term_alone():
    # the per-cycle term grows as the root of n, the Caz term as 0.8 n
    assert rms_after({"cycle_uv": 50, "caz_sample_uv": 0}, 4) == pytest.approx(100)
    assert rms_after({"cycle_uv": 0, "caz_sample_uv": 50}, 4) == pytest.approx(160)
    assert rms_after({"cycle_uv": 100, "caz_sample_uv": 50}, 16) == pytest.approx(math.sqrt(160000 + 640**2))


def test_longest_run_at_the_margin():
    # 3 x 0.8 x 50 uV x n reaches 12 mV at exactly n = 100
    assert longest_run({"cycle_uv": 0, "caz_sample_uv": 50}, 12000) == 100
    assert longest_run({"cycle_uv": 0, "caz_sample_uv": 50}, 11999) == 99
    assert longest_run(TT, 12000) == 68
    assert longest_run({"cycle_uv": 5000, "caz_sample_uv": 0}, 12000) == 0


def test_missing_or_bad_figure_fails():
    with pytest.raises(NoiseError, match="caz_sample_uv"):
        rms_after({"cycle_uv": 98.3}, 16)
    with pytest.raises(NoiseError):
        longest_run({"cycle_uv": math.nan, "caz_sample_uv": 71.4}, 12000)
    with pytest.raises(NoiseError):
        rms_after(TT, -1)
    with pytest.raises(NoiseError):
        longest_run({"cycle_uv": 0, "caz_sample_uv": 0}, 12000)
