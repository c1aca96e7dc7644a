import numpy as np
import pytest

from rioneuron import generated, spiketrains, timing
from rioneuron.measure import ideal_neuron
from rioneuron.pattern import make_weights


def test_trains_keep_the_margin_and_plan_long_runs():
    rng = np.random.default_rng(5)
    weights = make_weights(rng)
    spikes = spiketrains.make_train(rng, weights, 5000, max_run=60)
    fires, membrane = ideal_neuron(weights, spikes, timing.THETA)
    assert np.all(np.abs(membrane - timing.THETA) >= 3)
    runs = np.diff(np.concatenate([[0], np.flatnonzero(fires)]))
    assert runs.max() > 40 and runs.max() <= 60


def test_tally_counts_runs_and_leaves_out_those_after_a_miss():
    ideal = np.array([False, False, True, False, True, False, False, False, True, False, True])
    model = np.array([False, False, True, False, False, True, False, False, True, False, True])
    # runs end at 2 (2 cycles), 4 (2), 8 (4, model out of step), 10 (2)
    table, skipped = spiketrains.tally(ideal, model, max_run=4, width=2)
    assert table == [(1, 2, 3, 1), (3, 4, 0, 0)]
    assert skipped == 1
    table, skipped = spiketrains.tally(ideal, ideal, max_run=4, width=2)
    assert table == [(1, 2, 3, 0), (3, 4, 1, 0)] and skipped == 0


def test_noise_figures_must_all_be_there(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("caz_run_uv = 71.4\ncycle_uv = 98.3\ncarry = 0.82\n")
    assert spiketrains.read_noise(log) == {"caz_run_uv": 71.4, "cycle_uv": 98.3, "carry": 0.82}
    log.write_text("caz_run_uv = 71.4\ncycle_uv = 98.3\n")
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
        generated.replace_block(doc, spiketrains.START, spiketrains.END, "x", spiketrains.TrainError)
    doc.write_text(f"a\n{spiketrains.START}\nold\n{spiketrains.END}\nb\n")
    generated.replace_block(doc, spiketrains.START, spiketrains.END,
                            f"{spiketrains.START}\nnew\n{spiketrains.END}\n", spiketrains.TrainError)
    assert doc.read_text() == f"a\n{spiketrains.START}\nnew\n{spiketrains.END}\nb\n"
    (tmp_path / "gone.rst").unlink(missing_ok=True)
    with pytest.raises(spiketrains.TrainError):
        generated.replace_block(tmp_path / "gone.rst", spiketrains.START, spiketrains.END, "x", spiketrains.TrainError)
