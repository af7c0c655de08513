#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_summary.py   Tabulates the 300-sample mismatch runs
# ---------------------------------------------------------------------------
"""Reads the logs of `make mismatch` and prints one Markdown table of rows and one of codes.

Every row of the locked limits whose figure comes from a bench that was run
must appear in that bench's log at every corner; a missing or unreadable row
line stops the script with an error.
"""

import argparse
import pathlib
import re
import sys
import tomllib

ROW = re.compile(
    r"^row (?P<row>\w+), (?P<verdict>met|missed)(?: on the (?P<netlist>[\w ]+?))?: (?P<value>[-\d.eE+]+) (?P<unit>\S+) "
    r"\(at (?P<side>most|least) (?P<limit>[-\d.eE+]+)\) at (?P<where>[^;]+?)(?:; (?P<count>\d+) values from "
    r"(?P<low>[-\d.eE+]+) to (?P<high>[-\d.eE+]+)(?:, (?P<outside>\d+) outside)?)?$")
SPREAD = re.compile(r"(?P<name>\w+)=(?P<low>[-\d.eE+]+)\.\.(?P<high>[-\d.eE+]+)")


def bench_rows(limits, bench):
    return [spec["name"] for spec in limits.get("spec", []) if spec["figure"].split(".")[0] == bench]


def sample_figures(folder, bench, figure):
    """Per-sample figures from the run folders that `signoff sim --out` keeps."""
    values = []
    pattern = re.compile(rf"^{figure} = (?P<value>[-\d.eE+]+)\s*$")
    for sample in sorted(folder.glob(f"spec/{bench}/*sample_*")):
        found = [match["value"] for log in sample.glob("*.log") for line in log.read_text().splitlines()
                 if (match := pattern.match(line))]
        if not found:
            sys.exit(f"error: {sample} holds no figure {figure}")
        values.append(float(found[-1]))
    return values


def read_log(path, bench, expected):
    rows, codes, netlist = {}, [], None
    for line in path.read_text().splitlines():
        if line.startswith("Not a sign-off. Schematic of "):
            on_schematic = line.split("Schematic of ", 1)[1].split(";")[0].split(", ")
            netlist = ("schematic" if "oliwid_core" in on_schematic
                       else "extracted, schematic " + " ".join(on_schematic))
        elif line.startswith("Not a sign-off. Configured netlists"):
            netlist = "extracted blocks"
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                sys.exit(f"error: unreadable row line in {path}: {line}")
            rows[match["row"]] = match.groupdict()
        elif line.startswith(f"{bench} ") and " mismatch: " in line:
            for spread in SPREAD.finditer(line.split(" mismatch: ", 1)[1]):
                if spread["name"] == "code":
                    codes.append((int(float(spread["low"])), int(float(spread["high"]))))
    if netlist is None:
        sys.exit(f"error: {path} does not say which netlist was simulated")
    for row in rows.values():
        row["netlist"] = netlist
    missing = [name for name in expected if name not in rows]
    if missing:
        sys.exit(f"error: {path} holds no line for row {', '.join(missing)}; the run did not finish")
    return rows, codes


def from_samples(row, spec, values):
    """Fills a row that the sign-off judged on the nominal part from its samples."""
    if not values:
        sys.exit(f"error: no sample figures for row {spec['name']}")
    if "max" in spec:
        worst, outside = max(values), sum(value > spec["max"] for value in values)
    else:
        worst, outside = min(values), sum(value < spec["min"] for value in values)
    row.update(value=f"{worst:g}", count=str(len(values)), outside=str(outside),
               verdict="met" if outside == 0 else "missed")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("--limits", type=pathlib.Path, nargs="+",
                        default=[pathlib.Path("signoff/oliwid.limits.toml"), pathlib.Path("signoff/oliwid.toml")])
    parser.add_argument("--benches", nargs="+", default=["trim", "range", "ptat"])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    arguments = parser.parse_args()
    limits = {"spec": []}
    for path in arguments.limits:
        limits["spec"] += tomllib.loads(path.read_text()).get("spec", [])

    table = ["| Row | Corner | Netlist | Worst | Limit | Samples | Outside | Verdict |",
             "|-----|--------|---------|-------|-------|---------|---------|---------|"]
    code_table = ["| Corner | Lowest trimmed code | Highest trimmed code |",
                  "|--------|---------------------|----------------------|"]
    for bench in arguments.benches:
        expected = bench_rows(limits, bench)
        for corner in arguments.corners:
            log = arguments.folder / f"{bench}.{corner}.log"
            if not log.is_file():
                sys.exit(f"error: {log} is missing")
            rows, codes = read_log(log, bench, expected)
            for name in expected:
                row = rows[name]
                if row["count"] is None:
                    spec = next(spec for spec in limits["spec"] if spec["name"] == name)
                    figure = spec["figure"].split(".", 1)[1]
                    from_samples(row, spec, sample_figures(arguments.folder / f"{bench}.{corner}", bench, figure))
                bound = ("≤ " if row["side"] == "most" else "≥ ") + row["limit"]
                table.append(f"| {name} | {corner} | {row['netlist']} | {row['value']} {row['unit']} | {bound} "
                             f"| {row['count']} | {row['outside'] or 0} | {row['verdict']} |")
            if bench == "trim":
                if not codes:
                    sys.exit(f"error: {log} gives no spread of the trimmed code")
                code_table.append(f"| {corner} | {min(low for low, _ in codes)} | {max(high for _, high in codes)} |")
    print("\n".join(table))
    print()
    print("\n".join(code_table))


if __name__ == "__main__":
    main()
