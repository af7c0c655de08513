# ---------------------------------------------------------------------------
# test_calc.py   Tests of the Oliwid trim calculator
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calc"

sys.path.insert(0, str(ROOT / "python"))

from oliwid_calc import (  # noqa: E402
    ConstantsError,
    RangeError,
    bank_share,
    check_constants,
    current_ratios,
    load_constants,
    reading_limits,
    resistance,
    stretch,
    trim_code,
)

# Fixed copy of the placeholder constants, so that the known answers below
# stay valid when design.toml takes the schematic's values.
PLACEHOLDER = {
    "rbase":        27000.0,
    "rlsb":         380.0,
    "rsw_0":        40.0,
    "rsw_1":        40.0,
    "rsw_2":        40.0,
    "rsw_3":        40.0,
    "rsw_4":        40.0,
    "p":            1.20,
    "q":            0.25,
    "bank_units":   31,
    "bank_divisor": 136,
    "law_margin":   0.0,
    "read_code":    16,
    "target":       2.0e-6,
}

ENVIRONMENT = {**os.environ, "PYTHONPATH": str(ROOT / "python")}


def run(*arguments, stdin=""):
    return subprocess.run([sys.executable, "-m", "oliwid_calc", *arguments],
                          input=stdin, capture_output=True, text=True,
                          env=ENVIRONMENT, cwd=ROOT, timeout=30)


def assert_refused(result, *words):
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.startswith("oliwid_calc: error: ")
    assert result.stderr.count("\n") == 1
    for word in words:
        assert word in result.stderr


def bits_line(code):
    return "bits = " + " ".join(str(code >> bit & 1) for bit in (4, 3, 2, 1, 0))


# ---------------------------------------------------------------------------
# Known answers, placeholder constants
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code, ohms", [
    (0,  38780.0),
    (1,  38440.0),
    (5,  36960.0),
    (16, 32740.0),
    (18, 32020.0),
    (31, 27200.0),
])
def test_resistance_known(code, ohms):
    assert resistance(code, PLACEHOLDER) == pytest.approx(ohms, abs=1e-9)


def hand_log_ratio(code):
    """The law typed out for the placeholder constants, apart from law.py."""
    ohms = 27000.0
    for bit in range(5):
        ohms += 40.0 if code >> bit & 1 else (1 << bit) * 380.0
    x = math.log(32740.0 / ohms)
    return 1.20 * x + 0.25 * x * x + math.log((105 + code) / 121)


@pytest.mark.parametrize("code, ratio", [
    (0,  0.7133148),
    (1,  0.7272300),
    (5,  0.7888951),
    (16, 1.0),
    (18, 1.0441484),
    (30, 1.3833562),
    (31, 1.4161084),
])
def test_ratios_known(code, ratio):
    ratios = current_ratios(PLACEHOLDER)
    assert len(ratios) == 32
    assert ratios[code] == pytest.approx(ratio, rel=1e-6)
    assert ratios[code] == pytest.approx(math.exp(hand_log_ratio(code)), rel=1e-12)


def test_bank_term_known():
    assert bank_share(0, PLACEHOLDER)  == pytest.approx(105 / 136, rel=1e-12)
    assert bank_share(16, PLACEHOLDER) == pytest.approx(121 / 136, rel=1e-12)
    assert bank_share(31, PLACEHOLDER) == 1.0

    # without the bank the same string gives the bare loop law
    bare = current_ratios(dict(PLACEHOLDER, bank_divisor=1e15))
    assert bare[0]  == pytest.approx(0.7133148 * 121 / 105, rel=1e-6)
    assert bare[31] == pytest.approx(1.4161084 * 121 / 136, rel=1e-6)


def test_stretch_known():
    assert stretch(16, PLACEHOLDER) == 0.0
    assert stretch(0, PLACEHOLDER)  == pytest.approx(math.log(32740 / 38780), rel=1e-12)
    assert stretch(31, PLACEHOLDER) == pytest.approx(math.log(32740 / 27200), rel=1e-12)


