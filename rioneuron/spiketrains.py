"""Long spike trains on the neuron model alone, against the ideal neuron.

Seeded random patterns keep every ideal compare at least 3 LSB from threshold,
as the bench patterns do, and plan fire-free runs of 1 to MAX_RUN cycles. The
model runs with each corner's parameters from a model bench run and the membrane
noise of that corner's noise bench run, and each fire-free run of the ideal
neuron is checked for a fire of the model that differs.

python3 -m rioneuron.spiketrains RUN_FOLDER doc/spiketrains.rst --commit HASH
"""

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from rioneuron import generated, timing
from rioneuron.measure import ideal_neuron
from rioneuron.model_bench import ROOT, RTL, read_trace, write_stimulus
from rioneuron.pattern import HIGH_LSB, LOW_LSB, MARGIN_LSB, SYNAPSES, make_weights

START = ".. generated spike-train table: start"
END = ".. generated spike-train table: end"
COMMAND = "make spiketrains"
CORNERS = ("tt", "ss_cold", "ff_hot")
CYCLES = 1_000_000
BLOCK = 100_000             # cycles a weight set, one model run each
MAX_RUN = 200
BIN = 20
NOISE_NAMES = ("caz_run_uv", "cycle_uv", "carry")


class TrainError(ValueError):
    """A spike-train run that cannot be made or read."""


def vectors():
    codes = np.arange(2 ** SYNAPSES)
    return (codes[:, None] >> np.arange(SYNAPSES)) & 1


def make_train(rng, weights, cycles, theta=timing.THETA, max_run=MAX_RUN):
    """Spike vectors whose ideal membrane stays within LOW_LSB and theta - 3 LSB
    during each planned fire-free run and ends it at theta + 3 LSB or more."""
    options = vectors()
    sums = options @ np.asarray(weights)
    low, high = LOW_LSB + 1, HIGH_LSB
    rows = np.zeros((cycles, SYNAPSES), dtype=np.int8)
    membrane, length, step = 0.0, int(rng.integers(1, max_run + 1)), 0
    for k in range(cycles):
        base = 0.0 if step == 0 else membrane
        values = base + sums
        end = (values >= theta + MARGIN_LSB) & (values <= high)
        below = (values >= low) & (values <= theta - MARGIN_LSB)
        if step == length - 1 and end.any():
            allowed = end
        elif below.any():
            allowed = below
        else:
            raise TrainError(f"cycle {k}: no spike vector keeps the membrane in range")
        choice = rng.choice(np.flatnonzero(allowed))
        rows[k] = options[choice]
        membrane = float(values[choice])
        if allowed is end:
            step, length = 0, int(rng.integers(1, max_run + 1))
        else:
            step += 1
    return rows


