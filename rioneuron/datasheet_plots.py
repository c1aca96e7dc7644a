"""Plots of the datasheet, drawn from the benches' data in one sign-off run of the neuron."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from rioneuron import measure, post_ota, timing
from rioneuron.measure import MeasureError
from rioneuron.membrane_noise import NoiseError, longest_run, rms_after

CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_CORNERS = ("ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PHASE_STYLES = {"integrate": "-", "hold": "--", "reset": ":"}
SIZE = (6, 3.5)
DPI = 100

SETTLING_ROW_NS = 80
THRESHOLD_ROW_LSB = 1.0
THRESHOLD_STRETCH_LSB = 0.5
MARGIN_UV = 3 * timing.LSB * 1e6
NOISE_CYCLES = np.arange(1, 121)
NOISE_FIGURES = ("cycle_uv", "caz_sample_uv", "caz_run_uv", "carry", "sixteen_uv", "run_uv")
PATTERN_RUN = 95

PLOTS = ("loop_gain.png", "settling.png", "threshold_error.png", "membrane_noise.png")


class PlotError(ValueError):
    """A run whose data cannot make every plot."""


def bench_folder(run, bench, point):
    folder = Path(run) / "spec" / bench / point
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


# data, all read before anything is drawn

def read_loop(run):
    return {corner: post_ota.loop_gains(bench_folder(run, "loop", corner)) for corner in CORNERS}


def read_settle(run):
    records = {}
    for corner in CORNERS:
        t, vmem, starts = post_ota.settle_record(bench_folder(run, "settle", corner))
        steps = []
        for t_start in starts:
            t_final = t_start + post_ota.SETTLE_FINAL
            before, final = measure.sample_at(t, vmem, [t_start - post_ota.STEP_LEAD, t_final])
            settling = measure.settling_time(t, vmem, t_start, post_ota.SETTLE_BAND, t_final)
            steps.append((t - t_start, vmem - before, vmem - final, settling))
        records[corner] = steps
    return records


def read_trim(run):
    samples = {}
    for corner in TRIM_CORNERS:
        trim = Path(run) / "spec" / "trim"
        numbers = sorted(
            int(match.group(1))
            for folder in trim.glob(f"{corner}_sample_*")
            if (match := re.fullmatch(rf"{corner}_sample_(\d+)", folder.name))
        )
        if not numbers:
            raise PlotError(f"{trim}: no mismatch samples at {corner}")
        if numbers != list(range(1, len(numbers) + 1)):
            raise PlotError(f"{trim}: the samples at {corner} are not numbered 1 to {len(numbers)}")
        errors = [
            measure.read_printed(trim / f"{corner}_sample_{n}" / "command.log", ["threshold_error_lsb"])["threshold_error_lsb"]
            for n in numbers
        ]
        samples[corner] = np.array(errors)
    counts = {corner: len(errors) for corner, errors in samples.items()}
    if len(set(counts.values())) != 1:
        raise PlotError(f"unequal sample counts {counts}")
    return samples


def read_noise(run):
    figures = {}
    for corner in CORNERS:
        log = bench_folder(run, "noise", corner) / "post.log"
        printed = measure.read_printed(log, NOISE_FIGURES)

        # the bench prints its own sums, so a change to its formula shows up here
        for cycles, name in ((16, "sixteen_uv"), (PATTERN_RUN, "run_uv")):
            ours = float(rms_after(printed, cycles))
            if abs(ours - printed[name]) > 1e-4 * printed[name]:
                raise PlotError(f"{log}: {name} = {printed[name]:g}, but the sum over {cycles} cycles gives {ours:g}")
        figures[corner] = printed
    return figures


# plots

def corner_handles(plt, corners):
    return [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in corners]


def plot_loop(plt, loops, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner, (freq, gains) in loops.items():
        for name, gain in gains.items():
            style = dict(color=COLOURS[corner], ls=PHASE_STYLES[name], lw=0.9)
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), **style)
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), **style)
    magnitude.axhline(0, color="gray", lw=0.5)
    phase.axhline(-180, color="gray", lw=0.5)
    # Well above unity gain the reset loop's phase falls through a notch, so it is clipped.
    magnitude.set_ylim(-40, None)
    phase.set_ylim(-300, 0)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    styles = [plt.Line2D([], [], color="black", ls=style, lw=0.9, label=name) for name, style in PHASE_STYLES.items()]
    magnitude.legend(handles=corner_handles(plt, loops) + styles, fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_settle(plt, records, path):
    figure, (step, error) = plt.subplots(1, 2, figsize=SIZE)
    band_mv = post_ota.SETTLE_BAND * 1e3
    for corner, steps in records.items():
        worst = max(settling for *_, settling in steps)
        for number, (t, moved, left, _) in enumerate(steps):
            label = f"{corner}, settles in {worst * 1e9:.1f} ns" if number == 0 else None
            style = dict(color=COLOURS[corner], lw=0.8, ls="-" if number == 0 else "--")
            step.plot(t * 1e9, moved * 1e3, label=label, **style)
            error.plot(t * 1e9, left * 1e3, **style)
    for axis in (step, error):
        axis.set_xlim(-10, 150)
        axis.set_xlabel("time from the phi2 edge (ns)")
    error.axhspan(-band_mv, band_mv, color="gray", alpha=0.25, lw=0, label=f"0.1% band, +/-{band_mv:.2f} mV")
    error.axvline(SETTLING_ROW_NS, color="black", lw=0.6, ls=":", label=f"{SETTLING_ROW_NS} ns row")
    error.set_ylim(-3, 3)
    step.set_ylabel("membrane step (mV)")
    error.set_ylabel("distance from the final level (mV)")
    step.legend(fontsize=7, loc="center right", title="up solid, down dashed", title_fontsize=7)
    error.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_trim(plt, samples, path):
    figure, axis = plt.subplots(figsize=SIZE)
    shift = {corner: 0.12 * (2 * index - 1) for index, corner in enumerate(samples)}
    for corner, errors in samples.items():
        numbers = np.arange(1, len(errors) + 1)
        axis.plot(numbers + shift[corner], errors, "o", ms=4, color=COLOURS[corner],
                  label=f"{corner}, {len(errors)} samples")
    for sign in (1, -1):
        axis.axhline(sign * THRESHOLD_ROW_LSB, color="black", lw=0.8,
                     label="row, +/-1 LSB" if sign > 0 else None)
        axis.axhline(sign * THRESHOLD_STRETCH_LSB, color="gray", lw=0.8, ls="--",
                     label="stretch, +/-0.5 LSB" if sign > 0 else None)
    axis.axhline(0, color="gray", lw=0.4)
    count = max(len(errors) for errors in samples.values())
    axis.set_xticks(np.arange(1, count + 1))
    axis.tick_params(axis="x", labelsize=7)
    axis.set_ylim(-1.3, 1.3)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("threshold error after trim (LSB, 4 mV)")
    axis.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_noise(plt, figures, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, printed in figures.items():
        rms = rms_after(printed, NOISE_CYCLES) / 1e3
        longest = longest_run(printed, MARGIN_UV)
        axis.plot(NOISE_CYCLES, rms, color=COLOURS[corner], lw=0.9, label=f"{corner}, rms")
        axis.plot(NOISE_CYCLES, 3 * rms, color=COLOURS[corner], lw=0.9, ls="--",
                  label=f"{corner}, 3 sigma, within 3 LSB for {longest} cycles")
        axis.plot([longest], [3 * float(rms_after(printed, longest)) / 1e3], "o", ms=4, color=COLOURS[corner])
    axis.axhline(MARGIN_UV / 1e3, color="black", lw=0.8, label="pattern's margin, 3 LSB (12 mV)")
    axis.set_xlim(0, NOISE_CYCLES[-1])
    axis.set_ylim(0, None)
    axis.set_xlabel("cycles since the last fire")
    axis.set_ylabel("membrane noise (mV)")
    axis.set_title("Membrane noise since the last fire (estimate from .noise)", fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def draw(run, out):
    loops = read_loop(run)
    records = read_settle(run)
    samples = read_trim(run)
    noise = read_noise(run)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for plot, data, name in zip((plot_loop, plot_settle, plot_trim, plot_noise), (loops, records, samples, noise), PLOTS):
        plot(plt, data, out / name)
        plt.close("all")
    return [out / name for name in PLOTS]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/rioneuron", help="sign-off run folder of the neuron")
    parser.add_argument("out", nargs="?", default="doc", help="folder for the plots")
    args = parser.parse_args(argv)
    try:
        written = draw(args.run, args.out)
    except (PlotError, MeasureError, NoiseError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_plots: {', '.join(str(path) for path in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
