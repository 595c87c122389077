"""Run a block deck at one corner with the kit header, outside signoff.

The deck's title line is kept and the header goes right after it. Each run has
its own folder under build/blocks, and lines of the form 'name = value' are printed.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run(deck, corner, mismatch=False, seed=1, out=None):
    with open(deck) as handle:
        lines = handle.read().splitlines()
    text = "\n".join([lines[0], kit.header(corner, mismatch, seed)] + lines[1:]) + "\n"
    text = text.replace("$ROOT", ROOT)
    name = os.path.splitext(os.path.basename(deck))[0]
    rundir = out or os.path.join(ROOT, "build", "blocks", name, f"{corner}_s{seed}" if mismatch else corner)
    os.makedirs(rundir, exist_ok=True)
    kit.spiceinit(rundir)
    with open(os.path.join(rundir, "run.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rundir, capture_output=True, text=True)
    with open(os.path.join(rundir, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [l for l in (result.stdout + result.stderr).splitlines() if re.search(r"\berror\b", l, re.I)]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, errors, rundir


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    code, figures, errors, rundir = run(args.deck, args.corner, args.mismatch, args.seed)
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for line in errors:
        print(line)
    print(f"run folder: {rundir}")
    if code != 0 or errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
