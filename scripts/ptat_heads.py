#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ptat_heads.py   Tabulates the PTAT runs with head coefficients
# ---------------------------------------------------------------------------
"""Reads the run folders of `make ptat-heads` and prints one Markdown table.

Each ptat run must have simulated its own variant of the resistor models in
place of the kit's file, and must give its code, its error and every point of
its sweep. Anything missing, unreadable or simulated with the wrong models
stops the script with an error.
"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed                       # noqa: E402
from trimmed import BenchError       # noqa: E402

RESISTOR_INCLUDE = re.compile(r'(?im)^\.include\s+"?(\S*?models_resistors\.spice)"?[ \t]*$')


def deviation_pct(sweep):
    """Signed deviation of the worst sink from its own PTAT line at each temperature, in percent."""
    if 25 not in sweep:
        raise BenchError("the sweep has no 25 C point to set the line")
    deviation = {}
    for temp_c, currents in sweep.items():
        worst = 0.0
        for sink, reference in enumerate(sweep[25]):
            trimmed._need([reference, currents[sink]])
            error = currents[sink] / (reference * (temp_c + 273.15) / trimmed.T_REF) - 1
            if abs(error) > abs(worst):
                worst = error
        deviation[temp_c] = worst * 100
    return deviation


printed = trimmed.value


def check_models(folder, variant):
    """The deck includes this variant's resistor models alone, and no log saw a second definition."""
    deck = (folder / "ptat.sp").read_text()
    includes = RESISTOR_INCLUDE.findall(deck)
    expected = f"models/{variant}/models_resistors.spice"
    if len(includes) != 1 or not includes[0].endswith(expected):
        raise BenchError(f"the deck includes {includes or 'no resistor models'}, not {expected} alone")
    for log in ("read.log", "ptat.log"):
        if "redefinition" in (folder / log).read_text():
            raise BenchError(f"{log} reports a redefinition, so the kit's models may have been simulated")


def ptat_run(folder, variant):
    check_models(folder, variant)
    output = (folder / "command.log").read_text()
    log = (folder / "ptat.log").read_text()
    sweep = {temp_c: trimmed.rows(log, f"at{temp_c + 100}")[0] for temp_c in trimmed.PTAT_TEMPS}
    deviation = deviation_pct(sweep)
    error = printed(output, "error_pct")
    if abs(max(abs(value) for value in deviation.values()) - error) > 1e-3:
        raise BenchError(f"the sweep's worst point does not give the bench's error_pct of {error}")
    return int(printed(output, "code")), error, deviation


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path, help="the runs folder of make ptat-heads")
    parser.add_argument("--variants", nargs="+", default=["shipped", "kit", "body"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    arguments = parser.parse_args()

    temps = trimmed.PTAT_TEMPS
    table = ["| Heads | Corner | Code | error_pct | " + " | ".join(f"{temp} °C" for temp in temps) + " | Worst at |",
             "|" + "---|" * (len(temps) + 5)]
    string_table = ["| Heads | Head share | R at −40 °C | R at 85 °C |", "|---|---|---|---|"]
    for variant in arguments.variants:
        try:
            string = (arguments.folder / variant / "head_tc/spec/head_tc/tt/command.log").read_text()
            share, cold, hot = (printed(string, name) for name in
                                ("string_head_share_pct", "string_m40_pct", "string_85_pct"))
        except (BenchError, OSError) as error:
            sys.exit(f"ptat_heads.py: error: {variant}, head_tc: {error}")
        string_table.append(f"| {variant} | {share:.2f} % | {cold:+.2f} % | {hot:+.2f} % |")
        for corner in arguments.corners:
            folder = arguments.folder / variant / f"ptat.{corner}/spec/ptat/{corner}"
            try:
                code, error, deviation = ptat_run(folder, variant)
            except (BenchError, OSError) as problem:
                sys.exit(f"ptat_heads.py: error: {variant}, {corner}: {problem}")
            worst = max(temps, key=lambda temp: abs(deviation[temp]))
            table.append(f"| {variant} | {corner} | {code} | {error:.2f} % | "
                         + " | ".join(f"{deviation[temp]:+.2f} %" for temp in temps) + f" | {worst} °C |")
    print("\n".join(table))
    print()
    print("\n".join(string_table))


if __name__ == "__main__":
    main()
