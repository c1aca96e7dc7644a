from rioneuron import timing, trim_bench


def test_flatten_inlines_levels_and_drops_listed_cells(tmp_path):
    (tmp_path / "top.spice").write_text(".include mid.spice\n.include leaf.spice\n.subckt top a\n.ends\n")
    (tmp_path / "mid.spice").write_text(".include leaf.spice\n.subckt mid a\n.ends\n")
    (tmp_path / "leaf.spice").write_text(".subckt leaf a\n.ends\n")
    lines = trim_bench.flatten(tmp_path / "top.spice", {(tmp_path / "leaf.spice").resolve()})
    assert ".subckt mid a" in lines and ".subckt top a" in lines
    assert ".subckt leaf a" not in lines
    assert not any(line.startswith(".include") for line in lines)


def test_cell_files_are_the_listed_schematics():
    names = {path.name for path in trim_bench.cell_files()}
    assert names == {"ota_core.spice", "charge_core.spice", "comparator.spice", "phasegen.spice"}


def test_search_fits_the_cycle_budget():
    # calibration, the hand-over cycle, one cycle to integrate, then each
    # decision one cycle
    worst = timing.ready_edge() + 1 + trim_bench.DECISIONS
    assert worst <= 30
    assert 2 * trim_bench.SPAN_LSB / 2 ** trim_bench.DECISIONS == 0.125
    assert sum(trim_bench.WEIGHTS) == timing.THETA
