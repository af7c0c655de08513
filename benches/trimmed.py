#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trimmed.py   Benches that trim the part before they measure
# ---------------------------------------------------------------------------
"""Reads TEST at the read code and 25 C, asks the calculator for the code,
then measures the trimmed part. Runs under signoff as a command bench:

    python3 benches/trimmed.py trim|ptat|supply|compliance|function|ratio

Each mode prints its figures as 'name = value'. Any failed simulation,
missing value or inconsistent re-read exits non-zero.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import oliwid_calc  # noqa: E402

TARGET     = 2.0e-6
LOW_TARGET = 2.0e-7
T_REF      = 298.15
SINKS      = 8
READ_CODE  = 16
PTAT_TEMPS = (-40, -15, 0, 25, 50, 85)
REREAD_TOL = 1e-6


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def ptat_line(temp_c):
    """2.0 uA x T / 298.15 K."""
    return TARGET * (temp_c + 273.15) / T_REF


def trimmed_error_pct(currents, target):
    """Largest deviation of any sink from its target, in percent."""
    _need(currents)
    return max(abs(current / target - 1) for current in currents) * 100


def ptat_error_pct(sweep):
    """Largest deviation of any sink from the PTAT line through its own 25 C value.

    sweep maps temperature in C to the list of sink currents.
    """
    if 25 not in sweep:
        raise BenchError("the sweep has no 25 C point to set the line")
    worst = 0.0
    for sink, reference in enumerate(sweep[25]):
        _need([reference])
        for temp_c, currents in sweep.items():
            line = reference * (temp_c + 273.15) / T_REF
            worst = max(worst, abs(currents[sink] / line - 1))
    return worst * 100


def copy_error_pct(test, currents):
    """Largest deviation of the TEST current from any one sink, in percent."""
    _need(currents)
    _need([test])
    return max(abs(test / current - 1) for current in currents) * 100


def spread_pct(values, reference):
    """Largest deviation of a swept current from its reference value, in percent."""
    _need(values + [reference])
    return max(abs(value / reference - 1) for value in values) * 100


def span_pct(values):
    """(max - min) / min of a swept current, in percent."""
    _need(values)
    return (max(values) / min(values) - 1) * 100


def _need(currents):
    if not currents:
        raise BenchError("no current to judge")
    for current in currents:
        if not isinstance(current, float) or not math.isfinite(current) or current <= 0:
            raise BenchError(f"a sink current of {current!r} is no reading")


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

FIXTURE = """\
.param code={code} tmode_level=1 en_level=1 low_level=0
.param vsup={{vdd}}
.param vpin={{vsup}}
vsupply vdd 0 {{vsup}}
ven en_src 0 {{vpin*en_level}}
ren en_src en 1k
vtm tm_src 0 {{vpin*tmode_level}}
rtm tm_src tmode 1k
vlow low_src 0 {{vpin*low_level}}
rlow low_src low_range 1k
vb0 b0_src 0 {{vpin*(floor(code/1)-2*floor(code/2))}}
vb1 b1_src 0 {{vpin*(floor(code/2)-2*floor(code/4))}}
vb2 b2_src 0 {{vpin*(floor(code/4)-2*floor(code/8))}}
vb3 b3_src 0 {{vpin*(floor(code/8)-2*floor(code/16))}}
vb4 b4_src 0 {{vpin*(floor(code/16)-2*floor(code/32))}}
rb0 b0_src trim0 1k
rb1 b1_src trim1 1k
rb2 b2_src trim2 1k
rb3 b3_src trim3 1k
rb4 b4_src trim4 1k
vtest test_src 0 0.9
rtest test_src test 1k
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range """ + " ".join(f"iout{k}" for k in range(SINKS)) + """ test oliwid
"""

def column_sinks(vpix="1.4"):
    """Each sink on its column line, read by an ammeter in front of the pin."""
    return f".include {ROOT}/benches/column_load.sp\nvpix vpix 0 {vpix}\n" + "".join(
        f"xload{k} col{k} vdd vpix 0 column_load\nvo{k} col{k} iout{k} 0\n" for k in range(SINKS))

# Each sink held by a source, for the compliance sweep
HELD_SINKS = "".join(f"vo{k} iout{k} 0 0.9\n" for k in range(SINKS))


def pins_control(code, tmode, low=False, vsup=None):
    """Pin sources for a code and mode, at the present supply or at vsup.

    The sources are altered rather than the deck's parameters, because each
    reset reads the whole deck again, which cost about 2.6 s a point.
    """
    lines = [] if vsup is None else [f"alter vsupply dc = {vsup:.4f}"]
    lines.append("let vpin = @vsupply[dc]")
    levels = {"ven": 1, "vtm": int(tmode), "vlow": int(low)}
    levels.update({f"vb{bit}": (code >> bit) & 1 for bit in range(5)})
    for source, level in levels.items():
        lines += [f"let level = vpin * {level}", f"alter {source} dc = $&level"]
    return "\n".join(lines) + "\n"


def read_control(temp_c=25):
    """Control lines that read TEST at the read code and print it."""
    return pins_control(READ_CODE, True) + f"""\
