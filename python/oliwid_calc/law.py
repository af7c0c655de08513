# ---------------------------------------------------------------------------
# law.py   Trim law and code search of the Oliwid calculator
# ---------------------------------------------------------------------------

import math
import tomllib
from collections.abc import Mapping
from pathlib import Path

DESIGN_FILE = Path(__file__).with_name("design.toml")

BITS      = 5
LAST_CODE = (1 << BITS) - 1

RESISTANCE_KEYS = ("rbase", "rlsb") + tuple(f"rsw_{bit}" for bit in range(BITS))
BANK_KEYS       = ("bank_units", "bank_divisor")

# A margin beyond a few percent would hand out end codes that miss the target
# by more than the trimmed limit allows.
MARGIN_LIMIT    = 0.05
KEYS            = RESISTANCE_KEYS + ("p", "q") + BANK_KEYS + ("law_margin", "read_code", "target")


class CalcError(ValueError):
    """An input that must not produce a trim code."""


class ConstantsError(CalcError):
    """Design constants that are missing or out of their domain."""


class RangeError(CalcError):
    """A reading that no code from 0 to 31 can bring to the target."""


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------

def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def check_constants(values):
    """Validate a table of design constants and return a clean copy."""
    if not isinstance(values, Mapping):
        raise ConstantsError("constants must be a table of named values")

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ConstantsError("missing key " + ", ".join(repr(key) for key in missing))
    unknown = sorted(str(key) for key in values if key not in KEYS)
    if unknown:
        raise ConstantsError("unknown key " + ", ".join(repr(key) for key in unknown))

    checked = {}
    for key in RESISTANCE_KEYS + ("p", "q", "bank_divisor", "law_margin", "target"):
        if not _is_number(values[key]):
            raise ConstantsError(f"{key} must be a finite number, got {values[key]!r}")
        checked[key] = float(values[key])

    for key in RESISTANCE_KEYS:
        if checked[key] < 0:
            raise ConstantsError(f"{key} must not be negative, got {checked[key]:g}")
    for key in ("rbase", "rlsb", "p", "target"):
        if checked[key] <= 0:
            raise ConstantsError(f"{key} must be positive, got {checked[key]:g}")

    if not 0 <= checked["law_margin"] < MARGIN_LIMIT:
        raise ConstantsError(f"law_margin must be from 0 to below {MARGIN_LIMIT:g}, "
                             f"got {checked['law_margin']:g}")

    read_code = values["read_code"]
    if isinstance(read_code, bool) or not isinstance(read_code, int) \
            or not 0 <= read_code <= LAST_CODE:
        raise ConstantsError(f"read_code must be an integer from 0 to {LAST_CODE}, "
                             f"got {read_code!r}")
    checked["read_code"] = read_code

    # bank
    units = values["bank_units"]
    if isinstance(units, bool) or not isinstance(units, int) or units != LAST_CODE:
        raise ConstantsError(f"bank_units must be the integer {LAST_CODE}, one unit for each "
                             f"step of the code, got {units!r}")
    checked["bank_units"] = units
    if checked["bank_divisor"] <= units:
        raise ConstantsError(f"bank_divisor must exceed bank_units ({units}), or the bank would "
                             f"take the whole reference at code 0, got {checked['bank_divisor']:g}")

    # A switch as resistive as its segment would make the current fall
    # with a rising code, and the range check assumes it never does.
    for code in range(LAST_CODE):
        if _resistance(code + 1, checked) >= _resistance(code, checked):
            raise ConstantsError(f"R must fall as the code rises, but R({code + 1}) "
                                 f">= R({code})")

    # A strongly negative q can bend the law back at the ends of the range.
    logs = _log_ratios(checked)
    for code in range(LAST_CODE):
        if logs[code + 1] <= logs[code]:
            raise ConstantsError(f"I must rise strictly with the code, but I({code + 1}) "
                                 f"<= I({code}) with p = {checked['p']:g} and "
                                 f"q = {checked['q']:g}")
    return checked


