# ---------------------------------------------------------------------------
# cli.py   Reading parser and command line of the trim calculator
# ---------------------------------------------------------------------------

import math
import re
import sys

from .law import CalcError, code_bits, load_constants, trim_code

PROGRAM = "oliwid_calc"

USAGE = f"""\
usage: python3 -m {PROGRAM} [--target CURRENT] [--constants FILE] READING

READING is the TEST current at the read code in amperes (1.734e-6, 1.734u
or 1.734uA), or - to take it from standard input. --target defaults to the
target of the constants, and --constants to the design's own file."""

PREFIXES = {
    "":  1.0,
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "µ": 1e-6,
    "μ": 1e-6,
    "m": 1e-3,
}

CURRENT = re.compile(r"([+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?)[ \t]*"
                     r"([fpnuµμm]?)A?")

OPTIONS = ("--target", "--constants")


# ---------------------------------------------------------------------------
# Reading parser
# ---------------------------------------------------------------------------

def _quoted(text):
    return repr(text if len(text) <= 40 else text[:40] + "...")


def parse_current(text, name="reading"):
    """Current in amperes from a plain number or one with an SI prefix."""
    stripped = text.strip()
    if not stripped:
        raise CalcError(f"empty {name}")

    match = CURRENT.fullmatch(stripped)
    if match is None:
        raise CalcError(f"{name} {_quoted(text)} is not a current "
                        f"(expected a number such as 1.734e-6, 1.734u or 1.734uA)")

    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if not math.isfinite(value):
        raise CalcError(f"{name} {_quoted(text)} is too large")
    if value <= 0:
        raise CalcError(f"{name} must be positive, got {stripped}")
    return value


# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

def _is_negative_number(argument):
    return len(argument) > 1 and argument[0] == "-" and (argument[1].isdigit()
                                                         or argument[1] == ".")


def _parse_arguments(arguments):
    options = {"--target": None, "--constants": None, "help": False}
    positional = []
    index = 0
    options_ended = False

    while index < len(arguments):
        argument = arguments[index]
        index += 1

        # Negative numbers are readings, so they reach the sign check.
        if options_ended or argument == "-" or not argument.startswith("-") \
                or _is_negative_number(argument):
            positional.append(argument)
        elif argument == "--":
            options_ended = True
        elif argument in ("-h", "--help"):
            options["help"] = True
        else:
            name, equals, value = argument.partition("=")
            if name not in OPTIONS:
                raise CalcError(f"unknown option {_quoted(argument)}")
            if not equals:
                if index == len(arguments):
                    raise CalcError(f"option {name} needs a value")
                value = arguments[index]
                index += 1
            options[name] = value

    if options["help"]:
        return options, None
    if not positional:
        raise CalcError("missing reading (give the TEST current in amperes, "
                        "or - for standard input)")
    if len(positional) > 1:
        raise CalcError(f"expected one reading, got {len(positional)} arguments")
    return options, positional[0]


def _read_stdin():
    try:
        return sys.stdin.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CalcError(f"cannot read the reading from standard input ({error})") from None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    """Run the command line and return its exit status."""
    arguments = sys.argv[1:] if arguments is None else list(arguments)

    try:
        options, text = _parse_arguments(arguments)
        if options["help"]:
            print(USAGE)
            return 0

        if text == "-":
            text = _read_stdin()
        reading = parse_current(text, "reading")

        target = None
        if options["--target"] is not None:
            target = parse_current(options["--target"], "target")

        constants = load_constants(options["--constants"])
        code = trim_code(reading, constants, target)
    except CalcError as error:
        message = " ".join(str(error).split())
        print(f"{PROGRAM}: error: {message}", file=sys.stderr)
        return 2

    print(f"code = {code}")
    print("bits = " + " ".join(str(bit) for bit in code_bits(code)))
    return 0
