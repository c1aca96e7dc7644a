import shutil
from pathlib import Path

import pytest

from rioneuron import datasheet_tables
from rioneuron.datasheet_tables import END, START

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet.toml"

DOCUMENT = f"""Datasheet
=========

Text before.

{START}

old results

{END}

Text after.
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = tmp_path / "build" / "signoff" / "rioneuron"
    shutil.copytree(CASES / "datasheet_run", run)
    document = tmp_path / "datasheet.rst"
    document.write_text(DOCUMENT)
    return run, document


def write(project):
    run, document = project
    return datasheet_tables.main([str(run), str(document), "--commit", "abc1234", "--config", CONFIG])


def cells(text, title):
    """The cells of the table row whose first cell starts with title."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"   * - {title}"))
    found = [lines[start][len("   * - "):]]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        found.append(line[len("     - "):])
    return found


def test_tables_from_a_run(project):
    assert write(project) == 0
    text = project[1].read_text()

    assert text.startswith("Datasheet\n=========\n\nText before.\n\n" + START)
    assert text.endswith(END + "\n\nText after.\n")
    assert "old results" not in text
    assert "``make datasheet``" in text and "commit abc1234" in text
    assert "build/signoff/rioneuron" in text

    # corner columns in the configuration's order, a miss in bold
    assert cells(text, "Row") == ["Row", "Limit", "tt", "slow", "fast", "Unit", "Netlist"]
    assert cells(text, "Settling to 0.1%") == [
        "Settling to 0.1% (``settling``)", "at most 80 ns", "64.44", "**91.5 miss**", "66.1", "ns", "extracted"]
    assert cells(text, "Phase margin")[1:5] == ["at least 55 deg", "66.04", "67.65", "65.19"]
    assert cells(text, "Supply power")[2:] == ["0.9713", "not run", "not run", "mW", "schematic"]

    # a row that the run has no figure of is never printed as a number
    assert cells(text, "Model against")[2:] == ["not measured"] * 3 + ["LSB", "model"]

    # the flow's figure is placed under the Liberty corners it was timed at, not under tt
    assert cells(text, "Logic setup slack")[2:] == [
        "4.483 (slow and fast Liberty)", "no SPICE corner", "no SPICE corner", "ns", "routed layout"]

    # worst of the samples in either order, by distance to the limits
    assert cells(text, "Threshold error after trim")[2:5] == ["not run", "-0.75 (worst of 3)", "**1.25 miss** (worst of 3)"]
    assert cells(text, "Offset before trim")[2:5] == ["not run", "6 (sigma of 3)", "6 (sigma of 3)"]
    samples = text[text.index("Mismatch samples"):]
    assert cells(samples, "Threshold error after trim")[1:] == [
        "slow", "at least -1 LSB, at most 1 LSB", "3", "-0.75 (sample 1)", "-0.75", "0.5", "LSB"]
    rows = samples.split("   * - ")
    fast = next(row for row in rows if row.startswith("Threshold error") and "- fast" in row)
    assert "**1.25 miss** (sample 3)" in fast
    offsets = [row for row in rows if row.startswith("Offset before trim")]
    assert "-10 (sample 3)" in offsets[0] and "-14 (sample 1)" in offsets[1]

    # noise sums from the function: sqrt(16 x 100^2 + (16 x 0.8 x 50)^2) = 754.7 uV, and
    # 3 sigma stays within 12 mV up to 96 cycles
    noise = text[text.index("Membrane noise\n"):]
    assert cells(noise, "Membrane noise 16 cycles")[1:4] == ["754.7"] * 3
    assert cells(noise, "Longest fire-free run")[1:] == ["96", "96", "96", "cycles"]

    # the project's own rows in a table of their own
    own = text[text.index("The project's own rows"):]
    assert cells(own, "Noise frozen on Caz")[1:] == ["at most 100 uV", "50", "50", "50", "uV", "extracted"]


def test_rerun_replaces_only_the_block(project):
    assert write(project) == 0
    first = project[1].read_text()
    assert write(project) == 0
    assert project[1].read_text() == first


def test_empty_value_reads_not_measured(project):
    run, document = project
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("pm_reset,slow,67.65,", "pm_reset,slow,,"))
    assert write(project) == 0
    assert cells(document.read_text(), "Phase margin")[2:5] == ["66.04", "not measured", "65.19"]


GARBLED = {
    "header": lambda text: "garbage\n" + text,
    "figure": lambda text: text.replace("64.44", "6A.44"),
    "nan": lambda text: text.replace("64.44", "nan"),
    "unknown row": lambda text: text + "gain,tt,60,dB,configured\n",
    "unit": lambda text: text.replace("66.04,deg", "66.04,dB"),
    "netlist": lambda text: text.replace("66.04,deg,configured", "66.04,deg,drawn"),
    "fields": lambda text: text.replace("66.04,deg,configured", "66.04,deg,configured,1"),
    "twice": lambda text: text + "settling,tt,64.44,ns,configured\n",
    "sample missing": lambda text: text.replace("threshold_error,slow sample 3,0.125,LSB,schematic\n", ""),
    "corner": lambda text: text.replace("power,tt,", "power,slow,"),
    "noise sum": lambda text: text.replace("noise_16,slow,754.718", "noise_16,slow,1509.44"),
    "sigma": lambda text: text.replace('"slow, sigma of 3 samples",6.0', '"slow, sigma of 3 samples",3.0'),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_values_fail_and_leave_the_document(project, fault, capsys):
    run, document = project
    values = run / "spec" / "values.csv"
    values.write_text(GARBLED[fault](values.read_text()))
    assert write(project) == 1
    assert document.read_text() == DOCUMENT
    assert capsys.readouterr().err.startswith("datasheet_tables: ")


def test_missing_values_or_sample_log_fails(project):
    run, document = project
    (run / "spec" / "trim" / "fast_sample_2" / "command.log").unlink()
    assert write(project) == 1
    (run / "spec" / "values.csv").unlink()
    assert write(project) == 1
    assert document.read_text() == DOCUMENT


def test_document_without_markers_fails(project):
    document = project[1]
    document.write_text("Datasheet\n=========\n")
    assert write(project) == 1
    assert document.read_text() == "Datasheet\n=========\n"
