from rioneuron import datasheet_plots


def test_missing_run_fails_and_draws_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet_plots.main([str(tmp_path / "no_run"), str(out)]) == 1
    message = capsys.readouterr().err
    assert message.startswith("datasheet_plots: ") and message.count("\n") == 1
    assert not out.exists()


def test_one_missing_bench_draws_nothing(tmp_path):
    # the loop and settle folders are there but hold no data
    for bench in ("loop", "settle"):
        for corner in datasheet_plots.CORNERS:
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
    out = tmp_path / "doc"
    assert datasheet_plots.main([str(tmp_path), str(out)]) == 1
    assert not out.exists() or not any(out.iterdir())
