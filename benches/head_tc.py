#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# head_tc.py   res_high_po heads and bodies against temperature
# ---------------------------------------------------------------------------
"""Runs under signoff as a command bench. Reads the res_high_po units of the
netlist, simulates one unit of each size with the run's resistor models from
-40 to 85 C, and prints the head and body of each and of the whole string
with every segment in.
"""

import collections
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed                       # noqa: E402
from trimmed import BenchError       # noqa: E402

LENGTH_ADD = 0.247     # um, leff = l + 0.247 in the kit's res_high_po
EXTRA_L    = 1.0       # um, added for the second unit of each size
TEMPS      = (-40, -15, 0, 25, 50, 85)

UNIT = re.compile(r"(?im)^x\S*\s+(?P<r0>\S+)\s+(?P<r1>\S+)\s+\S+\s+"
                  r"sky130_fd_pr__res_high_po(?:_(?P<whole>\d+)p(?P<part>\d+))?(?P<params>(?:\s+\w+\s*=\s*\S+)*)\s*$")
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def units(netlist):
    """Count of res_high_po units by (w, l), shorted dummies left out."""
    counts = collections.Counter()
    for match in UNIT.finditer(netlist):
        if match["r0"] == match["r1"]:
            continue
        params = {key.lower(): value for key, value in PARAM.findall(match["params"])}
        try:
            width = float(f"{match['whole']}.{match['part']}") if match["whole"] else float(params["w"])
            length = float(params["l"])
        except (KeyError, ValueError):
            raise BenchError(f"a res_high_po unit without a readable w and l: {match.group(0).strip()}") from None
        counts[width, length] += 1
    if not counts:
        raise BenchError("the netlist holds no res_high_po unit")
    return counts


def head_and_body(short_ohm, long_ohm, length):
    """Split a unit of this length into head and body, from a second unit EXTRA_L longer.

    The body grows with leff and the head does not, so the difference of the
    two units is the body of EXTRA_L.
    """
    for value in (short_ohm, long_ohm):
        if not isinstance(value, float) or not value > 0:
            raise BenchError(f"a resistance of {value!r} is no reading")
    if not long_ohm > short_ohm:
        raise BenchError(f"the long unit ({long_ohm:g} ohm) is not above the short one ({short_ohm:g} ohm)")
    body = (long_ohm - short_ohm) * (length + LENGTH_ADD) / EXTRA_L
    return short_ohm - body, body


def deck(sizes):
    header = trimmed.resistor_variant(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    lines = ["* res_high_po heads against temperature", header]
    names = []
    for index, (width, length) in enumerate(sizes):
        for label, drawn in (("short", length), ("long", length + EXTRA_L)):
            name = f"u{index}{label}"
            names.append(name)
            lines.append(f"v{name} {name} 0 {{vdd}}")
            lines.append(f"x{name} {name} 0 0 sky130_fd_pr__res_high_po w={width} l={drawn}")
    control = [".control", "set num_threads=1"]
    for temp_c in TEMPS:
        control += [f"set temp={temp_c}", "op"]
        control += [f"let r_{name} = v({name})/(-i(v{name}))" for name in names]
        control.append(f'echo "at{temp_c + 100}" ' + " ".join(f"$&r_{name}" for name in names))
    return "\n".join(lines + control + [".endc", ".end", ""])


def label(temp_c):
    return f"m{-temp_c}" if temp_c < 0 else f"{temp_c}"


def main():
    try:
        counts = units(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        sizes = sorted(counts)
        log = trimmed.run(deck(sizes), "head_tc")
        split = {}
        for temp_c in TEMPS:
            values = trimmed.rows(log, f"at{temp_c + 100}", width=2 * len(sizes))[0]
            for index, size in enumerate(sizes):
                split[size, temp_c] = head_and_body(values[2 * index], values[2 * index + 1], size[1])
    except (BenchError, KeyError, OSError) as error:
        print(f"head_tc.py: error: {error}", file=sys.stderr)
        return 1

    # Heads and bodies by size
    print("size temp_c head_ohm body_ohm")
    for width, length in sizes:
        for temp_c in TEMPS:
            head, body = split[(width, length), temp_c]
            print(f"{width}x{length} {temp_c} {head:.3f} {body:.3f}")
    for width, length in sizes:
        name = f"w{width:g}".replace(".", "p")
        head, body = split[(width, length), 25]
        print(f"units_{name} = {counts[width, length]}")
        print(f"head_{name}_ohm = {head:.3f}")
        print(f"body_{name}_ohm = {body:.3f}")
        for temp_c in (-40, 85):
            print(f"head_{name}_{label(temp_c)}_pct = {(split[(width, length), temp_c][0] / head - 1) * 100:.4f}")
            print(f"body_{name}_{label(temp_c)}_pct = {(split[(width, length), temp_c][1] / body - 1) * 100:.4f}")

    # Whole string, every segment in
    totals = {temp_c: [sum(counts[size] * split[size, temp_c][part] for size in sizes) for part in (0, 1)]
              for temp_c in TEMPS}
    head, body = totals[25]
    print(f"string_head_share_pct = {head / (head + body) * 100:.3f}")
    for temp_c in (-40, 85):
        print(f"string_{label(temp_c)}_pct = {(sum(totals[temp_c]) / (head + body) - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
