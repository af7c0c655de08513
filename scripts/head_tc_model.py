#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# head_tc_model.py   Writes resistor models with res_high_po head coefficients
# ---------------------------------------------------------------------------
"""Writes variants of the kit's resistor models, one folder each:

    shipped  the kit's file unchanged
    kit      res_high_po heads with the coefficients that its model text keeps in comments
    body     res_high_po heads with the body's own coefficients

Each variant is the whole of the kit's models_resistors.spice, read at run
time, because ngspice keeps the first of two subcircuits of one name.
"""

import argparse
import os
import pathlib
import re
import sys

SUBCKT   = "sky130_fd_pr__res_high_po"
KIT_FILE = "sky130A/libs.tech/combined/continuous/models_resistors.spice"

COMMENTED_HEAD = re.compile(r"^\*\s*model\s+rhead_model\b", re.IGNORECASE)
COMMENTED_TC   = re.compile(r"^\*\s*\+\s*tc1\s*=\s*(?P<tc1>[-+.\deE]+)\s+tc2\s*=\s*(?P<tc2>[-+.\deE]+)"
                            r"\s+tnom\s*=\s*(?P<tnom>[-+.\deE]+)\s*$", re.IGNORECASE)
LIVE_TC        = re.compile(r"^\+\s*tc1\s*=.*\btnom\s*=", re.IGNORECASE)


class ModelError(RuntimeError):
    """The kit's file does not hold what a variant needs."""


def subcircuit(lines):
    """First and last line of the res_high_po subcircuit."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\.subckt\s+{SUBCKT}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise ModelError(f"no .subckt {SUBCKT}")
    end = next((index for index in range(start, len(lines))
                if re.match(rf"^\.ends\s+{SUBCKT}\s*$", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise ModelError(f"the subcircuit {SUBCKT} has no .ends")
    return start, end


def model_card(lines, start, end, name):
    """First and last line of a live .model card inside the subcircuit."""
    first = next((index for index in range(start, end)
                  if re.match(rf"^\.model\s+{name}\s+r\b", lines[index], re.IGNORECASE)), None)
    if first is None:
        raise ModelError(f"no live .model {name} in {SUBCKT}")
    last = first
    while last + 1 < end and lines[last + 1].lstrip().startswith("+"):
        last += 1
    return first, last


def commented_head_coefficients(lines, start, end):
    """tc1, tc2 and tnom of the commented rhead_model card."""
    first = next((index for index in range(start, end) if COMMENTED_HEAD.match(lines[index])), None)
    if first is None:
        raise ModelError(f"no commented rhead_model card in {SUBCKT}")
    for line in lines[first + 1:end]:
        if not line.startswith("*"):
            break
        match = COMMENTED_TC.match(line)
        if match:
            return {key: float(value) for key, value in match.groupdict().items()}
    raise ModelError(f"the commented rhead_model card in {SUBCKT} gives no tc1, tc2 and tnom")


def variants(text):
    """The three variants of the whole file, as {name: text}."""
    lines = text.splitlines()
    start, end = subcircuit(lines)

    head_first, head_last = model_card(lines, start, end, "rhead_model")
    if any(re.search(r"\btc1\b", line, re.IGNORECASE) for line in lines[head_first:head_last + 1]):
        raise ModelError("the kit's rhead_model already carries a temperature coefficient")

    body_first, body_last = model_card(lines, start, end, "rbody_model")
    body_tc = [line.strip() for line in lines[body_first:body_last + 1] if LIVE_TC.match(line.strip())]
    if len(body_tc) != 1:
        raise ModelError("the kit's rbody_model has no single line of tc1, tc2 and tnom")

    head = commented_head_coefficients(lines, start, end)
    head_tc = f"+ tc1 = {head['tc1']:g} tc2 = {head['tc2']:g} tnom = {head['tnom']:g}"

    def with_head(extra):
        return "\n".join(lines[:head_last + 1] + [extra] + lines[head_last + 1:]) + "\n"

    return {"shipped": text, "kit": with_head(head_tc), "body": with_head(body_tc[0])}


def write(folder, text):
    written = []
    for name, variant in variants(text).items():
        path = folder / name / "models_resistors.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(variant)
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--kit", type=pathlib.Path, help="the kit's models_resistors.spice (default: under $PDK_ROOT)")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/heads/models"))
    arguments = parser.parse_args()

    kit = arguments.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("head_tc_model.py: error: PDK_ROOT is not set and no --kit was given")
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_FILE
    if not kit.is_file():
        sys.exit(f"head_tc_model.py: error: {kit} is missing")

    try:
        paths = write(arguments.out, kit.read_text())
    except ModelError as error:
        sys.exit(f"head_tc_model.py: error: {kit}: {error}")
    for path in paths:
        print(path)


if __name__ == "__main__":
    main()
