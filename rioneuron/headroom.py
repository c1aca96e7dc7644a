"""Saturation margin of the Ahuja cascode (XMc) and its sink (XMsink), with the
amplifier's inputs at vreset and its output at both ends of the membrane range.

Run by signoff sim on headroom/headroom.toml, which simulates the schematic so
that the devices keep their names. The output is set by sweeping the inverting
input over a few millivolts, as the integrator's loop does."""

import os
import re
import subprocess
import sys
from pathlib import Path

from rioneuron.post_ota import MEMBRANE_HI, MEMBRANE_LO

DEVICE = "@m.xdut.xota.{name}.msky130_fd_pr__nfet_01v8[vdsat]"
FIGURES = ("cascode_low_mv", "cascode_high_mv", "sink_low_mv", "sink_high_mv", "n1_low_v", "n1_high_v")


def deck(header, netlist):
    cascode, sink = DEVICE.format(name="xmc"), DEVICE.format(name="xmsink")
    measures = []
    for name, level in (("low", MEMBRANE_LO), ("high", MEMBRANE_HI)):
        measures += [
            f"meas dc cascode_{name} find cascode when v(out)={level}",
            f"meas dc sink_{name} find sink when v(out)={level}",
            f"meas dc n1_{name}_v find v(xdut.xota.n1) when v(out)={level}",
            f"let cascode_{name}_mv = 1000 * cascode_{name}",
            f"let sink_{name}_mv = 1000 * sink_{name}",
        ]
    echoes = [f'echo "{figure} = $&{figure}"' for figure in FIGURES]
    return "\n".join([
        "* Ahuja cascode headroom",
        f".include {header}",
        f".include {netlist}",
        "vsupply vdd 0 {vdd}",
        "ib vdd ibias 10u",
        "rb vdd ibias 3meg",
        "vinp inp 0 0.6",
        "vinn inn 0 0.6",
        "xdut vdd 0 ibias inp inn out ota_core",
        "cfeedback out 0 1.4p",
        ".control",
        "set num_threads=1",
        "option reltol=1e-6 vntol=1e-9",
        f"save all {cascode} {sink}",
        "dc vinn 0.58 0.62 2u",
        f"let cascode = v(xdut.xota.n1) - v(xdut.xota.xc) - {cascode}",
        f"let sink = v(xdut.xota.xc) - v(xdut.xota.ss) - {sink}",
    ] + measures + echoes + [".endc", ".end"])


def main():
    header, netlist, folder = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        sys.exit("headroom: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    path = Path(folder) / "headroom.sp"
    path.write_text(deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "headroom.log").write_text(result.stdout + result.stderr)
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout, re.MULTILINE) or set(found) != set(FIGURES):
        sys.exit(f"headroom: ngspice failed (exit {result.returncode}); see headroom.log")
    for name in FIGURES:
        print(f"{name} = {float(found[name]):.4g}")


if __name__ == "__main__":
    main()
