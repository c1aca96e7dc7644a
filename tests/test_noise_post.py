import math

import numpy as np
import pytest

from rioneuron import noise_post
from rioneuron.measure import MeasureError
from tests.test_post_ota import write_wrdata

PERIOD = 200e-9


def test_white_density_integrates_to_density_times_root_bandwidth():
    freq = np.linspace(0, 1e6, 1001)
    assert noise_post.integrated_rms(freq, np.full(freq.size, 1e-6)) == pytest.approx(1e-3, rel=1e-9)


def test_weight_follows_the_storage_transfer_below_its_corner_and_is_one_above():
    cycles = 16
    corner = 1 / (6 * cycles * PERIOD)
    slow = corner / 100
    weight = noise_post.storage_weight([slow, corner / 2, corner, 10 * corner], cycles, PERIOD)
    assert weight[0] == pytest.approx((2 * math.pi * slow * cycles * PERIOD) ** 2, rel=1e-3)
    assert weight[1] == pytest.approx(2 - 2 * math.cos(math.pi / 6), rel=1e-9)
    assert weight[2] == 1.0 and weight[3] == 1.0
    # a longer run leaves more of the slow noise
    assert noise_post.storage_weight([slow], 95, PERIOD)[0] > weight[0] * 30


def test_weight_refuses_a_run_of_no_cycles():
    with pytest.raises(MeasureError):
        noise_post.storage_weight([1e3], 0, PERIOD)


def test_falling_frequencies_are_refused():
    with pytest.raises(MeasureError):
        noise_post.integrated_rms([2e3, 1e3], [1e-6, 1e-6])


def test_run_adds_the_carried_sample_linearly_and_the_cycles_in_quadrature():
    assert noise_post.run_rms(3.0, 0.0, 0.8, 16) == pytest.approx(12.0)
    assert noise_post.run_rms(0.0, 5.0, 0.8, 16) == pytest.approx(64.0)
    assert noise_post.run_rms(3.0, 5.0, 0.5, 4) == pytest.approx(math.sqrt(36 + 100))


def carry_file(path, on, off):
    write_wrdata(path, {"frequency": [1e5], "v(vmem_carry)": [complex(on, 0.001)],
                        "v(vreset_carry)": [complex(1, 0)], "v(vmem_open)": [complex(off, 0)],
                        "v(vreset_open)": [complex(1, 0)]})


def test_carry_is_the_difference_of_the_two_gains(tmp_path):
    carry_file(tmp_path / "carry.txt", 2.1, 1.28)
    assert noise_post.carry(tmp_path / "carry.txt") == pytest.approx(0.82, abs=1e-5)


def test_carry_swapped_copies_or_missing_columns_fail(tmp_path):
    carry_file(tmp_path / "swapped.txt", 1.28, 2.1)
    with pytest.raises(MeasureError):
        noise_post.carry(tmp_path / "swapped.txt")
    write_wrdata(tmp_path / "short.txt", {"frequency": [1e5], "v(vmem_carry)": [complex(2, 0)]})
    with pytest.raises(MeasureError):
        noise_post.carry(tmp_path / "short.txt")


def test_whole_run_from_files(tmp_path):
    freq = np.logspace(3, 10, 141)
    for name, level in (("noise_x.txt", 1e-9), ("noise_s.txt", 2e-9), ("noise_caz.txt", 1e-9)):
        write_wrdata(tmp_path / name, {"frequency": freq, "onoise_spectrum": np.full(freq.size, level)})
    carry_file(tmp_path / "noise_carry.txt", 2.0, 1.2)
    figures = noise_post.noise(tmp_path)
    assert figures["carry"] == pytest.approx(0.8)
    assert figures["x_sample_uv"] == pytest.approx(1e6 * 1e-9 * math.sqrt(1e10 - 1e3), rel=1e-6)
    assert figures["caz_sample_uv"] < figures["caz_unweighted_uv"]
    assert figures["caz_sample_uv"] < figures["caz_run_uv"] < figures["caz_unweighted_uv"]
    assert figures["sixteen_uv"] == pytest.approx(
        noise_post.run_rms(figures["cycle_uv"], figures["caz_sample_uv"], 0.8, 16))


def test_a_missing_spectrum_fails(tmp_path):
    carry_file(tmp_path / "noise_carry.txt", 2.0, 1.2)
    with pytest.raises(MeasureError):
        noise_post.noise(tmp_path)