def load_constants(path=None):
    """Read and validate a constants file, by default the design's own."""
    path = Path(DESIGN_FILE if path is None else path)
    try:
        with open(path, "rb") as stream:
            values = tomllib.load(stream)
    except FileNotFoundError:
        raise ConstantsError(f"constants file {path} not found") from None
    except OSError as error:
        raise ConstantsError(f"constants file {path} cannot be read "
                             f"({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConstantsError(f"constants file {path} is not valid TOML ({error})") from None

    try:
        return check_constants(values)
    except ConstantsError as error:
        raise ConstantsError(f"constants file {path}: {error}") from None


def _resolve(constants):
    return load_constants() if constants is None else check_constants(constants)


# ---------------------------------------------------------------------------
# Law
# ---------------------------------------------------------------------------

def _resistance(code, constants):
    total = constants["rbase"]
    for bit in range(BITS):
        if code >> bit & 1:
            total += constants[f"rsw_{bit}"]
        else:
            total += (1 << bit) * constants["rlsb"]
    return total


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= LAST_CODE:
        raise CalcError(f"code must be an integer from 0 to {LAST_CODE}, got {code!r}")


def resistance(code, constants=None):
    """Widlar resistance in ohms at a trim code, switches included."""
    _check_code(code)
    return _resistance(code, _resolve(constants))


def _bank_share(code, constants):
    return 1 - (constants["bank_units"] - code) / constants["bank_divisor"]


def _log_ratio(code, constants):
    read = constants["read_code"]
    stretch = math.log(_resistance(read, constants) / _resistance(code, constants))
    return (constants["p"] * stretch + constants["q"] * stretch * stretch
            + math.log(_bank_share(code, constants) / _bank_share(read, constants)))


def _log_ratios(constants):
    return [_log_ratio(code, constants) for code in range(LAST_CODE + 1)]


def stretch(code, constants=None):
    """ln R(read code) / R(code), the variable of the loop law."""
    _check_code(code)
    constants = _resolve(constants)
    return math.log(_resistance(constants["read_code"], constants)
                    / _resistance(code, constants))


def bank_share(code, constants=None):
    """Share of the loop current that reaches the sinks at a code."""
    _check_code(code)
    return _bank_share(code, _resolve(constants))


def current_ratios(constants=None):
    """I(code) / I(read code) for codes 0 to 31."""
    return [math.exp(value) for value in _log_ratios(_resolve(constants))]


def code_bits(code):
    """Trim bits of a code, trim4 first."""
    _check_code(code)
    return [code >> bit & 1 for bit in reversed(range(BITS))]


# ---------------------------------------------------------------------------
# Code search
# ---------------------------------------------------------------------------

def _check_current(value, name):
    if not _is_number(value):
        raise CalcError(f"{name} must be a finite number, got {value!r}")
    if value <= 0:
        raise CalcError(f"{name} must be positive, got {value:g} A")
    return float(value)


def _edges(log_ratios, margin):
    """Half a step past each end code, widened by the law's spread over corners."""
    widen = math.log1p(margin)
    low  = log_ratios[0] - (log_ratios[1] - log_ratios[0]) / 2 - widen
    high = log_ratios[LAST_CODE] + (log_ratios[LAST_CODE] - log_ratios[LAST_CODE - 1]) / 2 + widen
    return low, high


def reading_limits(constants=None, target=None):
    """Lowest and highest readings in amperes that still get a code."""
    constants = _resolve(constants)
    target = constants["target"] if target is None else _check_current(target, "target")
    low, high = _edges(_log_ratios(constants), constants["law_margin"])
    return target * math.exp(-high), target * math.exp(-low)


def _microamps(value):
    return f"{value * 1e6:.4g} uA"


def trim_code(reading, constants=None, target=None):
    """Nearest code in ln for a reading in amperes taken at the read code."""
    constants = _resolve(constants)
    reading = _check_current(reading, "reading")
    target = constants["target"] if target is None else _check_current(target, "target")

    log_ratios = _log_ratios(constants)
    low, high = _edges(log_ratios, constants["law_margin"])
    offset = math.log(target) - math.log(reading)

    if offset < low:
        highest = target * math.exp(-low)
        raise RangeError(f"reading {_microamps(reading)} is out of range at the code 0 end, "
                         f"{100 * (reading / highest - 1):.2f} % above the highest "
                         f"accepted reading {_microamps(highest)}")
    if offset > high:
        lowest = target * math.exp(-high)
        raise RangeError(f"reading {_microamps(reading)} is out of range at the "
                         f"code {LAST_CODE} end, {100 * (1 - reading / lowest):.2f} % "
                         f"below the lowest accepted reading {_microamps(lowest)}")

    return min(range(LAST_CODE + 1),
               key=lambda code: (abs(log_ratios[code] - offset), code))
