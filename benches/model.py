#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Fit of the real-number model and its agreement
# ---------------------------------------------------------------------------
"""Usage:

    python3 benches/model.py agreement
    python3 benches/model.py sweep --params FILE --out CSV [--low-range]

agreement runs under signoff as a command bench. Any failed simulation,
missing value or Icarus error exits non-zero.
"""

import argparse
import json
import math
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import trimmed                                   # noqa: E402
from trimmed import BenchError, SINKS           # noqa: E402
from oliwid_calc import law                     # noqa: E402

MODEL        = ROOT / "model/oliwid.sv"
KELVIN       = 273.15
READ_CODE    = 16
VDD_READ     = 1.8
TEMP_READ    = 25.0
VDD_ENDS     = (1.62, 1.98)

# Fit
FIT_CODES    = (0, 31)
FIT_TEMPS    = (-20.0, 25.0, 70.0)

# Checks, at temperatures that the fit does not use and over both ends
END_TEMPS    = (-40.0, 85.0)
MIDDLE_TEMPS = (0.0, 55.0)
CHECK_CODES  = (1, 5, 8, 12, 15, 19, 23, 27, 30)
SUPPLY_CODES = (1, 15, 30)
SUPPLY_TEMPS = (-40.0, 0.0, 25.0, 55.0, 85.0)
SWEEP_TEMPS  = tuple(range(-40, 86, 5))

# Parameters of the loop law that the fit sets; the rest come from the design constants
FITTED     = ("I_READ", "P", "Q", "P_T", "P_TT", "Q_T", "Q_TT", "M", "M_CURVE", "K_VDD", "TEST_GAIN", "TEMP_C")
LOW_FITTED = ("LOW_RATIO", "LOW_RATIO_T", "LOW_RATIO_TT")


# ---------------------------------------------------------------------------
# Transistor points
# ---------------------------------------------------------------------------

def point_control(label, code, vdd, temp_c, low=False):
    """One operating point in test mode: the eight sinks, then TEST."""
    lines = [trimmed.pins_control(code, True, low, vsup=vdd) + f"set temp={temp_c:g}", "op"]
    lines += [f"let s{k} = i(vo{k})" for k in range(SINKS)]
    lines.append("let copy = -i(vtest)")
    lines.append(f'echo "{label}" ' + " ".join(f"$&s{k}" for k in range(SINKS)) + " $&copy")
    return "\n".join(lines) + "\n"


def simulate(points, name, low=False):
    """Sinks and TEST at each (code, vdd, temp_c), from one ngspice session in one range."""
    control = "".join(point_control(f"point{index}", *point, low=low) for index, point in enumerate(points))
    log = trimmed.run(trimmed.deck(control), name)
    results = []
    for index in range(len(points)):
        found = trimmed.rows(log, f"point{index}", width=SINKS + 1)
        if len(found) != 1:
            raise BenchError(f"{name} printed point {index} {len(found)} times")
        values = found[0]
        trimmed._need(values)
        results.append((values[:SINKS], values[SINKS]))
    return results


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def stretch(code, constants):
    """ln R(read code) / R(code), the variable of the loop law."""
    return law.stretch(code, constants)


def bank_ratio(code, constants):
    """Share of the loop current at the sinks, against that at the read code."""
    return law.bank_share(code, constants) / law.bank_share(READ_CODE, constants)


def fit_points():
    """Fit points by name: codes 0, 16 and 31 at each fit temperature, and the supply ends at 25 C."""
    points = {}
    for temp_c in FIT_TEMPS:
        points[f"read{temp_c:g}"] = (READ_CODE, VDD_READ, temp_c)
        for code in FIT_CODES:
            points[f"code{code}_{temp_c:g}"] = (code, VDD_READ, temp_c)
    points["low"] = (READ_CODE, VDD_ENDS[0], TEMP_READ)
    points["high"] = (READ_CODE, VDD_ENDS[1], TEMP_READ)
    return points


def fit_low_points():
    """Low-range fit points by name: the read code at each fit temperature, paired with fit points of the same name."""
    return {f"read{temp_c:g}": (READ_CODE, VDD_READ, temp_c) for temp_c in FIT_TEMPS}


def check_points():
    """Check points as (code, vdd, temp_c): every code at both ends, then the middle and the supply ends."""
    points = [(code, VDD_READ, temp_c) for temp_c in END_TEMPS for code in range(law.LAST_CODE + 1)]
    points += [(code, VDD_READ, temp_c) for temp_c in MIDDLE_TEMPS for code in CHECK_CODES]
    points += [(code, vdd, temp_c) for temp_c in SUPPLY_TEMPS for code in SUPPLY_CODES for vdd in VDD_ENDS]
    return points