@pytest.mark.parametrize("reading, code", [
    (2.750e-6, 1),
    (2.600e-6, 4),
    (2.450e-6, 7),
    (2.370e-6, 8),
    (2.200e-6, 12),
    (1.947e-6, 17),
    (1.730e-6, 23),
    (1.600e-6, 26),
    (1.500e-6, 28),
    (1.470e-6, 29),
])
def test_code_known(reading, code):
    assert trim_code(reading, PLACEHOLDER) == code

    offset = math.log(2.0e-6 / reading)
    distances = [abs(hand_log_ratio(other) - offset) for other in range(32)]
    assert distances.index(min(distances)) == code


# Readings where the nearest code changes, from the law by hand: the
# geometric mean of the targets of the two codes.
@pytest.mark.parametrize("lower, boundary", [
    (0,  2.776857e-6),
    (15, 2.026604e-6),
    (16, 1.979323e-6),
    (30, 1.428942e-6),
])
def test_code_boundary_known(lower, boundary):
    assert trim_code(boundary * (1 + 2e-6), PLACEHOLDER) == lower
    assert trim_code(boundary * (1 - 2e-6), PLACEHOLDER) == lower + 1


def test_code_boundary_is_geometric():
    ratios = current_ratios(PLACEHOLDER)
    geometric  = 2.0e-6 / math.sqrt(ratios[30] * ratios[31])
    arithmetic = 2.0e-6 / ((ratios[30] + ratios[31]) / 2)
    assert arithmetic < geometric * (1 - 1e-5)

    assert trim_code(geometric * (1 + 1e-7), PLACEHOLDER) == 30
    assert trim_code(geometric * (1 - 1e-7), PLACEHOLDER) == 31
    assert trim_code((geometric + arithmetic) / 2, PLACEHOLDER) == 31


def test_nearer_code_wins_in_both_orders():
    ratios = current_ratios(PLACEHOLDER)
    for lower in (0, 7, 15, 16, 23, 30):
        middle = math.sqrt(ratios[lower] * ratios[lower + 1])
        near_lower  = 2.0e-6 / (middle / 1.001)
        near_higher = 2.0e-6 / (middle * 1.001)
        assert trim_code(near_lower, PLACEHOLDER) == lower
        assert trim_code(near_higher, PLACEHOLDER) == lower + 1


def test_limits_known():
    lowest, highest = reading_limits(PLACEHOLDER)
    assert lowest  == pytest.approx(1.395893e-6, rel=1e-6)
    assert highest == pytest.approx(2.831027e-6, rel=1e-6)


def test_limits_known_readings():
    assert trim_code(1.395893e-6 * (1 + 1e-5), PLACEHOLDER) == 31
    assert trim_code(2.831027e-6 * (1 - 1e-5), PLACEHOLDER) == 0
    with pytest.raises(RangeError, match="code 31 end"):
        trim_code(1.395893e-6 * (1 - 1e-5), PLACEHOLDER)
    with pytest.raises(RangeError, match="code 0 end"):
        trim_code(2.831027e-6 * (1 + 1e-5), PLACEHOLDER)


def test_target_scales_reading():
    assert trim_code(1.90e-6, PLACEHOLDER, target=1.90e-6) == 16
    assert trim_code(1.947e-6 * 0.9, PLACEHOLDER, target=1.8e-6) == 17


def test_switch_as_resistive_as_segment_refused():
    constants = dict(PLACEHOLDER, rsw_0=400.0)
    with pytest.raises(ConstantsError, match="R must fall"):
        check_constants(constants)


def test_falling_current_refused():
    # with q = -6 the slope of the loop law turns negative near code 31
    with pytest.raises(ConstantsError, match="I must rise strictly"):
        check_constants(dict(PLACEHOLDER, q=-6.0))
    check_constants(dict(PLACEHOLDER, q=-2.0))


@pytest.mark.parametrize("changes, words", [
    ({"bank_units": 30},      "bank_units must be the integer 31"),
    ({"bank_units": 31.0},    "bank_units must be the integer 31"),
    ({"bank_units": True},    "bank_units must be the integer 31"),
    ({"bank_divisor": 31},    "bank_divisor must exceed bank_units"),
    ({"bank_divisor": -136},  "bank_divisor must exceed bank_units"),
    ({"bank_divisor": "136"}, "bank_divisor must be a finite number"),
    ({"q": float("nan")},     "q must be a finite number"),
    ({"q": None},             "q must be a finite number"),
    ({"p": -1.52},            "p must be positive"),
    ({"read_code": 32},       "read_code must be an integer from 0 to 31"),
])
def test_bad_constants_refused(changes, words):
    with pytest.raises(ConstantsError, match=words):
        check_constants(dict(PLACEHOLDER, **changes))


