"""Generated parts of the documents: their markers, and the commit and run they name."""

import subprocess
import tomllib
from pathlib import Path


def load_toml(path, error):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise error(f"cannot read {path}: {failure}") from failure


def replace_block(path, start, end, block, error):
    """Write block in place of the text from the start marker to the end marker,
    both included, which must appear once each and in that order."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f"cannot read {path}: {failure}") from failure
    if text.count(start) != 1 or text.count(end) != 1 or text.find(end) < text.find(start):
        raise error(f"{path}: needs exactly one pair of generated markers")
    after = text[text.find(end) + len(end):]
    Path(path).write_text(text[:text.find(start)] + block + after.removeprefix("\n"))


def head_commit(output, error):
    """HEAD, marked when files other than the command's own output have changed."""
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", f":!{output}")
    except (OSError, subprocess.CalledProcessError) as failure:
        raise error(f"cannot read the commit: {failure}") from failure
    return f"{commit} with uncommitted changes" if changed else commit


def run_name(run):
    """The run folder from its build/ part on, which reads the same in any clone."""
    parts = Path(run).resolve().parts
    if "build" in parts:
        at = len(parts) - 1 - parts[::-1].index("build")
        return "/".join(parts[at:])
    return str(run)
