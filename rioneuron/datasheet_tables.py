"""Results tables and plots of the datasheet, written from one sign-off run of the neuron."""

import argparse
import csv
import math
import re
import statistics
import sys
import textwrap
from pathlib import Path

from rioneuron import generated, measure, timing
from rioneuron.datasheet_plots import PLOTS
from rioneuron.membrane_noise import NoiseError, longest_run, rms_after

START = ".. generated datasheet results: start"
END = ".. generated datasheet results: end"
COMMAND = "make datasheet"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

NETLISTS = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}

# Benches whose figure is not a transistor simulation, whatever values.csv says of their netlist
SOURCES = {"logic": "RTL and model (built-in defaults)", "logic_reset": "RTL", "flow": "routed layout"}

# Benches that no SPICE corner bears on, and where their figure comes from instead
CORNERLESS = {"flow": "slow and fast Liberty", "logic": "no corner", "logic_reset": "no corner"}

MARGIN_UV = 3 * timing.LSB * 1e6
PATTERN_RUN = 95

SAMPLE = re.compile(r"(?P<corner>\S+) sample (?P<number>\d+)")
STATISTIC = re.compile(r"(?P<corner>[^,\s]+), (?P<statistic>\w+) of (?P<count>\d+) samples")


class TableError(ValueError):
    """A run or configuration that cannot be tabled."""


# configuration

def read_config(path, included=False):
    """Corners, benches, rows and drawn cells of a configuration and the files it includes.

    Rows from an included file are the specification's (the locked limits), the
    others the project's own. Included paths are relative to the project's root,
    as signoff takes them, so this runs from there.
    """
    data = generated.load_toml(path, TableError)
    config = {"corners": [], "benches": {}, "rows": [], "drawn": []}
    names = data.get("include", [])
    for name in [names] if isinstance(names, str) else names:
        inner = read_config(Path(name), included=True)
        for key in ("corners", "rows", "drawn"):
            config[key] += inner[key]
        config["benches"].update(inner["benches"])

    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    config["drawn"] += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise TableError(f"{path}: a row without a name or figure")
        config["rows"].append(dict(spec, bench=spec["figure"].split(".")[0], locked=included))

    if not included:
        if not config["corners"] or not config["rows"]:
            raise TableError(f"{path}: no corners or no rows")
        config["rows"].sort(key=lambda row: not row["locked"])
    return config