set temp={temp_c}
op
let reading = -i(vtest)
echo "reading_a = $&reading"
"""


def set_code_control(code, temp_c):
    """Apply the code and leave test mode."""
    return pins_control(code, False) + f"set temp={temp_c}\n"


def range_control(low, code, temp_c):
    """Select a range with the supply up; the code and the mismatch draw stay."""
    return pins_control(code, False, low) + f"set temp={temp_c}\n"


def sinks_control(label, held=False):
    """Read every sink. A held sink's source counts the current out of it, an ammeter the current into the pin."""
    sign = "-" if held else ""
    lines = ["op"]
    lines += [f"let s{k} = {sign}i(vo{k})" for k in range(SINKS)]
    lines.append(f'echo "{label}" ' + " ".join(f"$&s{k}" for k in range(SINKS)))
    return "\n".join(lines) + "\n"


RESISTOR_MODELS = re.compile(r'(?im)^\.include\s+"?(?:\S*/)?models_resistors\.spice"?[ \t]*$')


def resistor_variant(header):
    """The header with a variant of the kit's resistor models, from [spice] include, in place of the kit's own.

    ngspice keeps the first of two subcircuits of one name and numparam then
    garbles its parameters, so the variant must replace the kit's file, not follow it.
    """
    includes = list(RESISTOR_MODELS.finditer(header))
    if len(includes) < 2:
        return header
    if len(includes) > 2:
        raise BenchError("the header includes more than one variant of the resistor models")
    kit, variant = includes
    return header[:kit.start()] + variant.group(0) + header[kit.end():variant.start()] + header[variant.end():]


def circuit():
    """The models, the cells as signoff gives them, and the top level that wires them."""
    header = resistor_variant(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = (ROOT / "cells/oliwid.spice").read_text()
    # The leaf cells come from signoff's netlist alone, drawn or not.
    top = re.sub(r"(?im)^\.include .*$", "", top)
    return "\n".join([header, netlist, top])


def deck(control, code=READ_CODE, held=False):
    return "\n".join([
        "* oliwid trimmed bench",
        circuit(),
        FIXTURE.format(code=code),
        HELD_SINKS if held else column_sinks(),
        ".control",
        "set num_threads=1",
        "option klu",
        # The direct Newton never converges here, so the op goes straight to
        # gmin stepping, with each step bounded.
        "optran 0 1 1 1u 2m 0",
        "option itl2=15",
        control,
        ".endc",
        ".end",
        "",
    ])


def run(text, name):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"^\s*(Error|ERROR|Fatal)|error:|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    if "Transient op finished" in log:
        raise BenchError(f"an operating point of {name} converged only by the transient fallback")
    return log


def rows(log, label, width=SINKS):
    """Every line 'label v0 v1 ...' of a log, as lists of floats."""
    found = []
    for line in log.split("\n"):
        words = line.split()
        if words and words[0] == label:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"unreadable line in the log: {line.strip()}") from None
            if len(values) != width:
                raise BenchError(f"expected {width} values after {label}, got {len(values)}")
            found.append(values)
    if not found:
        raise BenchError(f"the log has no line {label}")
    return found


def value(log, name):
    match = re.findall(rf"(?m)^{name} = (\S+)", log)
    if not match:
        raise BenchError(f"the log has no {name}")
    try:
        return float(match[-1])
    except ValueError:
        raise BenchError(f"{name} = {match[-1]} is no number") from None


# ---------------------------------------------------------------------------
# Trim
# ---------------------------------------------------------------------------