def read_noise(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TrainError(f"cannot read {path}: {error}") from error
    figures = {}
    for name in NOISE_NAMES:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise TrainError(f"{path}: no {name}")
        figures[name] = float(match.group(1))
    return figures


def read_parameters(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TrainError(f"cannot read {path}: {error}") from error
    params = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TrainError(f"{path}: unparsed line: {line}")
        params[fields[0]] = float(fields[1])
    if "reset_level" not in params or "gain_pos_3" not in params:
        raise TrainError(f"{path}: not a model parameter file")
    return params


def compile_model(folder):
    binary = folder / "model_run.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in RTL],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TrainError(f"iverilog failed: {result.stderr.strip()[:500]}")
    return binary


def run_block(binary, folder, params, noise, seed, weights, spikes):
    """One model run; returns the model's registered fires, one per cycle."""
    values = dict(params)
    if noise:
        values.update(noise_reset=noise["caz_run_uv"] * 1e-6, noise_cycle=noise["cycle_uv"] * 1e-6,
                      noise_carry=noise["carry"], noise_seed=seed)
    params_path, stimulus, trace = folder / "params.txt", folder / "stimulus.txt", folder / "trace.txt"
    params_path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    write_stimulus(stimulus, weights, spikes)
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+stimulus={stimulus}",
                             f"+trace={trace}", f"+first={timing.ready_edge()}", f"+vth={timing.vth():.6f}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout + result.stderr, re.IGNORECASE):
        raise TrainError(f"the model run failed: {(result.stdout + result.stderr)[-500:]}")
    rows = read_trace(trace)
    if len(rows) != len(spikes) + 1:
        raise TrainError(f"{len(rows)} model compares for {len(spikes)} cycles")
    return np.array([row[2] for row in rows[1:]], dtype=bool)


def tally(ideal, model, max_run=MAX_RUN, width=BIN):
    """Fire-free runs of the ideal neuron by length, and those in which the model
    fires otherwise. A run counts only if the model also fired where it starts,
    so one miss is not counted again in the runs that follow it."""
    ideal = np.asarray(ideal, dtype=bool)
    model = np.asarray(model, dtype=bool)
    edges = list(range(0, max_run + width, width))
    counts = {lo: [0, 0] for lo in edges[:-1]}
    skipped, last, in_step = 0, 0, True
    for k in np.flatnonzero(ideal):
        length = int(k - last)
        wrong = bool(np.any(model[last + 1:k + 1] != ideal[last + 1:k + 1]))
        if not in_step:
            skipped += 1
        elif 0 < length <= max_run:
            bucket = counts[((length - 1) // width) * width]
            bucket[0] += 1
            bucket[1] += int(wrong)
        in_step = bool(model[k])
        last = int(k)
    table = [(lo + 1, lo + width, runs, wrong) for lo, (runs, wrong) in counts.items()]
    return table, skipped


def corner_runs(run_folder, corner, seed, cycles, work):
    params = read_parameters(Path(run_folder) / "spec" / "model" / corner / "model_params.txt")
    noise = read_noise(Path(run_folder) / "spec" / "noise" / corner / "post.log")
    binary = compile_model(work)
    rng = np.random.default_rng(seed)
    results = {"noise": [], "noiseless": []}
    for block in range(0, cycles, BLOCK):
        weights = make_weights(rng)
        spikes = make_train(rng, weights, min(BLOCK, cycles - block))
        ideal, _ = ideal_neuron(weights, spikes, timing.THETA)
        for case, with_noise in (("noise", True), ("noiseless", False)):
            fires = run_block(binary, work, params, noise if with_noise else None, seed + block, weights, spikes)
            results[case].append(tally(ideal, fires))
    merged = {}
    for case, parts in results.items():
        rows = [list(row) for row in parts[0][0]]
        for table, _ in parts[1:]:
            for row, more in zip(rows, table):
                row[2] += more[2]
                row[3] += more[3]
        merged[case] = ([tuple(row) for row in rows], sum(skipped for _, skipped in parts))
    return merged, noise


def table_text(results, commit, run_folder, cycles, seed):
    shown = generated.run_name(run_folder)
    lines = [
        START,
        f".. Generated by `{COMMAND}` (rioneuron.spiketrains); edit the generator, not this table.",
        "",
        f"Model runs of {cycles:,} cycles a corner (seed {seed}), with the parameters of each corner's",
        f"model bench and the noise of its noise bench, both from the run folder {shown}",
        f"of commit {commit}. A fire-free run of the ideal neuron counts as differing when the",
        "model fires otherwise at any of its compares, the firing one included.",
        "",
    ]
    for corner, (tables, noise) in results.items():
        lines += [
            f"{corner} (reset sample {noise['caz_run_uv']:.1f} uV, per-cycle {noise['cycle_uv']:.1f} uV rms, carry {noise['carry']:.3f},"
            " estimates from .noise)",
            "",
            "=================  ==========  ========================  ========================",
            "Fire-free run      Runs        Differing, noise          Differing, noiseless",
            "=================  ==========  ========================  ========================",
        ]
        (noisy, noisy_skipped), (clean, clean_skipped) = tables["noise"], tables["noiseless"]
        for (lo, hi, runs, wrong), (_, _, clean_runs, clean_wrong) in zip(noisy, clean):
            noisy_text = f"{wrong} of {runs}" + (f" ({wrong / runs:.1e})" if runs else "")
            clean_text = f"{clean_wrong} of {clean_runs}"
            lines.append(f"{f'{lo} to {hi} cycles':<17}  {runs:<10}  {noisy_text:<24}  {clean_text:<24}")
        lines += [
            "=================  ==========  ========================  ========================",
            "",
            f"Runs left out because the model was still out of step from an earlier miss: {noisy_skipped} with"
            f" noise, {clean_skipped} without.",
            "",
        ]
    lines.append(END)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff run folder with spec/model and spec/noise")
    parser.add_argument("doc", type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--seed", type=int, default=2027)
    args = parser.parse_args()
    results = {}
    try:
        for corner in CORNERS:
            with tempfile.TemporaryDirectory() as work:
                results[corner] = corner_runs(args.run, corner, args.seed, args.cycles, Path(work))
            print(f"{corner}: done", flush=True)
        block = table_text(results, args.commit, args.run, args.cycles, args.seed)
        generated.replace_block(args.doc, START, END, block, TrainError)
    except TrainError as error:
        sys.exit(f"spiketrains: {error}")


if __name__ == "__main__":
    main()
