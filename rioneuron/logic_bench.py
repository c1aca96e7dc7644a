"""Compile and run one of the controller's Icarus benches in a folder and print its figure."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "logic": {
        "sources": ["rtl/neuron_ctrl.sv", "rtl/neuron_model.sv", "benches/neuron_pair.sv", "benches/logic_tb.sv"],
        "top": "logic_tb",
        "figure": "errors",
    },
    "logic_reset": {
        "sources": ["rtl/neuron_ctrl.sv", "benches/reset_tb.sv"],
        "top": "reset_tb",
        "figure": "unknown_outputs",
    },
}

# A hang is a failure, not a long run: both benches finish in under a second.
VVP_SECONDS = 120


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def figure_line(output, figure):
    """The bench's last line, which must be 'FIGURE = N' and the only line of that form."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    form = re.compile(rf"{figure}\s*=")
    found = [line for line in lines if form.match(line)]
    if len(found) != 1 or not lines or lines[-1] != found[0]:
        return None
    match = re.fullmatch(rf"{figure} = (\d+)", found[0])
    return match and found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", type=Path, help="where the compiled bench and its logs go")
    args = parser.parse_args()
    bench = BENCHES[args.bench]
    folder = args.folder.resolve()

    sources = [ROOT / name for name in bench["sources"]]
    for source in sources:
        if not source.is_file():
            fail(f"{source} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{args.bench}.vvp"
    compiled.unlink(missing_ok=True)

    # compile
    compile_log = folder / "iverilog.log"
    done = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(compiled), *map(str, sources)],
                          capture_output=True, text=True, cwd=ROOT)
    compile_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not compiled.is_file():
        sys.stderr.write(done.stdout + done.stderr)
        fail(f"iverilog exited with {done.returncode}; see {compile_log}")

    # run
    run_log = folder / "vvp.log"
    try:
        done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder,
                              timeout=VVP_SECONDS)
    except subprocess.TimeoutExpired:
        fail(f"vvp ran over {VVP_SECONDS} s")
    run_log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        fail(f"vvp exited with {done.returncode}; see {run_log}")

    line = figure_line(done.stdout, bench["figure"])
    if line is None:
        sys.stderr.write(done.stdout)
        fail(f"the bench did not end on one '{bench['figure']} = N' line; see {run_log}")
    print(done.stdout.rstrip())


if __name__ == "__main__":
    main()
