import pytest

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


def test_power_up_releases_rst_n_the_wait_after_the_supply():
    power, rst, first, down = trim_bench.supply_plan("ramp", timing.SUPPLY_WAIT)
    assert down is None
    up = timing.SUPPLY_START + timing.SUPPLY_RAMP
    assert power[0] == (0, 0) and power[-1] == (up, 1)
    assert rst[0] == (0, 0) and rst[1][0] == pytest.approx(up + timing.SUPPLY_WAIT)
    # the first trial is set at the second edge after the two release flops
    assert timing.edge(timing.first_search_edge(rst[1][0]) - timing.SYNC_EDGES - 1) < rst[1][0]
    assert first == timing.first_search_edge(rst[1][0]) + timing.SEARCH_CYCLES


def test_power_down_and_return_holds_rst_n_low_while_the_supply_is_off():
    power, rst, first, down = trim_bench.supply_plan("return", timing.SUPPLY_WAIT)
    fall, off, back, up = [time for time, _ in power[-4:]]
    assert off - fall == pytest.approx(timing.SUPPLY_RAMP) and up - back == pytest.approx(timing.SUPPLY_RAMP)
    assert back - off == pytest.approx(timing.SUPPLY_OFF)
    low, release = rst[4][0], rst[5][0]
    assert rst[4][1] == 0 and low < fall and rst[3][0] == down
    assert release == pytest.approx(up + timing.SUPPLY_WAIT)
    # the first search ends before rst_n falls again
    assert timing.edge(trim_bench.supply_plan("ramp", timing.SUPPLY_WAIT).first) < low
    assert first == timing.ready_edge(release)


def test_steady_supply_keeps_the_benches_timing():
    power, rst, first, _ = trim_bench.supply_plan("steady", timing.SUPPLY_WAIT)
    assert power is None and first == timing.ready_edge()
    assert rst[-1] == (timing.RST_RELEASE + timing.EDGE, 1)


def test_supply_sources_follow_vdd_and_bias_has_its_own_supply():
    lines = trim_bench.sources(1.71, "return", timing.SUPPLY_WAIT)
    supply = next(line for line in lines if line.startswith("vsupply"))
    assert supply.startswith("vsupply vdd_src 0 pwl(0 0 ") and supply.endswith(" 1.71)")
    assert "ibias bias_supply ibias 10u" in lines
    assert not any(line.startswith("ibias vdd") for line in lines)
    steady = trim_bench.sources(1.71)
    assert "vsupply vdd_src 0 1.71" in steady and "ibias vdd ibias 10u" in steady