def row_corners(row, config):
    return row.get("corners", config["corners"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) if parts else "none, reported"
    return text + " (stretch)" if row.get("stretch") else text


def within(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def margin(row, value):
    """Distance inside the limits, or the size of a figure that has none."""
    if "min" not in row and "max" not in row:
        return -abs(value)
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


# values

def read_values(path, config):
    """Figures of each row: plain ones by corner, samples by corner and number, statistics by corner."""
    rows = {row["name"]: row for row in config["rows"]}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: not a values table (header {lines[0] if lines else None})")

    figures = {name: {"plain": {}, "samples": {}, "statistic": {}, "netlists": set()} for name in rows}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}, line {number}: {len(line)} fields, not {len(COLUMNS)}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise TableError(f"{path}, line {number}: row {name!r} is not in the configuration")
        row = rows[name]
        if unit != row.get("unit", ""):
            raise TableError(f"{path}, line {number}: unit {unit!r}, but row {name} is in {row.get('unit', '')!r}")
        if netlist not in NETLISTS:
            raise TableError(f"{path}, line {number}: unknown netlist {netlist!r}")

        # an empty value is a row that the run did not measure
        if text == "":
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: {name} at {where} has no figure ({text!r})")

        entry = figures[name]
        entry["netlists"].add(NETLISTS[netlist])
        sample = SAMPLE.fullmatch(where)
        statistic = STATISTIC.fullmatch(where)
        if sample:
            kind, corner = "samples", sample["corner"]
            bucket, key, stored = entry["samples"].setdefault(corner, {}), int(sample["number"]), value
        elif statistic:
            if int(statistic["count"]) != row.get("samples"):
                raise TableError(f"{path}, line {number}: {name} at {where!r}, but the row has {row.get('samples')} samples")
            kind, corner = "statistic", statistic["corner"]
            bucket, key, stored = entry["statistic"], corner, (statistic["statistic"], int(statistic["count"]), value)
        else:
            kind, corner = "plain", where
            bucket, key, stored = entry["plain"], corner, value

        expected = "plain" if "samples" not in row else "statistic" if "statistic" in row else "samples"
        if kind != expected:
            raise TableError(f"{path}, line {number}: {name} at {where!r} is not a {expected} figure")
        if corner not in row_corners(row, config):
            raise TableError(f"{path}, line {number}: {name} at {where!r}, which is not one of its corners")
        if key in bucket:
            raise TableError(f"{path}, line {number}: {name} at {where!r} given twice")
        bucket[key] = stored

    for name, entry in figures.items():
        for corner, samples in entry["samples"].items():
            count = rows[name]["samples"]
            if sorted(samples) != list(range(1, count + 1)):
                raise TableError(f"{path}: row {name} has samples {sorted(samples)} at {corner}, not 1 to {count}")
    return figures


def measured_value(row, entry, corner):
    """(value, note) at one corner of a row, or None where the run has no figure."""
    if corner in entry["plain"]:
        return entry["plain"][corner], ""
    if corner in entry["statistic"]:
        statistic, count, value = entry["statistic"][corner]
        return value, f" ({statistic} of {count})"
    if corner in entry["samples"]:
        samples = entry["samples"][corner]
        worst = min(samples.values(), key=lambda value: margin(row, value))
        return worst, f" (worst of {len(samples)})"
    return None


def source(row, entry):
    if row["bench"] in SOURCES:
        return SOURCES[row["bench"]]
    netlists = ", ".join(sorted(entry["netlists"]))
    if row["bench"] == "model":
        # the model bench scores the model against a transistor run of the same pattern
        return f"model against {netlists}" if netlists else "model"
    return netlists


def fmt(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell(row, entry, corner, config):
    if corner not in row_corners(row, config):
        return "no SPICE corner" if row["bench"] in CORNERLESS else "not run"
    found = measured_value(row, entry, corner)
    if found is None:
        return "not measured"
    value, note = found
    if row["bench"] in CORNERLESS:
        note = f" ({CORNERLESS[row['bench']]})"
    if not within(row, value):
        return f"**{fmt(value)} miss**{note}"
    return f"{fmt(value)}{note}"


# per-sample figures printed by a bench

def sample_figure(run, row, corner, number):
    folder = Path(run) / "spec" / row["bench"] / f"{corner}_sample_{number}"
    name = row["figure"].split(".", 1)[1]
    for log in ("command.log", "post.log", "run.log"):
        path = folder / log
        if path.is_file():
            try:
                return measure.read_printed(path, [name])[name]
            except measure.MeasureError:
                continue
    raise TableError(f"{folder}: no log prints {name}")


def statistic_samples(run, row, entry, corner):
    statistic, count, value = entry["statistic"][corner]
    samples = [sample_figure(run, row, corner, number) for number in range(1, count + 1)]
    if statistic == "sigma":
        ours = statistics.stdev(samples)
    elif statistic == "mean":
        ours = statistics.fmean(samples)
    else:
        raise TableError(f"row {row['name']}: cannot check a {statistic} of samples")
    if abs(ours - value) > 1e-6 * max(abs(value), 1e-12):
        raise TableError(f"row {row['name']} at {corner}: {statistic} {value:g} in values.csv, {ours:g} from the samples' logs")
    return dict(enumerate(samples, start=1))


# tables

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for entries in [header] + body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines + [""]


def row_title(row):
    return f"{row.get('about', row['name'])} (``{row['name']}``)"


def row_table(config, figures, locked):
    header = ["Row", "Limit"] + config["corners"] + ["Unit", "Netlist"]
    body = []
    for row in config["rows"]:
        if row["locked"] != locked:
            continue
        entry = figures[row["name"]]
        body.append([row_title(row), limit_text(row)]
                    + [cell(row, entry, corner, config) for corner in config["corners"]]
                    + [row.get("unit", ""), source(row, entry) or "not measured"])
    if not body:
        return []
    return list_table(header, body, [34, 14] + [10] * len(config["corners"]) + [6, 10])


def sample_table(run, config, figures):
    header = ["Row", "Corner", "Limit", "Samples", "Worst", "Least", "Greatest", "Unit"]
    body = []
    for row in config["rows"]:
        if "samples" not in row:
            continue
        entry = figures[row["name"]]
        for corner in row_corners(row, config):
            if corner in entry["samples"]:
                samples = entry["samples"][corner]
            elif corner in entry["statistic"]:
                samples = statistic_samples(run, row, entry, corner)
            else:
                body.append([row_title(row), corner, limit_text(row), "not measured", "", "", "", row.get("unit", "")])
                continue
            worst = min(samples, key=lambda number: margin(row, samples[number]))
            value = samples[worst]
            worst_text = f"{fmt(value)} (sample {worst})" if within(row, value) else f"**{fmt(value)} miss** (sample {worst})"
            body.append([row_title(row), corner, limit_text(row), str(len(samples)), worst_text,
                         fmt(min(samples.values())), fmt(max(samples.values())), row.get("unit", "")])
    if not body:
        raise TableError("no row has mismatch samples")
    return list_table(header, body, [30, 8, 14, 8, 14, 8, 8, 6])


def figure_of(config, figures, figure, corner):
    rows = [row for row in config["rows"] if row["figure"] == figure]
    if not rows:
        raise TableError(f"no row reads {figure}")
    for row in rows:
        found = measured_value(row, figures[row["name"]], corner)
        if found is not None:
            return found[0], row
    raise TableError(f"the run has no {figure} at {corner}")


def noise_table(config, figures):
    header = ["Figure (estimate from .noise)"] + config["corners"] + ["Unit"]
    lines = {key: [] for key in ("carry", "cycle", "caz", "caz_run", "sixteen", "run", "longest")}
    netlists = set()
    for corner in config["corners"]:
        cycle, cycle_row = figure_of(config, figures, "noise.cycle_uv", corner)
        caz, caz_row = figure_of(config, figures, "noise.caz_sample_uv", corner)
        caz_run, _ = figure_of(config, figures, "noise.caz_run_uv", corner)
        carry, _ = figure_of(config, figures, "noise.carry", corner)
        noise = {"cycle_uv": cycle, "caz_sample_uv": caz, "caz_run_uv": caz_run, "carry": carry}
        sixteen = float(rms_after(noise, 16))

        # the bench's own 16-cycle sum must agree with ours
        printed, _ = figure_of(config, figures, "noise.sixteen_uv", corner)
        if abs(printed - sixteen) > 1e-4 * printed:
            raise TableError(f"noise at {corner}: the bench's 16-cycle sum is {printed:g} uV, ours {sixteen:g} uV")

        lines["carry"].append(f"{carry:.3f}")
        lines["cycle"].append(fmt(cycle))
        lines["caz"].append(fmt(caz))
        lines["caz_run"].append(fmt(caz_run))
        lines["sixteen"].append(fmt(sixteen))
        lines["run"].append(fmt(float(rms_after(noise, PATTERN_RUN))))
        lines["longest"].append(str(longest_run(noise, MARGIN_UV)))
        netlists |= figures[cycle_row["name"]]["netlists"] | figures[caz_row["name"]]["netlists"]

    body = [
        ["Carry of X onto Cf, C_X/Cf, simulated (carry)"] + lines["carry"] + [""],
        ["Noise that X carries onto the membrane in every cycle, rms (cycle_uv)"] + lines["cycle"] + ["uV"],
        ["Amplifier noise frozen on Caz when the reset opens, as storage leaves it after 16 cycles, rms (caz_sample_uv)"] + lines["caz"] + ["uV"],
        ["The same after 95 cycles, rms (caz_run_uv)"] + lines["caz_run"] + ["uV"],
        ["Membrane noise 16 cycles after a fire, rms"] + lines["sixteen"] + ["uV"],
        [f"Membrane noise {PATTERN_RUN} cycles after a fire, rms"] + lines["run"] + ["uV"],
        ["Longest fire-free run whose 3-sigma noise stays within 3 LSB (12 mV)"] + lines["longest"] + ["cycles"],
    ]
    return list_table(header, body, [44] + [10] * len(config["corners"]) + [8]), ", ".join(sorted(netlists))


def paragraph(text, indent=""):
    # keep each inline literal on one line
    glued = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), text)
    lines = textwrap.wrap(glued, width=79, initial_indent=indent, subsequent_indent=indent,
                          break_on_hyphens=False)
    return [line.replace("\0", " ") for line in lines] + [""]


