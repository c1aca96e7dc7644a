from pathlib import Path

import pytest

from rioneuron import crossings_table
from rioneuron.crossings_table import CrossingsError, END, START

CONFIG = """
kind = "models"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 0

[[corner]]
name = "fast"
process = "ff"
vdd = 1.71
temp = 85

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[spec]]
name = "settling"
figure = "settle.settle_ns"
max = 80
unit = "ns"
about = "Settling to 0.1%"

[[spec]]
name = "pm_reset"
figure = "loop.pm_reset_deg"
min = 55
unit = "deg"
about = "Phase margin, reset phase"

[[spec]]
name = "offset_shift"
figure = "loop.shift_mv"
min = -1
max = 1
unit = "mV"
about = "Trip point shift; found at one reference and used at another"
"""

DOCUMENT = f"""Crossings
=========

Text before.

{START}

old table

{END}

Text after.
"""

ABOUT = {
    "settling": "Settling to 0.1%",
    "pm_reset": "Phase margin, reset phase",
    "offset_shift": "Trip point shift; found at one reference and used at another",
}


def write_run(runs, bench, corner, figures):
    """figures: row name to (value as printed, status)."""
    folder = runs / bench / corner / "spec"
    folder.mkdir(parents=True)
    values = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    for name, (value, status) in figures.items():
        values.append(f"{name},{corner},{value},,schematic")
        table.append(f"| {ABOUT[name]} | limit | {value} |  | {corner} | {value} | {value} | {status} |")
    (folder / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "table.md").write_text("\n".join(table) + "\n")
    return folder


@pytest.fixture
def project(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    runs = tmp_path / "runs"
    write_run(runs, "loop", "slow", {"pm_reset": ("60.54", "met on the schematic"), "offset_shift": ("-0.76", "met on the schematic")})
    write_run(runs, "loop", "fast", {"pm_reset": ("49.1", "missed on the schematic"), "offset_shift": ("0.2", "met on the schematic")})
    write_run(runs, "settle", "slow", {"settling": ("91.5", "missed on the schematic")})
    write_run(runs, "settle", "fast", {"settling": ("66.88", "met on the schematic")})
    document = tmp_path / "crossings.rst"
    document.write_text(DOCUMENT)
    return config, runs, document


def run_table(project):
    config, runs, document = project
    return crossings_table.main(["table", str(config), str(runs), str(document), "--commit", "abc1234"])


def test_table_has_every_figure_with_its_verdict(project):
    assert run_table(project) == 0
    text = project[2].read_text()

    assert text.startswith("Crossings\n=========\n\nText before.\n\n" + START)
    assert text.endswith(END + "\n\nText after.\n")
    assert "old table" not in text
    assert "commit abc1234" in text and "``make crossings``" in text

    # rows follow their benches, corners keep the configuration's order
    body = text[text.index("list-table"):]
    assert body.index("pm_reset") < body.index("offset_shift") < body.index("settling")
    assert body.index("- slow") < body.index("- fast")

    # a miss at one corner and a pass at the other, in both orders
    assert "     - at least 55 deg\n     - 60.54 pass\n     - **49.1 miss**" in text
    assert "     - at most 80 ns\n     - **91.5 miss**\n     - 66.88 pass" in text
    assert "     - at least -1 mV, at most 1 mV\n     - -0.76 pass\n     - 0.2 pass" in text
    assert "- pm_reset at fast: 49.1 deg (at least 55 deg)" in text
    assert "- settling at slow: 91.5 ns (at most 80 ns)" in text


def test_rerun_replaces_only_the_table(project):
    assert run_table(project) == 0
    first = project[2].read_text()
    assert run_table(project) == 0
    assert project[2].read_text() == first


def test_list_of_runs_in_configuration_order(project, capsys):
    assert crossings_table.main(["runs", str(project[0])]) == 0
    assert capsys.readouterr().out.split("\n")[:4] == ["loop slow", "loop fast", "settle slow", "settle fast"]


def test_missing_run_fails(project):
    config, runs, document = project
    for path in (runs / "settle" / "fast" / "spec").iterdir():
        path.unlink()
    with pytest.raises(CrossingsError, match="cannot read"):
        crossings_table.collect(config, runs)
    assert run_table(project) == 1
    assert "old table" in document.read_text()


def test_missing_figure_fails(project):
    config, runs, _ = project
    values = runs / "loop" / "fast" / "spec" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if "pm_reset" not in line) + "\n")
    with pytest.raises(CrossingsError, match="0 figures of row pm_reset"):
        crossings_table.collect(config, runs)


@pytest.mark.parametrize("value", ["", "nan", "6O.5"])
def test_garbled_figure_fails(project, value):
    config, runs, _ = project
    values = runs / "loop" / "slow" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("60.54", value))
    with pytest.raises(CrossingsError, match="has no figure"):
        crossings_table.collect(config, runs)


def test_unmeasured_row_fails(project):
    config, runs, _ = project
    table = runs / "settle" / "fast" / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic", "not measured: 1 of 1 runs gave no value"))
    with pytest.raises(CrossingsError, match="neither met nor missed"):
        crossings_table.collect(config, runs)


def test_garbled_values_header_fails(project):
    config, runs, _ = project
    values = runs / "loop" / "slow" / "spec" / "values.csv"
    values.write_text("garbage\n" + values.read_text())
    with pytest.raises(CrossingsError, match="not a values table"):
        crossings_table.collect(config, runs)


def test_document_without_markers_fails(project):
    document = project[2]
    document.write_text("Crossings\n=========\n")
    assert run_table(project) == 1
    assert document.read_text() == "Crossings\n=========\n"


def test_drawn_cells_named_in_the_caption(tmp_path):
    schematic = tmp_path / "schematic.toml"
    schematic.write_text(CONFIG)
    drawn = tmp_path / "drawn.toml"
    drawn.write_text(CONFIG + '\n[[cell]]\nname = "ota_core"\nlayout = "build/layout/{cell}.gds"\n')
    assert crossings_table.drawn_cells(schematic) == []
    assert crossings_table.drawn_cells(drawn) == ["ota_core"]
