"""Model bench: the neuron model's parameters from block simulations, then the
100-cycle pattern on the model and on the whole transistor neuron.

signoff runs this once per corner with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
characterisation deck drives the analog part without its controller
(benches/core_fixture.spice) through the sequence of rioneuron.blocksim and bisects
vth at the reset level for the comparator's trip point. The pattern deck is the
whole neuron with its controller. Both run at once. The parameters go to
model_params.txt, and Icarus runs the controller and rtl/neuron_model.sv on the
same pattern. max_error_lsb is the largest difference of the two membranes over
the pattern's compare instants.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rioneuron import blocksim, measure, model_extract, timing
from rioneuron.measure import MeasureError
from rioneuron.pattern import CASES, read_text
from rioneuron.pattern_check import compare_instants
from rioneuron.trim_bench import ROOT, cell_files, flatten

PATTERN = CASES / "pattern_100.txt"
PATTERN_SOURCES = CASES / "pattern_100.sp"
VRESET = timing.VRESET
TRIP_WINDOW = 32e-3         # trip searched over the reset reference +/- 32 mV
RTL = ["rtl/neuron_ctrl.sv", "rtl/neuron_model.sv", "benches/neuron_pair.sv", "benches/model_run.sv"]


def netlist_lines(header, netlist, title):
    body = flatten(ROOT / "spice" / "neuron.spice", cell_files())
    body = [line.replace("$ROOT", str(ROOT)) for line in body]
    return [f"* {title}", f".include {header}", f".include {netlist}"] + body


def characterise_deck(header, netlist, vdd):
    cycles = blocksim.characterise_cycles()
    lines = netlist_lines(header, netlist, "model bench, characterisation of the analog part")
    lines += flatten(ROOT / "benches" / "core_fixture.spice", set())
    lines.append(f"vthsrc vth_src 0 dc {VRESET}")
    lines += blocksim.sources(cycles, blocksim.BIT_WEIGHTS)
    first_read = timing.edge(1) + blocksim.READ_DELAY
    reads = len(blocksim.TRIP_READS)
    lines.append(f"""
.option klu
.control
set num_threads=1
save v(vmem) v(strobe) v(spike_latch) v(vth) v(vdd)
let lo = {VRESET - TRIP_WINDOW:.6f}
let hi = {VRESET + TRIP_WINDOW:.6f}
let now = {VRESET:.6f}
let k = 1
let tread = {first_read:.6g}
stop when time = $&tread
tran 2n {blocksim.stop_time(cycles):.6g}
while k <= {reads}
  if v(spike_latch)[length(time)-1] > {vdd / 2}
    let lo = now
  else
    let hi = now
  end
  let now = (lo + hi) / 2
  if k = {reads}
    let now = {blocksim.HIGH_VTH}
  else
    let tread = tread + {timing.PERIOD:.6g}
    stop when time = $&tread
  end
  alter vthsrc dc = $&now
  let k = k + 1
  resume
end
set wr_singlescale
set wr_vecnames
wrdata characterise_wave.txt v(vmem) v(strobe) v(spike_latch) v(vth) v(vdd)
.endc
.end
""")
    return "\n".join(lines)


def pattern_deck(header, netlist):
    lines = netlist_lines(header, netlist, "model bench, 100-cycle pattern on the whole neuron")
    lines += flatten(PATTERN_SOURCES, set())
    lines.append(f"vth_src vth_src 0 {timing.vth():.6g}")
    lines += flatten(ROOT / "benches" / "neuron_fixture.spice", set())
    trim = " ".join(f"v(xn.trim{b})" for b in range(5, -1, -1))
    vectors = f"v(vmem) v(fire) v(xn.strobe) v(vth) v(vdd) {trim}"
    lines.append(f"""