def series(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def figure_block(name, caption):
    return [f".. figure:: {name}", "   :width: 90%", ""] + paragraph(caption, indent="   ")


def render(run, config, figures, commit):
    corners = series(config["corners"])
    drawn = series(config["drawn"]) if config["drawn"] else "no block"
    run_name = generated.run_name(run)

    def netlist(bench):
        words = set()
        for row in config["rows"]:
            if row["bench"] == bench:
                words |= figures[row["name"]]["netlists"]
        if not words:
            raise TableError(f"the run has no figure of the {bench} bench")
        return ", ".join(sorted(words))

    lines = [START, ""]
    lines += paragraph(
        f"Generated by ``{COMMAND}`` (``python3 -m rioneuron.datasheet_tables`` and "
        "``python3 -m rioneuron.datasheet_plots``) from the sign-off run that ``make test`` "
        f"left in {run_name}, on commit {commit}. Rerun the target on a new run rather than "
        "editing this part."
    )
    lines += paragraph(
        f"Corners: {corners}. The netlist column says what was simulated. Extracted means that "
        f"every listed block in the bench came from its extracted layout (drawn: {drawn}). The "
        "integrator's capacitors and switches around the amplifier in the loop, settle and noise "
        "benches are no listed block and are always netlist. Schematic means that at least one "
        "undrawn block came from its schematic with estimated wire loads, while the drawn blocks "
        "stayed extracted. Model means the real-number model. A row that the run did not measure "
        "reads not measured, a corner that a row does not cover reads not run, and a figure "
        "outside its limit is printed in bold."
    )
    lines += ["Specification's rows", "~~~~~~~~~~~~~~~~~~~~", ""]
    specification = row_table(config, figures, locked=True)
    if not specification:
        raise TableError("the configuration includes none of the specification's rows")
    lines += specification
    lines += ["Mismatch samples", "~~~~~~~~~~~~~~~~", ""]
    lines += paragraph(
        "Each sample is one fixed-seed mismatch draw of the whole neuron, trimmed by the start-up "
        "search and then measured. Worst is the sample closest to a limit, or the largest figure "
        "of a row that has none. The rows of a statistic (the offset before trim) list the "
        "figure of each sample, and the statistic itself is in the table above."
    )
    lines += sample_table(run, config, figures)

    table, noise_netlist = noise_table(config, figures)
    lines += ["Membrane noise", "~~~~~~~~~~~~~~", ""]
    lines += paragraph(
        f"Estimates from .noise (noise bench, {noise_netlist}). The sums after 16 and "
        f"{PATTERN_RUN} cycles add the per-cycle noise in quadrature and the carry times the Caz "
        "sample, weighted for that run, linearly in every cycle."
    )
    lines += table

    own = row_table(config, figures, locked=False)
    if own:
        lines += ["The project's own rows", "~~~~~~~~~~~~~~~~~~~~~~", ""]
        lines += paragraph("Budgets and timing rows that the design sets itself beside the specification's.")
        lines += own

    lines += ["Plots", "~~~~~", ""]
    lines += figure_block(PLOTS[0], (
        f"Loop gain of the integrator in the integrate, hold and reset phases at {corners}, from "
        f"Middlebrook's injection in the loop bench of the ``make test`` run above ({netlist('loop')})."
    ))
    lines += figure_block(PLOTS[1], (
        f"The 480 mV membrane step up and down at {corners}, with the 0.1% band (0.48 mV), from "
        f"the settle bench of the run above ({netlist('settle')}). Time runs from the 50% point "
        "of phi2."
    ))
    trim_rows = [row for row in config["rows"] if row["figure"] == "trim.threshold_error_lsb"]
    trim_corners = series(row_corners(trim_rows[0], config)) if trim_rows else "its corners"
    lines += figure_block(PLOTS[2], (
        f"Threshold error after the start-up trim for every mismatch sample at {trim_corners}, "
        f"from the trim bench of the ``make test`` run above ({netlist('trim')}). The row asks for 1 LSB either "
        "way and the stretch row for half of that."
    ))
    lines += figure_block(PLOTS[3], (
        "Membrane noise against the cycles since the last fire, estimate from .noise, summed from "
        f"the noise bench's figures at {corners} in the ``make test`` run above ({netlist('noise')}). The dots "
        "mark the longest fire-free run whose 3-sigma noise fits the pattern's 3 LSB margin."
    ))
    lines += [END]
    return "\n".join(lines) + "\n"


def write(run, document, config_path, commit=None):
    config = read_config(config_path)
    figures = read_values(Path(run) / "spec" / "values.csv", config)
    # the datasheet and its plots are this command's output, so their changes do not count
    block = render(run, config, figures, commit or generated.head_commit("doc", TableError))
    generated.replace_block(document, START, END, block, TableError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder of the neuron (build/signoff/rioneuron)")
    parser.add_argument("document", help="the datasheet, with its generated markers")
    parser.add_argument("--commit", help="commit of the run (default: git's HEAD now)")
    parser.add_argument("--config", default="signoff/rioneuron.toml", help="the configuration that the run judged")
    args = parser.parse_args(argv)
    try:
        write(args.run, args.document, args.config, args.commit)
    except (TableError, NoiseError, measure.MeasureError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: results of {args.run} written to {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
