"""Figures of the block benches at the crossing corners, as a table in the crossings document."""

import argparse
import csv
import math
import sys
from pathlib import Path

from rioneuron import generated

START = ".. generated crossings table: start"
END = ".. generated crossings table: end"
COMMAND = "make crossings"


class CrossingsError(ValueError):
    """A crossing run whose figures cannot be tabled."""


def read_config(path):
    config = generated.load_toml(path, CrossingsError)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = []
    for spec in config.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise CrossingsError(f"{path}: row {spec['name']} reads bench {bench}, which is not listed")
        rows.append(dict(spec, bench=bench))
    if not corners or not rows:
        raise CrossingsError(f"{path}: no corners or no rows")

    # rows in the order of their benches
    rows.sort(key=lambda row: benches.index(row["bench"]))
    return corners, benches, rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    if not parts:
        raise CrossingsError(f"row {row['name']} has no limit")
    return ", ".join(parts)


def read_values(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise CrossingsError(f"{path}: not a values table (header {reader.fieldnames})")
            return list(reader)
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error


def read_statuses(path):
    """Row and place to signoff's own status, from the run's table.md."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip().startswith("|")]
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise CrossingsError(f"{path}: no table")

    def cells(line):
        return [cell.strip() for cell in line.strip("|").split("|")]

    header = cells(lines[0])
    try:
        row_at, where_at, status_at = (header.index(name) for name in ("Row", "Where", "Status"))
    except ValueError as error:
        raise CrossingsError(f"{path}: header {header} lacks Row, Where or Status") from error
    statuses = {}
    for line in lines[2:]:
        entry = cells(line)
        if len(entry) != len(header):
            raise CrossingsError(f"{path}: garbled line {line!r}")
        statuses[(entry[row_at], entry[where_at])] = entry[status_at]
    return statuses


def read_run(folder, corner, rows):
    """Figure, verdict and netlist of each row at one corner, from one `signoff sim` run."""
    values = read_values(folder / "values.csv")
    statuses = read_statuses(folder / "table.md")
    results = {}
    for row in rows:
        found = [entry for entry in values if entry["row"] == row["name"] and entry["where"] == corner]
        if len(found) != 1:
            raise CrossingsError(f"{folder}: {len(found)} figures of row {row['name']} at {corner}")
        try:
            value = float(found[0]["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CrossingsError(f"{folder}: row {row['name']} at {corner} has no figure ({found[0]['value']!r})")

        status = statuses.get((row["about"], corner), "")
        if status.startswith("met"):
            met = True
        elif status.startswith("missed"):
            met = False
        else:
            raise CrossingsError(f"{folder}: row {row['name']} at {corner} is neither met nor missed ({status!r})")
        results[row["name"]] = (value, met, found[0]["netlist"])
    return results


def collect(config, runs):
    corners, benches, rows = read_config(config)
    results = {}
    for bench in benches:
        bench_rows = [row for row in rows if row["bench"] == bench]
        if not bench_rows:
            continue
        for corner in corners:
            for name, result in read_run(Path(runs) / bench / corner / "spec", corner, bench_rows).items():
                results[(name, corner)] = result
    return corners, rows, results


def drawn_cells(path):
    """Cells that the configuration simulates from their extracted layout."""
    config = generated.load_toml(path, CrossingsError)
    return sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))


def render(config, corners, rows, results, commit):
    drawn = drawn_cells(config)
    if drawn:
        netlists = (f"{', '.join(drawn)} from the extracted layout and the other blocks "
                    "from their schematics")
    else:
        netlists = "every block from its schematic"
    lines = [
        START,
        "",
        f"Generated by ``{COMMAND}`` from {config}, with the blocks",
        f"of commit {commit}, one ``signoff sim`` run per bench and corner, with",
        f"{netlists}. Rerun the target rather than editing this table.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Bench",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in corners]

    misses = []
    for row in rows:
        lines += [f"   * - {row['name']}", f"     - {row['bench']}", f"     - {limit_text(row)}"]
        for corner in corners:
            value, met, _ = results[(row["name"], corner)]
            if met:
                lines.append(f"     - {value:.4g} pass")
            else:
                lines.append(f"     - **{value:.4g} miss**")
                unit = f" {row['unit']}" if row.get("unit") else ""
                misses.append(f"- {row['name']} at {corner}: {value:.4g}{unit} ({limit_text(row)})")

    lines.append("")
    if misses:
        lines += ["Rows missed in this run:", ""] + misses
    else:
        lines.append("No row is missed in this run.")
    lines += ["", END]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("runs", help="print each bench and corner to run, long benches first")
    runs.add_argument("config")
    commit = commands.add_parser("commit", help="print the commit that the runs will simulate")
    commit.add_argument("document", help="the generated document, whose own changes do not count")
    table = commands.add_parser("table", help="write the table into the document")
    table.add_argument("config")
    table.add_argument("runs", help="folder with BENCH/CORNER/spec for each run")
    table.add_argument("document")
    table.add_argument("--commit", help="commit of the runs (default: git's HEAD now)")
    args = parser.parse_args(argv)

    try:
        if args.command == "runs":
            corners, benches, _ = read_config(args.config)
            for bench in benches:
                for corner in corners:
                    print(bench, corner)
            return 0

        if args.command == "commit":
            print(generated.head_commit(args.document, CrossingsError))
            return 0

        corners, rows, results = collect(args.config, args.runs)
        commit = args.commit or generated.head_commit(args.document, CrossingsError)
        document = Path(args.document)
        block = render(args.config, corners, rows, results, commit)
        generated.replace_block(document, START, END, block, CrossingsError)
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    missed = sum(not met for _, met, _ in results.values())
    print(f"crossings: {len(results)} figures, {missed} missed, written to {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
