import numpy as np
import pytest

from rioneuron import spiketrains, timing
from rioneuron.measure import ideal_neuron
from rioneuron.pattern import make_weights


def test_trains_keep_the_margin_and_plan_long_runs():
    rng = np.random.default_rng(5)
    weights = make_weights(rng)
    spikes = spiketrains.make_train(rng, weights, 5000, max_run=60)
    fires, membrane = ideal_neuron(weights, spikes, timing.THETA)
    assert np.all(np.abs(membrane - timing.THETA) >= 3)
    lengths = spiketrains.since_fire(fires)
    assert lengths[fires].max() > 40
    assert lengths.max() <= 60 + 1


def test_since_fire_counts_from_each_reset():
    fires = np.array([False, False, True, False, True, True, False])
    assert list(spiketrains.since_fire(fires)) == [1, 1, 2, 1, 2, 1, 1]


def test_tally_bins_by_run_length_and_counts_both_kinds_of_miss():
    lengths = np.array([1, 5, 21, 25, 40])
    ideal = np.array([False, True, False, True, False])
    model = np.array([False, False, True, True, False])
    table = spiketrains.tally(lengths, ideal, model, max_run=40, width=20)
    assert table == [(1, 20, 2, 1), (21, 40, 3, 1)]


def test_noise_figures_must_all_be_there(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("caz_sample_uv = 71.4\ncycle_uv = 98.3\n")
    assert spiketrains.read_noise(log) == {"caz_sample_uv": 71.4, "cycle_uv": 98.3}
    log.write_text("caz_sample_uv = 71.4\n")
    with pytest.raises(spiketrains.TrainError):
        spiketrains.read_noise(log)


def test_parameter_file_is_refused_when_garbled(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("# x\nreset_level 0.59\ngain_pos_3 0.032\n")
    assert spiketrains.read_parameters(path)["reset_level"] == 0.59
    path.write_text("reset_level 0.59 extra\n")
    with pytest.raises(spiketrains.TrainError):
        spiketrains.read_parameters(path)


def test_table_needs_its_markers(tmp_path):
    doc = tmp_path / "doc.rst"
    doc.write_text("no markers\n")
    with pytest.raises(spiketrains.TrainError):
        spiketrains.write_table(doc, "x")
    doc.write_text(f"a\n{spiketrains.START}\nold\n{spiketrains.END}\nb\n")
    spiketrains.write_table(doc, f"{spiketrains.START}\nnew\n{spiketrains.END}")
    assert doc.read_text() == f"a\n{spiketrains.START}\nnew\n{spiketrains.END}\nb\n"