def test_missing_and_unknown_keys_refused():
    for key in ("q", "bank_units", "bank_divisor"):
        constants = {name: value for name, value in PLACEHOLDER.items() if name != key}
        with pytest.raises(ConstantsError, match=f"missing key '{key}'"):
            check_constants(constants)
    with pytest.raises(ConstantsError, match="unknown key 'bank_unit'"):
        check_constants(dict(PLACEHOLDER, bank_unit=31))


# ---------------------------------------------------------------------------
# Design constants
# ---------------------------------------------------------------------------

def edge_readings(constants):
    logs = [math.log(ratio) for ratio in current_ratios(constants)]
    widen = math.log(1 + constants["law_margin"])
    low  = logs[0] - (logs[1] - logs[0]) / 2 - widen
    high = logs[31] + (logs[31] - logs[30]) / 2 + widen
    return constants["target"] * math.exp(-high), constants["target"] * math.exp(-low)


def test_ratios_rise_with_code():
    constants = load_constants()
    ratios = current_ratios(constants)
    assert ratios[constants["read_code"]] == 1.0
    assert all(upper > lower for lower, upper in zip(ratios, ratios[1:]))


def test_design_steps_even():
    # the bank's steps shrink with the code where the string's grow
    ratios = current_ratios()
    steps = [upper / lower - 1 for lower, upper in zip(ratios, ratios[1:])]
    assert 0.015 < min(steps) and max(steps) < 0.019
    assert max(steps) / min(steps) < 1.05


def test_target_gives_read_code():
    constants = load_constants()
    assert trim_code(constants["target"]) == constants["read_code"]

    result = run(f"{constants['target']!r}")
    code = constants["read_code"]
    assert result.returncode == 0
    assert result.stdout == f"code = {code}\n{bits_line(code)}\n"


def test_nearest_code_in_log():
    constants = load_constants()
    ratios = current_ratios(constants)
    lowest, highest = edge_readings(constants)
    target = constants["target"]

    first, last = lowest * (1 + 1e-9), highest * (1 - 1e-9)
    for step in range(41):
        reading = first * (last / first) ** (step / 40)
        distances = [abs(math.log(reading * ratio / target)) for ratio in ratios]
        assert trim_code(reading) == distances.index(min(distances))


def test_range_ends():
    lowest, highest = edge_readings(load_constants())
    assert reading_limits() == pytest.approx((lowest, highest), rel=1e-12)

    assert trim_code(lowest * (1 + 1e-9)) == 31
    assert trim_code(highest * (1 - 1e-9)) == 0
    with pytest.raises(RangeError, match="code 31 end"):
        trim_code(lowest * (1 - 1e-6))
    with pytest.raises(RangeError, match="code 0 end"):
        trim_code(highest * (1 + 1e-6))


def test_law_margin_widens_both_ends():
    narrow = {**PLACEHOLDER, "law_margin": 0.0}
    wide = {**PLACEHOLDER, "law_margin": 0.012}
    narrow_low, narrow_high = reading_limits(narrow)
    wide_low, wide_high = reading_limits(wide)
    assert wide_low == pytest.approx(narrow_low / 1.012, rel=1e-12)
    assert wide_high == pytest.approx(narrow_high * 1.012, rel=1e-12)

    # inside the margin the end code, past it a refusal, at both ends
    assert trim_code(narrow_high * 1.006, wide) == 0
    assert trim_code(narrow_low / 1.006, wide) == 31
    with pytest.raises(RangeError, match="code 0 end"):
        trim_code(narrow_high * 1.006, narrow)
    with pytest.raises(RangeError, match="code 31 end"):
        trim_code(narrow_low / 1.006, narrow)


@pytest.mark.parametrize("margin", [-0.001, 0.05, 0.2, "1 %", True])
def test_law_margin_out_of_domain(margin):
    with pytest.raises(ConstantsError, match="law_margin"):
        check_constants({**PLACEHOLDER, "law_margin": margin})