def code_for(reading):
    """The calculator's code for a TEST reading, as the tester would get it."""
    try:
        code = oliwid_calc.trim_code(reading)
    except oliwid_calc.CalcError as error:
        raise BenchError(f"the calculator refused the reading {reading:.4e} A: {error}") from None
    print(f"reading_ua = {reading * 1e6:.5f}")
    print(f"code = {code}")
    return code


def read_and_trim():
    """Session A reads TEST; the calculator turns the reading into a code."""
    log = run(deck(read_control()), "read")
    reading = value(log, "reading_a")
    return reading, code_for(reading)


def reread_check(log, reading):
    """Session B reads TEST again; the mismatch draw must be the same as in session A."""
    again = value(log, "reading_a")
    if abs(again / reading - 1) > REREAD_TOL:
        raise BenchError(f"the two sessions read {reading:.6e} and {again:.6e} A, so they drew different samples")


# ---------------------------------------------------------------------------
# Modes
# ---------------------------------------------------------------------------

def mode_trim():
    reading, code = read_and_trim()
    control = read_control() + set_code_control(code, 25) + sinks_control("sinks")
    control += range_control(True, code, 25) + sinks_control("low_sinks")
    log = run(deck(control), "trimmed")
    reread_check(log, reading)
    currents = rows(log, "sinks")[0]
    low = rows(log, "low_sinks")[0]
    print(f"error_pct = {trimmed_error_pct(currents, TARGET):.4f}")
    print(f"low_error_pct = {trimmed_error_pct(low, LOW_TARGET):.4f}")


def mode_ptat():
    reading, code = read_and_trim()
    control = read_control() + set_code_control(code, 25)
    for prefix, low in (("at", False), ("low_at", True)):
        control += range_control(low, code, 25)
        for temp_c in PTAT_TEMPS:
            control += f"set temp={temp_c}\n" + sinks_control(f"{prefix}{temp_c + 100}")
    log = run(deck(control), "ptat")
    reread_check(log, reading)
    for prefix, name in (("at", "error_pct"), ("low_at", "low_error_pct")):
        sweep = {temp_c: rows(log, f"{prefix}{temp_c + 100}")[0] for temp_c in PTAT_TEMPS}
        print(f"{name} = {ptat_error_pct(sweep):.4f}")


def swept_change(name, steps, held=False, axis=None, span=False):
    """Trim, then compare every sink over a sweep with its value before the sweep, in both ranges.

    steps gives the control lines that set each point of the sweep, from the
    code and the range. With axis,
    a (name, values) pair, the swept currents also go to NAME.csv and
    NAME_low.csv in the run folder. With span, each sink is judged by
    (max - min) / min over the sweep alone, since the point before the sweep
    lies inside it. Returns the figures of the 2.0 uA and the 200 nA range.
    """
    reading, code = read_and_trim()
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    control = read_control() + set_code_control(code, temp_c)
    for prefix, low in (("", False), ("low_", True)):
        control += range_control(low, code, temp_c) + sinks_control(f"{prefix}nominal", held)
        control += "".join(step + sinks_control(f"{prefix}swept", held) for step in steps(code, low))
    log = run(deck(control, held=held), name)
    reread_check(log, reading)
    figures = []
    for prefix in ("", "low_"):
        nominal, swept = rows(log, f"{prefix}nominal")[0], rows(log, f"{prefix}swept")
        if len(swept) != len(steps(code, False)):
            raise BenchError(f"the {name} sweep lost a point")
        if axis:
            write_curve(name + ("_low" if prefix else ""), axis, swept)
        if span:
            figures.append(max(span_pct([point[sink] for point in swept]) for sink in range(SINKS)))
        else:
            figures.append(max(spread_pct([point[sink] for point in swept], nominal[sink]) for sink in range(SINKS)))
    return figures


def write_curve(name, axis, swept):
    label, points = axis
    header = ",".join([label] + [f"iout{k}_a" for k in range(SINKS)])
    lines = [f"{point:.4f}," + ",".join(f"{current:.6e}" for current in currents)
             for point, currents in zip(points, swept, strict=True)]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / f"{name}.csv").write_text("\n".join([header] + lines) + "\n")


