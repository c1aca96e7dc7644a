"""Figures of the integrator amplifier benches, from the data their decks write."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from rioneuron import measure
from rioneuron.measure import MeasureError

PHASES = ("integrate", "hold", "reset")

MEMBRANE_LO, MEMBRANE_HI = 0.34, 1.33
MID_LO, MID_HI = 0.6, 1.1

SETTLE_BAND = 0.48e-3
SETTLE_FINAL = 1e-6
STEP_SIZE = 0.48
STEP_LEAD = 2e-9
SLEW_WINDOW = 2e-9
SLEW_SPAN = 40e-9


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}")
    return data[name]


def return_ratio(v_return, v_forward, i_return):
    """Loop gain T from Middlebrook's voltage and current injection at one break.

    v_forward and v_return are the node voltages on the load and driver sides of
    the series source in the voltage run. i_return is the current that flows
    through the series source from the load side into the driver in the run
    where a unit current is injected into the load side.
    """
    t_voltage = -v_return / v_forward
    t_current = i_return / (1 - i_return)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def loop_gains(folder):
    """Frequencies and the return ratio of each phase, from the two injection runs."""
    voltage_path = folder / "loop_voltage.txt"
    current_path = folder / "loop_current.txt"
    voltage = measure.read_wrdata(voltage_path)
    current = measure.read_wrdata(current_path)
    freq = np.real(column(voltage, "frequency", voltage_path))
    other = np.real(column(current, "frequency", current_path))
    if other.shape != freq.shape or not np.allclose(freq, other):
        raise MeasureError("the two injection runs swept different frequencies")

    gains = {}
    for phase in PHASES:
        gains[phase] = return_ratio(
            column(voltage, f"v(out_{phase})", voltage_path),
            column(voltage, f"v(vmem_{phase})", voltage_path),
            column(current, f"i(vprobe_{phase})", current_path),
        )
    return freq, gains


def loop(folder):
    freq, gains = loop_gains(folder)
    figures = {}
    for phase, gain in gains.items():
        pm, gm, f_unity = measure.loop_margins(freq, gain)
        figures[f"pm_{phase}_deg"] = pm
        # with no -180 degree crossing in the sweep there is no gain margin to print
        if math.isfinite(gm):
            figures[f"gm_{phase}_db"] = gm
        figures[f"funity_{phase}_mhz"] = f_unity / 1e6
    return figures


def ota_dc(folder):
    path = folder / "ota_dc.txt"
    data = measure.read_wrdata(path)
    vin = np.real(column(data, "v(inn)", path))
    vout = np.real(column(data, "v(out)", path))
    return {
        "gain_db": measure.dc_gain_over_range(vin, vout, MEMBRANE_LO, MEMBRANE_HI),
        "gain_mid_db": measure.dc_gain_over_range(vin, vout, MID_LO, MID_HI),
    }


def slew_rate(t, v, t_start, rising, window=SLEW_WINDOW, span=SLEW_SPAN):
    """Steepest mean slope over any window of the given length, in the step's direction."""
    grid = np.arange(t_start, t_start + span, window / 20)
    if grid[-1] > t[-1]:
        raise MeasureError("the record ends before the slew span")
    samples = np.interp(grid, t, v)
    slopes = (samples[20:] - samples[:-20]) / window
    return float(slopes.max() if rising else -slopes.min())


def settle_record(folder):
    """Time, membrane and the phi2 edges that start the step up and the step down."""
    path = folder / "settle.txt"
    data = measure.read_wrdata(path)
    t = np.real(column(data, "time", path))
    vmem = np.real(column(data, "v(vmem)", path))
    phi2 = np.real(column(data, "v(phi2)", path))
    vdd = float(np.max(phi2))

    # the first rising phi2 makes the step up, the second the step down
    starts = measure.crossing_times(t, phi2, vdd / 2, rising=True)
    if starts.size != 2:
        raise MeasureError(f"{path}: expected two rising phi2 edges, found {starts.size}")
    return t, vmem, starts


def settle(folder):
    path = folder / "settle.txt"
    t, vmem, starts = settle_record(folder)

    figures = {}
    worst = 0.0
    slowest = math.inf
    for name, sign, t_start in zip(("up", "down"), (1, -1), starts):
        t_final = t_start + SETTLE_FINAL
        # phi2e closes just ahead of phi2, so the level before the step is read earlier
        before, after = measure.sample_at(t, vmem, [t_start - STEP_LEAD, t_final])
        height = after - before
        if sign * height < 0.9 * STEP_SIZE or sign * height > 1.1 * STEP_SIZE:
            raise MeasureError(f"{path}: the {name} step is {height * 1e3:.1f} mV, not {sign * STEP_SIZE * 1e3:.0f} mV")
        settling = measure.settling_time(t, vmem, t_start, SETTLE_BAND, t_final)
        figures[f"settle_{name}_ns"] = settling * 1e9
        figures[f"step_{name}_mv"] = height * 1e3
        worst = max(worst, settling)
        slowest = min(slowest, slew_rate(t, vmem, t_start, sign > 0))
    figures["settle_ns"] = worst * 1e9
    figures["slew_vus"] = slowest / 1e6
    return figures


BENCHES = {"loop": loop, "ota_dc": ota_dc, "settle": settle}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if not args.run:
        parser.error("give the run folder or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.run))
    except MeasureError as error:
        print(f"post_ota {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