.option klu
.control
set num_threads=1
save {vectors}
tran 2n {timing.edge(timing.ready_edge() + 101) + timing.PERIOD / 2:.6g}
set wr_singlescale
set wr_vecnames
wrdata pattern_wave.txt {vectors}
.endc
.end
""")
    return "\n".join(lines)


def start_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish_ngspice(folder, name, process, log):
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    if code != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}.sp (exit {code}); see {name}.log")


def read_characterisation(folder, vdd):
    data = measure.read_wrdata(folder / "characterise_wave.txt")
    t = data["time"]
    count = len(blocksim.characterise_cycles()) + 1
    v, instants = model_extract.compare_values(t, data["v(vmem)"], data["v(strobe)"], vdd, count)
    reads = list(blocksim.TRIP_READS)
    thresholds = measure.sample_at(t, data["v(vth)"], instants[reads])
    decided = measure.sample_at(t, data["v(spike_latch)"], [timing.edge(k) + blocksim.READ_DELAY for k in reads])
    return model_extract.parameters(v, thresholds, decided > vdd / 2, VRESET)


def read_pattern(folder, vdd, cycles):
    data = measure.read_wrdata(folder / "pattern_wave.txt")
    t = data["time"]
    first = timing.ready_edge()
    instants = compare_instants(t, data["v(xn.strobe)"], vdd, first, cycles + 1)
    vmem = measure.sample_at(t, data["v(vmem)"], instants)
    fire_at = [timing.edge(first + 1 + k) + timing.PERIOD / 2 for k in range(cycles)]
    fires = measure.sample_at(t, data["v(fire)"], fire_at) > vdd / 2
    code = sum(2 ** b for b in range(6) if data[f"v(xn.trim{b})"][-1] > vdd / 2)
    return vmem, fires, code


def write_parameters(path, params, corner):
    lines = [f"# neuron model parameters at {corner}, written by rioneuron.model_bench"]
    lines += [f"{name} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def write_stimulus(path, weights, spikes):
    lines = ["weights " + " ".join(str(int(w)) for w in weights)]
    lines += ["".join(str(int(b)) for b in row) for row in spikes]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, params_path, stimulus_path, vth):
    """Compile and run the model with the controller; returns the trace rows."""
    binary = folder / "model_run.vvp"
    sources = [str(ROOT / name) for name in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources,
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    trace = folder / "model_trace.txt"
    run = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", f"+stimulus={stimulus_path}",
                          f"+trace={trace}", f"+first={timing.ready_edge()}", f"+vth={vth:.6f}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"fatal|error", run.stdout + run.stderr, re.IGNORECASE):
        raise MeasureError("the model run failed; see model_run.log")
    return read_trace(trace)


def read_trace(path):
    rows = []
    try:
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if len(fields) != 6 or int(fields[0]) != len(rows):
                raise MeasureError(f"{path}: garbled trace line: {line}")
            rows.append((float(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), int(fields[5])))
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: empty trace")
    return rows


def compare(model_rows, vmem, fires):
    """Largest membrane difference at the compare instants, and fire mismatches.
    Trace row k is the compare after edge first + k, and the fire registered at
    edge first + k + 1 is in row k + 1."""
    cycles = len(fires)
    if len(model_rows) != cycles + 1 or len(vmem) != cycles + 1:
        raise MeasureError(f"{len(model_rows)} model compares and {len(vmem)} transistor compares "
                           f"for {cycles} cycles")
    model_vmem = np.array([row[0] for row in model_rows])
    model_fires = np.array([row[2] for row in model_rows[1:]], dtype=bool)
    error = np.abs(model_vmem - np.asarray(vmem)) / timing.LSB
    return float(error.max()), int(np.argmax(error)), int(np.count_nonzero(model_fires != np.asarray(fires)))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not (header and netlist and folder and vdd):
        sys.exit("model_bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder, vdd = Path(folder), float(vdd)

    try:
        weights, spikes, theta, _ = read_text(PATTERN)
        runs = [("characterise", characterise_deck(header, netlist, vdd)), ("pattern", pattern_deck(header, netlist))]
        started = [(name, *start_ngspice(folder, name, deck)) for name, deck in runs]
        failures = []
        for name, process, log in started:
            try:
                finish_ngspice(folder, name, process, log)
            except MeasureError as error:
                failures.append(str(error))
        if failures:
            raise MeasureError("; ".join(failures))

        params, figures = read_characterisation(folder, vdd)
        params_path = folder / "model_params.txt"
        write_parameters(params_path, params, corner)
        stimulus = folder / "model_stimulus.txt"
        write_stimulus(stimulus, weights, spikes)
        model_rows = run_model(folder, params_path, stimulus, timing.vth(theta))

        vmem, fires, code = read_pattern(folder, vdd, len(spikes))
        max_error, worst, mismatches = compare(model_rows, vmem, fires)
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"model_bench: {error}")

    figures.update({
        "max_error_lsb": max_error,
        "worst_compare": worst,
        "fire_mismatches": mismatches,
        "code_model": model_rows[-1][4],
        "code_transistors": code,
        "code_difference": model_rows[-1][4] - code,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