def mode_supply():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    volts = [1.62 + 0.04 * step for step in range(10)]
    def steps(code, low):
        return [pins_control(code, False, low, vsup=level) + f"set temp={temp_c}\n" for level in volts]
    high, low = swept_change('supply', steps, span=True)
    print(f"change_pct = {high:.4f}")
    print(f"low_change_pct = {low:.4f}")


def mode_compliance():
    volts = [0.4 + 0.1 * step for step in range(12)]
    def steps(code, low):
        return ["".join(f"alter vo{k} dc={level:.2f}\n" for k in range(SINKS)) for level in volts]
    high, low = swept_change('compliance', steps, held=True, axis=('vout_v', volts))
    print(f"change_pct = {high:.4f}")
    print(f"low_change_pct = {low:.4f}")


def mode_ratio():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    control = read_control(temp_c)
    control += "".join(f"let s{k} = i(vo{k})\n" for k in range(SINKS))
    control += 'echo "sinks" ' + " ".join(f"$&s{k}" for k in range(SINKS)) + "\n"
    log = run(deck(control), "ratio")
    test = value(log, "reading_a")
    currents = rows(log, "sinks")[0]
    worst = copy_error_pct(test, currents)
    mean = sum(currents) / len(currents)
    print(f"test_ua = {test * 1e6:.5f}")
    print(f"sink_ua = {mean * 1e6:.5f}")
    print(f"offset_pct = {(test / mean - 1) * 100:.4f}")
    print(f"ratio_pct = {worst:.4f}")


FUNCTION_FIXTURE = """\
vsupply vdd 0 pwl(0 0 10u {{vdd}})
ven en_src 0 pwl(0 0 20u 0 20.02u {{vdd}})
ren en_src en 1k
vtm tm_src 0 pwl(0 0 20u 0 20.02u {{vdd}} {switch}u {{vdd}} {switch_end}u 0)
rtm tm_src tmode 1k
vlow low_src 0 0
rlow low_src low_range 1k
{trim_sources}
vtest test_src 0 0.9
rtest test_src test 1k
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 tmode low_range {sinks} test oliwid
"""


def function_deck(code, temp_c, stop_us, switch_us):
    """The part as the tester uses it: pins with edges, TEST held at 0.9 V, column loads."""
    trim = []
    for bit in range(5):
        before = (READ_CODE >> bit) & 1
        after = (code >> bit) & 1
        trim.append(f"vb{bit} b{bit}_src 0 pwl(0 0 20u 0 20.02u {{vdd*{before}}} {switch_us}u {{vdd*{before}}} "
                    f"{switch_us + 0.02:.2f}u {{vdd*{after}}})")
        trim.append(f"rb{bit} b{bit}_src trim{bit} 1k")
    fixture = FUNCTION_FIXTURE.format(switch=switch_us, switch_end=f"{switch_us + 0.02:.2f}",
                                      trim_sources="\n".join(trim),
                                      sinks=" ".join(f"iout{k}" for k in range(SINKS)))
    measures = [f"meas tran s{k} avg i(vo{k}) from={stop_us - 20}u to={stop_us}u" for k in range(SINKS)]
    control = [f"set temp={temp_c}", f"tran 20n {stop_us}u uic",
               f"meas tran reading avg i(vtest) from={switch_us - 10}u to={switch_us}u",
               'echo "reading_f = $&reading"', *measures,
               'echo "sinks" ' + " ".join(f"$&s{k}" for k in range(SINKS))]
    return "\n".join(["* oliwid function bench", circuit(), fixture, column_sinks("pwl(0 0 10u 1.4)"),
                      ".control", "set num_threads=1", "option klu", *control, ".endc", ".end", ""])


def mode_function():
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    read_log = run(function_deck(READ_CODE, 25, 120, 100), "function_read")
    code = code_for(-value(read_log, "reading_f"))
    log = run(function_deck(code, temp_c, 200, 100), "function_run")
    currents = rows(log, "sinks")[0]
    for sink, current in enumerate(currents):
        print(f"iout{sink}_ua = {current * 1e6:.5f}")
    print(f"error_pct = {trimmed_error_pct(currents, ptat_line(temp_c)):.4f}")


MODES = {"trim": mode_trim, "ptat": mode_ptat, "supply": mode_supply, "compliance": mode_compliance,
         "function": mode_function, "ratio": mode_ratio}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: trimmed.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        MODES[arguments[0]]()
    except (BenchError, KeyError, OSError) as error:
        print(f"trimmed.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
