import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rioneuron import post_ota
from rioneuron.measure import MeasureError


def write_wrdata(path, columns):
    """Write columns the way ngspice's wrdata does, a complex one as two columns under one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# loop gain

def two_pole(freq, gain, p1, p2):
    s = 1j * freq
    return gain / ((1 + s / p1) * (1 + s / p2))


def injection_runs(forward, z_out, z_load):
    """Node voltages and probe current of both runs for an amplifier with output
    impedance z_out, whose open-circuit output is -forward times the load voltage."""
    v_load = 1 / (1 + forward + z_out / z_load)
    v_driver = v_load - 1
    i_return = (1 + forward) * z_load / (z_out + (1 + forward) * z_load)
    return v_driver, v_load, i_return


def test_return_ratio_takes_out_both_loadings():
    freq = np.logspace(3, 10, 200)
    forward = two_pole(freq, 3000, 2e4, 80e6)
    z_out = 20e3 / (1 + 1j * freq / 1e8)
    z_load = 1 / (2j * np.pi * freq * 1.5e-12) + 300
    v_driver, v_load, i_return = injection_runs(forward, z_out, z_load)
    expected = forward * z_load / (z_load + z_out)
    got = post_ota.return_ratio(v_driver, v_load, i_return)
    assert np.allclose(got, expected, rtol=1e-9)


def write_loop(folder, gains):
    freq = np.logspace(3, 10, 2801)
    voltage, current = {"frequency": freq}, {"frequency": freq}
    z_out = 5e3 + 0 * freq
    z_load = 1 / (2j * np.pi * freq * 1e-12)
    for phase, (gain, p1, p2) in gains.items():
        forward = two_pole(freq, gain, p1, p2)
        # scale the amplifier so that the loaded loop gain is the two-pole one
        forward = forward * (z_load + z_out) / z_load
        v_driver, v_load, i_return = injection_runs(forward, z_out, z_load)
        voltage[f"v(out_{phase})"] = v_driver
        voltage[f"v(vmem_{phase})"] = v_load
        current[f"i(vprobe_{phase})"] = i_return
    write_wrdata(folder / "loop_voltage.txt", voltage)
    write_wrdata(folder / "loop_current.txt", current)


def two_pole_margin(gain, p1, p2):
    f1 = brentq(lambda f: abs(two_pole(f, gain, p1, p2)) - 1, p1, 1e12)
    return 180 + math.degrees(np.angle(two_pole(f1, gain, p1, p2)))


def test_loop_margins_per_phase(tmp_path):
    gains = {"integrate": (2000, 1e4, 60e6), "hold": (3000, 1e4, 30e6), "reset": (5000, 1e4, 90e6)}
    write_loop(tmp_path, gains)
    expected = {phase: two_pole_margin(*gain) for phase, gain in gains.items()}
    # margins far enough apart that a swapped phase shows
    assert min(abs(a - b) for a in expected.values() for b in expected.values() if a != b) > 5
    figures = post_ota.loop(tmp_path)
    for phase in gains:
        assert figures[f"pm_{phase}_deg"] == pytest.approx(expected[phase], abs=0.2)
        assert f"gm_{phase}_db" not in figures


def test_loop_refuses_a_missing_phase(tmp_path):
    write_loop(tmp_path, {"integrate": (2000, 1e4, 60e6), "hold": (3000, 1e4, 30e6)})
    with pytest.raises(MeasureError):
        post_ota.loop(tmp_path)


# DC gain

def transfer(slopes, breaks=(0.45, 1.25)):
    """Input and output of an amplifier whose gain is slopes[0] below the first
    output level in breaks, slopes[1] between them and slopes[2] above."""
    vout = np.linspace(0.2, 1.5, 13001)
    gain = np.select([vout < breaks[0], vout > breaks[1]], [slopes[0], slopes[2]], slopes[1])
    step = np.diff(vout) / (0.5 * (gain[1:] + gain[:-1]))
    vin = 0.6 - np.concatenate([[0.0], np.cumsum(step)])
    # the output falls as the inverting input rises
    return vin[::-1], vout[::-1]


@pytest.mark.parametrize("slopes, worst", [((1000, 3000, 1500), 1000), ((1500, 3000, 1000), 1000), ((2500, 2000, 4000), 2000)])
def test_dc_gain_is_the_worst_slope_in_the_range(tmp_path, slopes, worst):
    vin, vout = transfer(slopes)
    write_wrdata(tmp_path / "ota_dc.txt", {"v(inn)": vin, "v(out)": vout})
    figures = post_ota.ota_dc(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(worst), abs=0.05)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(slopes[1]), abs=0.05)


def test_dc_gain_refuses_a_sweep_short_of_the_range(tmp_path):
    vin, vout = transfer((1000, 3000, 1500))
    inside = vout > 0.5
    write_wrdata(tmp_path / "ota_dc.txt", {"v(inn)": vin[inside], "v(out)": vout[inside]})
    with pytest.raises(MeasureError):
        post_ota.ota_dc(tmp_path)


# settling and slew

def step_record(tau_up, tau_down, slew=None, vdd=1.8):
    t = np.arange(0, 2.4e-6, 0.05e-9)
    starts = (102.55e-9, 1252.55e-9)
    phi2 = np.zeros_like(t)
    for start in starts:
        phi2 += np.clip((t - start + 0.25e-9) / 0.5e-9, 0, 1) * vdd * (t < start + 1.05e-6)
    vmem = np.full_like(t, 0.6)
    for start, tau, height in zip(starts, (tau_up, tau_down), (0.48, -0.48)):
        after = t - start
        response = height * (1 - np.exp(-np.maximum(after, 0) / tau))
        if slew is not None:
            response = np.sign(height) * np.minimum(np.abs(response), slew * np.maximum(after, 0))
        vmem += np.where(after > 0, response, 0)
    return t, vmem, phi2


@pytest.mark.parametrize("tau_up, tau_down", [(6e-9, 9e-9), (9e-9, 6e-9)])
def test_settle_takes_the_slower_step(tmp_path, tau_up, tau_down):
    t, vmem, phi2 = step_record(tau_up, tau_down)
    write_wrdata(tmp_path / "settle.txt", {"time": t, "v(vmem)": vmem, "v(phi2)": phi2})
    figures = post_ota.settle(tmp_path)
    expected = max(tau_up, tau_down) * math.log(0.48 / 0.48e-3)
    assert figures["settle_ns"] == pytest.approx(expected * 1e9, rel=0.01)
    assert figures["step_up_mv"] == pytest.approx(480, abs=0.5)
    assert figures["step_down_mv"] == pytest.approx(-480, abs=0.5)


@pytest.mark.parametrize("slews", [(40e6, 80e6), (80e6, 40e6)])
def test_slew_takes_the_slower_direction(slews):
    t, vmem_up, _ = step_record(4e-9, 4e-9, slew=slews[0])
    _, vmem_down, _ = step_record(4e-9, 4e-9, slew=slews[1])
    up = post_ota.slew_rate(t, vmem_up, 102.55e-9, rising=True)
    down = post_ota.slew_rate(t, vmem_down, 1252.55e-9, rising=False)
    assert up == pytest.approx(slews[0], rel=0.01)
    assert down == pytest.approx(slews[1], rel=0.01)


def test_settle_refuses_a_step_of_the_wrong_size(tmp_path):
    t, vmem, phi2 = step_record(6e-9, 6e-9)
    vmem = 0.6 + (vmem - 0.6) / 2
    write_wrdata(tmp_path / "settle.txt", {"time": t, "v(vmem)": vmem, "v(phi2)": phi2})
    with pytest.raises(MeasureError):
        post_ota.settle(tmp_path)


# command line

ROOT = Path(__file__).resolve().parents[1]


def run_post(bench, folder):
    command = [sys.executable, "-m", "rioneuron.post_ota", bench, str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("bench", ["loop", "ota_dc", "settle"])
def test_missing_data_fails(tmp_path, bench):
    done = run_post(bench, tmp_path)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_garbled_data_fails(tmp_path):
    (tmp_path / "ota_dc.txt").write_text("v(inn) v(out)\n0.6 0.85\n0.6001 garbage\n")
    done = run_post("ota_dc", tmp_path)
    assert done.returncode != 0


def test_figures_are_printed(tmp_path):
    vin = np.linspace(0.598, 0.602, 4001)
    write_wrdata(tmp_path / "ota_dc.txt", {"v(inn)": vin, "v(out)": 0.85 - 2000 * (vin - 0.6)})
    done = run_post("ota_dc", tmp_path)
    assert done.returncode == 0
    assert "gain_db = 66.02" in done.stdout