def low_check_points():
    """Low-range check points: the ratio hardly moves with code or temperature, so fewer points than the 2.0 uA range."""
    codes = (0,) + CHECK_CODES + (law.LAST_CODE,)
    points = [(code, VDD_READ, temp_c) for temp_c in END_TEMPS for code in codes]
    points += [(code, VDD_READ, temp_c) for temp_c in MIDDLE_TEMPS for code in SUPPLY_CODES]
    points += [(code, vdd, temp_c) for temp_c in (END_TEMPS[0], TEMP_READ, END_TEMPS[1])
               for code in (SUPPLY_CODES[0], SUPPLY_CODES[-1]) for vdd in VDD_ENDS]
    return points


def mean(values):
    return sum(values) / len(values)


def solve(rows, values):
    """Exact solution of a small linear system by Gaussian elimination."""
    size = len(rows)
    matrix = [list(row) + [value] for row, value in zip(rows, values)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12:
            raise BenchError("the fit points give no independent solution")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [left - factor * right for left, right in zip(matrix[row], matrix[column])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


def fit(measured, corner_temp, constants):
    """Model parameters from the fit points' sink and TEST currents.

    At each fit temperature, ln I(code)/I(read code) less the bank term is
    P x + Q x^2 with x = ln R(16)/R(code), solved exactly from codes 0 and
    31, because the local exponent rises with the loop current as M1 leaves
    weak inversion. P and Q are then quadratic in T through the three fit
    temperatures, and ln I(16, T)/I(16, 25 C) is M u + M_CURVE u^2 with
    u = ln T/298.15 K.
    """
    read_sinks, read_test = measured[f"read{TEMP_READ:g}"]
    read = mean(read_sinks)

    stretches = [stretch(code, constants) for code in FIT_CODES]
    exponents, curvatures = [], []
    for temp_c in FIT_TEMPS:
        centre = mean(measured[f"read{temp_c:g}"][0])
        logs = [math.log(mean(measured[f"code{code}_{temp_c:g}"][0]) / centre / bank_ratio(code, constants))
                for code in FIT_CODES]
        exponent, curvature = solve([(x, x * x) for x in stretches], logs)
        exponents.append(exponent)
        curvatures.append(curvature)

    warm = [(1.0, temp_c - TEMP_READ, (temp_c - TEMP_READ) ** 2) for temp_c in FIT_TEMPS]
    p, p_t, p_tt = solve(warm, exponents)
    q, q_t, q_tt = solve(warm, curvatures)

    others = [temp_c for temp_c in FIT_TEMPS if temp_c != TEMP_READ]
    ratios = [math.log((temp_c + KELVIN) / (TEMP_READ + KELVIN)) for temp_c in others]
    logs = [math.log(mean(measured[f"read{temp_c:g}"][0]) / read) for temp_c in others]
    slope_m, curve_m = solve([(u, u * u) for u in ratios], logs)

    low, high = mean(measured["low"][0]), mean(measured["high"][0])
    k_vdd = (high - low) / (VDD_ENDS[1] - VDD_ENDS[0]) / read

    return {"I_READ": read, "P": p, "Q": q, "P_T": p_t, "P_TT": p_tt, "Q_T": q_t, "Q_TT": q_tt,
            "M": slope_m, "M_CURVE": curve_m, "K_VDD": k_vdd, "TEST_GAIN": read_test / read,
            "TEMP_C": float(corner_temp)}


def fit_low(measured, measured_low):
    """Low-range parameters from the read code in both ranges at each fit temperature.

    The low range is the same sink law times LOW_RATIO (1 + LOW_RATIO_T dT +
    LOW_RATIO_TT dT^2), so the ratio of the two ranges at the read code is
    taken at 25 C and its two terms are solved exactly from -20 and 70 C.
    """
    ratios = {}
    for temp_c in FIT_TEMPS:
        name = f"read{temp_c:g}"
        if name not in measured or name not in measured_low:
            raise BenchError(f"the low-range fit has no point {name} in both ranges")
        high, low = measured[name][0], measured_low[name][0]
        trimmed._need(list(high) + list(low))
        ratios[temp_c] = mean(low) / mean(high)

    ratio = ratios[TEMP_READ]
    others = [temp_c for temp_c in FIT_TEMPS if temp_c != TEMP_READ]
    warm = [(temp_c - TEMP_READ, (temp_c - TEMP_READ) ** 2) for temp_c in others]
    slope, curve = solve(warm, [ratios[temp_c] / ratio - 1 for temp_c in others])
    return {"LOW_RATIO": ratio, "LOW_RATIO_T": slope, "LOW_RATIO_TT": curve}


def design_parameters(constants):
    """Resistor string and bank of the model, from the calculator's constants."""
    values = {"RBASE": constants["rbase"], "RLSB": constants["rlsb"]}
    values.update({f"RSW_{bit}": constants[f"rsw_{bit}"] for bit in range(law.BITS)})
    values["BANK_UNITS"] = constants["bank_units"]
    values["BANK_DIVISOR"] = constants["bank_divisor"]
    return values


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

TESTBENCH = """\
module model_points;
    real vdd, vss;
    logic en, tmode, low_range;
    logic [4:0] code;
{wires}
{instances}
    initial begin
        vss = 0.0;
        en = 1'b1;
        tmode = 1'b1;
        low_range = 1'b0;
{steps}
        $finish;
    end
endmodule
"""


def overrides(parameters, temp_c=None):
    values = dict(parameters)
    if temp_c is not None:
        values["TEMP_C"] = float(temp_c)
    return ", ".join(f".{key}({number})" if isinstance(number, int) else f".{key}({float(number)!r})"
                     for key, number in values.items())


def instance(parameters, tag, temp_c=None):
    outputs = ", ".join(f".iout{k}(iout{k}_{tag})" for k in range(SINKS))
    return (f"    oliwid #({overrides(parameters, temp_c)}) dut_{tag} (\n"
            f"        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode), .low_range(low_range),\n"
            f"        .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]), .trim4(code[4]),\n"
            f"        {outputs}, .test(test_{tag}));\n")


def wires(tag):
    return "    real " + ", ".join([f"iout{k}_{tag}" for k in range(SINKS)] + [f"test_{tag}"]) + ";"


def display(label, tag):
    names = ", ".join([f"iout{k}_{tag}" for k in range(SINKS)] + [f"test_{tag}"])
    return f'        $display("{label}' + " %e" * (SINKS + 1) + f'", {names});'


def icarus(source, folder, name):
    """Compile and run a generated testbench with the model; its output."""
    bench = folder / f"{name}.sv"
    bench.write_text(source)
    binary = folder / f"{name}.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(bench), str(MODEL)],
                               capture_output=True, text=True)
        if built.returncode != 0 or built.stderr.strip():
            raise BenchError(f"iverilog failed on {name}: {(built.stderr.strip() or 'no message').splitlines()[0]}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"Icarus is missing: {error.filename}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise BenchError(f"vvp failed on {name}")
    return done.stdout


def model_points(parameters, points, folder, low=False):
    """Model sinks and TEST at each (code, vdd, temp_c) in one range, one instance for each temperature."""
    temps = sorted({temp_c for _, _, temp_c in points})
    tags = {temp_c: f"t{index}" for index, temp_c in enumerate(temps)}
    steps = [f"        low_range = 1'b{int(low)};"]
    for index, (code, vdd, temp_c) in enumerate(points):
        steps += [f"        vdd = {vdd!r};", f"        code = 5'd{code};", "        #1;",
                  display(f"point{index}", tags[temp_c])]
    source = TESTBENCH.format(wires="\n".join(wires(tag) for tag in tags.values()),
                              instances="".join(instance(parameters, tag, temp_c) for temp_c, tag in tags.items()),
                              steps="\n".join(steps))
    output = icarus(source, folder, "model_points_low" if low else "model_points")
    results = []
    for index in range(len(points)):
        found = trimmed.rows(output, f"point{index}", width=SINKS + 1)
        values = found[0]
        if any(not math.isfinite(number) or number <= 0 for number in values):
            raise BenchError(f"the model gave {values} at point {index}")
        results.append((values[:SINKS], values[SINKS]))
    return results


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def point_errors(transistors, model):
    """Worst relative difference of any sink or TEST at each point."""
    if not transistors or len(transistors) != len(model):
        raise BenchError("the transistor and model points do not pair up")
    errors = []
    for (sinks, copy), (model_sinks, model_copy) in zip(transistors, model):
        trimmed._need(sinks + [copy] + model_sinks + [model_copy])
        pairs = list(zip(sinks, model_sinks)) + [(copy, model_copy)]
        errors.append(max(abs(modelled / measured - 1) for measured, modelled in pairs))
    return errors


def error_pct(transistors, model):
    """Worst relative difference of any sink or TEST over every point, in percent."""
    return max(point_errors(transistors, model)) * 100


def write_checks(path, points, transistors, model, errors):
    lines = ["temp_c,vdd,code,transistor_a,model_a,error_pct"]
    for (code, vdd, temp_c), (sinks, _), (model_sinks, _), error in zip(points, transistors, model, errors):
        lines.append(f"{temp_c:g},{vdd},{code},{mean(sinks):.6e},{mean(model_sinks):.6e},{error * 100:.4f}")
    path.write_text("\n".join(lines) + "\n")


def measure(points, name, low=False):
    names = list(points)
    return dict(zip(names, simulate([points[key] for key in names], name, low)))


def judge(parameters, folder, low=False):
    """Transistors against the model at the check points of one range; prints the worst point and figure."""
    prefix, suffix = ("low_", "_low") if low else ("", "")
    checks = low_check_points() if low else check_points()
    transistors = simulate(checks, f"model_check{suffix}", low)
    model = model_points(parameters, checks, folder, low)
    errors = point_errors(transistors, model)
    write_checks(folder / f"model_check{suffix}.csv", checks, transistors, model, errors)

    worst = errors.index(max(errors))
    code, vdd, temp_c = checks[worst]
    print(f"{prefix}worst_code = {code}")
    print(f"{prefix}worst_vdd = {vdd:g}")
    print(f"{prefix}worst_temp_c = {temp_c:g}")
    print(f"{prefix}error_pct = {error_pct(transistors, model):.4f}")


def mode_agreement():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    constants = law.load_constants()

    # fit in both ranges
    measured = measure(fit_points(), "model_fit")
    measured_low = measure(fit_low_points(), "model_fit_low", low=True)
    parameters = fit(measured, corner_temp, constants)
    parameters.update(fit_low(measured, measured_low))
    parameters.update(design_parameters(constants))
    (folder / "model_params.json").write_text(json.dumps(parameters, indent=2) + "\n")
    for key in FITTED + LOW_FITTED:
        print(f"fit_{key.lower()} = {parameters[key]:.6g}")

    # checks, 2.0 uA range then 200 nA range
    judge(parameters, folder)
    judge(parameters, folder, low=True)


# ---------------------------------------------------------------------------
# Sweep for the datasheet
# ---------------------------------------------------------------------------

def mode_sweep(params_path, out_path, low_range=False):
    try:
        parameters = json.loads(pathlib.Path(params_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the parameters {params_path}: {error}") from None
    if not isinstance(parameters, dict):
        raise BenchError(f"the parameters {params_path} are no table")
    missing = [key for key in FITTED + (LOW_FITTED if low_range else ()) if key not in parameters]
    if missing:
        raise BenchError(f"the parameters lack {', '.join(missing)}")

    ranges = (0, 1) if low_range else (0,)
    instances = "".join(instance(parameters, f"t{index}", temp_c) for index, temp_c in enumerate(SWEEP_TEMPS))
    declared = "\n".join(wires(f"t{index}") for index in range(len(SWEEP_TEMPS)))
    steps = []
    for low in ranges:
        steps.append(f"        low_range = 1'b{low};")
        for vdd in (VDD_ENDS[0], VDD_READ, VDD_ENDS[1]):
            for code in range(law.LAST_CODE + 1):
                steps += [f"        vdd = {vdd!r};", f"        code = 5'd{code};", "        #1;"]
                steps += [display(f"r{low}_v{vdd}_c{code}_t{index}", f"t{index}") for index in range(len(SWEEP_TEMPS))]
    source = TESTBENCH.format(wires=declared, instances=instances, steps="\n".join(steps))

    with tempfile.TemporaryDirectory() as scratch:
        output = icarus(source, pathlib.Path(scratch), "model_sweep")

    lines = ["temp_c,vdd,code,iout_a,test_a,low_range"]
    for low in ranges:
        for vdd in (VDD_ENDS[0], VDD_READ, VDD_ENDS[1]):
            for code in range(law.LAST_CODE + 1):
                for index, temp_c in enumerate(SWEEP_TEMPS):
                    values = trimmed.rows(output, f"r{low}_v{vdd}_c{code}_t{index}", width=SINKS + 1)[0]
                    if any(not math.isfinite(number) for number in values):
                        raise BenchError(f"the model gave no number at {temp_c} C, {vdd} V, code {code}")
                    lines.append(f"{temp_c},{vdd},{code},{values[0]:.6e},{values[SINKS]:.6e},{low}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="model.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("agreement")
    sweep = modes.add_parser("sweep")
    sweep.add_argument("--params", required=True)
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--low-range", action="store_true", help="add the 200 nA range after the 2.0 uA range")
    options = parser.parse_args(arguments)
    try:
        if options.mode == "agreement":
            mode_agreement()
        else:
            mode_sweep(options.params, options.out, options.low_range)
    except (BenchError, law.CalcError, KeyError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
