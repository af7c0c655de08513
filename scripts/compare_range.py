#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# compare_range.py   Range bench against a reference run, code by code
# ---------------------------------------------------------------------------
"""Compares the sink currents of two range runs kept by `signoff sim --out`.

Every sample folder of the reference must have its match in the other run,
each with all 256 currents (8 sinks x 32 codes) in range_codes.txt. The
script prints the largest relative difference of any current, the samples
compared and the run logs that fell back to a transient operating point,
and exits 1 when a current differs by more than --limit or a log holds a
transient fallback.
"""

import argparse
import pathlib
import re
import sys

CURRENTS = 256
LINE = re.compile(r"^(\d+)\s+(\S+)\s*$")
FALLBACK = "Transient op"


def codes(path):
    """The 256 currents of one range_codes.txt, by index."""
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                found[int(match[1])] = float(match[2])
            except ValueError:
                sys.exit(f"error: unreadable current in {path}: {line.strip()}")
    if sorted(found) != list(range(CURRENTS)):
        sys.exit(f"error: {path} holds {len(found)} currents, not {CURRENTS}")
    return [found[index] for index in range(CURRENTS)]


def samples(run):
    folders = {folder.name: folder for folder in run.glob("spec/range/*sample_*")}
    if not folders:
        sys.exit(f"error: {run} holds no range samples")
    return folders


def fallbacks(run):
    return sorted(str(log) for log in run.glob("spec/range/*sample_*/run.log") if FALLBACK in log.read_text())


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", type=pathlib.Path)
    parser.add_argument("other", type=pathlib.Path)
    parser.add_argument("--limit", type=float, default=1e-4, help="largest relative difference allowed")
    options = parser.parse_args(arguments)

    reference = samples(options.reference)
    other = samples(options.other)
    missing = sorted(set(reference) - set(other))
    if missing:
        sys.exit(f"error: {options.other} lacks {len(missing)} samples of the reference, first {missing[0]}")

    worst, where = 0.0, ""
    for name in sorted(reference):
        old = codes(reference[name] / "range_codes.txt")
        new = codes(other[name] / "range_codes.txt")
        for index, (a, b) in enumerate(zip(old, new)):
            if a <= 0:
                sys.exit(f"error: {name} has a current of {a} A at index {index} in the reference")
            change = abs(b / a - 1)
            if change > worst:
                worst, where = change, f"{name} code {index // 8} sink {index % 8}"

    fell = fallbacks(options.reference) + fallbacks(options.other)
    print(f"samples = {len(reference)}")
    print(f"largest_difference = {worst:.3e} at {where or 'none'}")
    print(f"transient_fallbacks = {len(fell)}")
    for log in fell:
        print(f"  {log}")
    return 1 if worst > options.limit or fell else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
