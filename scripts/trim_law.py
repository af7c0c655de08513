#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_law.py   Steps and reach of a trim law from range runs
# ---------------------------------------------------------------------------
"""Fits ln I against ln R(code) per corner from range runs of one design,
then gives the steps and the reach of another string and reference bank.

    python3 scripts/trim_law.py --runs CORNER=FOLDER ... [--need CORNER=HIGH,LOW ...]
        --from BASE,LSB --to BASE,LSB,DIVISOR [--search]

FOLDER holds the range_codes.txt of a run without mismatch. --from gives the
string that the runs simulated (Rbase and Rlsb in units), --to the string and
bank to judge (DIVISOR 0 for no bank). --need asks for more reach than the
runs had, in percent, at the code 31 and code 0 ends. --search scans whole
unit counts and bank divisors near --to and prints the best.
"""

import argparse
import math
import pathlib
import sys

import numpy

BITS        = 5
LAST        = (1 << BITS) - 1
SWITCH_OHMS = (5.9, 11.8, 23.5, 47.1, 94.1)
WIRE_OHMS   = 1.9


# ---------------------------------------------------------------------------
# String and bank
# ---------------------------------------------------------------------------

def unit_ohms(width, length=0.51, sheet=325.0):
    """res_high_po unit at tt, from the kit model's head and body equations."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8312 / (weff + 0.1558) + sheet * (length + 0.247) / weff


def resistance(base_units, lsb_units, wires=True):
    base, lsb = base_units * unit_ohms(1.41), lsb_units * unit_ohms(5.73)
    values = []
    for code in range(LAST + 1):
        total = base
        for bit in range(BITS):
            if code >> bit & 1:
                total += SWITCH_OHMS[bit] + (WIRE_OHMS * (1 if bit == 0 else 2) if wires else 0)
            else:
                total += (1 << bit) * lsb
        values.append(total)
    return numpy.array(values)


def bank(divisor):
    codes = numpy.arange(LAST + 1)
    return numpy.ones(LAST + 1) if divisor == 0 else 1 - (LAST - codes) / divisor


# ---------------------------------------------------------------------------
# Fit and judgement
# ---------------------------------------------------------------------------

def sink_zero(folder):
    path = pathlib.Path(folder) / "range_codes.txt"
    values = [float(line.split()[1]) for line in path.read_text().splitlines()
              if line.split() and line.split()[0].isdigit()]
    if len(values) != 8 * (LAST + 1):
        raise SystemExit(f"{path}: expected {8 * (LAST + 1)} currents, found {len(values)}")
    return numpy.array(values).reshape(LAST + 1, 8)[:, 0]


def judge(runs, need, old, new):
    """Largest step and reach margins of the new law at every corner, ln units."""
    old_r = resistance(*old[:2], wires=False)
    new_r, new_k = resistance(*new[:2]), bank(new[2])
    worst, short, table = 0.0, 0.0, []
    for corner, current in runs.items():
        fit = numpy.polyfit(numpy.log(old_r[16] / old_r), numpy.log(current / current[16]), 3)
        law = numpy.log(current[16]) + numpy.polyval(fit, numpy.log(old_r[16] / new_r)) + numpy.log(new_k)
        steps = numpy.diff(law)
        high = law[LAST] - math.log(current[LAST])
        low = math.log(current[0]) - law[0]
        high_need, low_need = need.get(corner, (0.0, 0.0))
        short = max(short, high_need - high, low_need - low)
        worst = max(worst, steps.max())
        table.append((corner, steps.min(), steps.max(), high, low))
    return worst, short, table


def percent(value):
    return 100 * math.expm1(value)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--runs", nargs="+", required=True)
    parser.add_argument("--need", nargs="*", default=[])
    parser.add_argument("--from", dest="old", required=True)
    parser.add_argument("--to", dest="new", required=True)
    parser.add_argument("--search", action="store_true")
    arguments = parser.parse_args()

    runs = {item.split("=")[0]: sink_zero(item.split("=", 1)[1]) for item in arguments.runs}
    need = {}
    for item in arguments.need:
        corner, levels = item.split("=")
        need[corner] = tuple(math.log1p(float(level) / 100) for level in levels.split(","))
    old = tuple(int(value) for value in arguments.old.split(","))
    new = tuple(int(value) for value in arguments.new.split(","))

    if arguments.search:
        found = []
        for base in range(new[0] - 10, new[0] + 11):
            for divisor in range(max(new[2] - 20, 0), new[2] + 21, 2):
                worst, short, _ = judge(runs, need, old, (base, new[1], divisor))
                if short <= 0:
                    found.append((worst, base, divisor))
        for worst, base, divisor in sorted(found)[:5]:
            print(f"base {base} lsb {new[1]} divisor {divisor}: largest step {percent(worst):.3f} %")
        return 0 if found else 1

    worst, short, table = judge(runs, need, old, new)
    print("| Corner | Smallest step | Largest step | Reach at code 31 | Reach at code 0 |")
    print("|---|---|---|---|---|")
    for corner, smallest, largest, high, low in table:
        print(f"| {corner} | {percent(smallest):.3f} % | {percent(largest):.3f} % | "
              f"{100 * high:+.2f} % | {100 * low:+.2f} % |")
    print(f"largest step {percent(worst):.3f} %, reach {'met' if short <= 0 else 'short'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