def test_range_ends_command_line():
    lowest, highest = edge_readings(load_constants())

    assert run(f"{lowest * (1 + 1e-6)!r}").stdout.startswith("code = 31\n")
    assert run(f"{highest * (1 - 1e-6)!r}").stdout.startswith("code = 0\n")
    assert_refused(run(f"{lowest * 0.99!r}"), "code 31 end", "1.00 % below")
    assert_refused(run(f"{highest * 1.02!r}"), "code 0 end", "2.00 % above")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["1.947e-6", "1.947u", "1.947uA", "1947n", "1.947 uA"])
def test_reading_formats(text):
    result = run("--constants", str(CASES / "placeholder.toml"), text)
    assert result.returncode == 0
    assert result.stdout == "code = 17\nbits = 1 0 0 0 1\n"
    assert result.stderr == ""


def test_stdin_reading():
    placeholder = str(CASES / "placeholder.toml")
    result = run("--constants", placeholder, "-", stdin="1.73uA\n")
    assert result.stdout == "code = 23\nbits = 1 0 1 1 1\n"
    assert_refused(run("--constants", placeholder, "-", stdin=""), "empty reading")
    assert_refused(run("--constants", placeholder, "-", stdin="1.7u\n2.0u\n"), "not a current")


def test_target_option():
    result = run("--constants", str(CASES / "placeholder.toml"), "--target", "1.8uA",
                 f"{1.947e-6 * 0.9!r}")
    assert result.stdout == "code = 17\nbits = 1 0 0 0 1\n"


@pytest.mark.parametrize("text, words", [
    ("",          ["empty reading"]),
    ("   ",       ["empty reading"]),
    ("text",      ["not a current"]),
    ("1.7u 2.0u", ["not a current"]),
    ("1.7x",      ["not a current"]),
    ("nan",       ["not a current"]),
    ("inf",       ["not a current"]),
    ("1e400",     ["too large"]),
    ("0",         ["must be positive"]),
    ("0.0uA",     ["must be positive"]),
    ("-1.7u",     ["must be positive"]),
    ("-2e-6",     ["must be positive"]),
])
def test_bad_reading(text, words):
    assert_refused(run(text), *words)


def test_bad_arguments():
    assert_refused(run(), "missing reading")
    assert_refused(run("1.9u", "2.0u"), "expected one reading")
    assert_refused(run("--gain", "2", "1.9u"), "unknown option")
    assert_refused(run("1.9u", "--target"), "needs a value")
    assert_refused(run("--target", "-1u", "1.9u"), "target must be positive")


def test_out_of_range_placeholder():
    placeholder = str(CASES / "placeholder.toml")
    assert_refused(run("--constants", placeholder, "2.9u"), "code 0 end", "2.44 % above")
    assert_refused(run("--constants", placeholder, "1.3u"), "code 31 end", "6.87 % below")
    assert run("--constants", placeholder, "2.83u").stdout.startswith("code = 0\n")
    assert run("--constants", placeholder, "1.396u").stdout.startswith("code = 31\n")


@pytest.mark.parametrize("name, words", [
    ("absent.toml",          ["not found"]),
    ("missing_p.toml",       ["missing key 'p'"]),
    ("missing_q.toml",       ["missing key 'q'"]),
    ("missing_bank.toml",    ["missing key 'bank_units', 'bank_divisor'"]),
    ("zero_p.toml",          ["p must be positive"]),
    ("text_q.toml",          ["q must be a finite number"]),
    ("negative_rsw.toml",    ["rsw_2 must not be negative"]),
    ("text_rlsb.toml",       ["rlsb must be a finite number"]),
    ("fraction_bank.toml",   ["bank_units must be the integer 31"]),
    ("small_divisor.toml",   ["bank_divisor must exceed bank_units"]),
    ("falling_current.toml", ["I must rise strictly"]),
    ("broken.toml",          ["not valid TOML"]),
])
def test_bad_constants_file(name, words):
    path = CASES / name
    assert_refused(run("--constants", str(path), "2.0u"), str(path), *words)
    with pytest.raises(ConstantsError):
        load_constants(path)
