#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   Fit of the real-number model and its agreement
# ---------------------------------------------------------------------------
"""Usage:

    python3 benches/model.py agreement
    python3 benches/model.py sweep --params FILE --out CSV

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

MODEL       = ROOT / "model/oliwid.sv"
READ_CODE   = 16
VDD_READ    = 1.8
TEMP_READ   = 25.0
VDD_ENDS    = (1.62, 1.98)
FIT_CODES   = (0, 31)
CHECK_CODES = (1, 5, 8, 12, 15, 19, 23, 27, 30)
CHECK_VDDS  = (1.62, 1.8, 1.98)
SWEEP_TEMPS = tuple(range(-40, 86, 5))

# Parameters of the loop law that the fit sets; the rest come from the design constants
FITTED = ("I_READ", "P", "Q", "M", "K_VDD", "TEST_GAIN", "TEMP_C")


# ---------------------------------------------------------------------------
# Transistor points
# ---------------------------------------------------------------------------

def point_control(label, code, vdd, temp_c):
    """One operating point in test mode: the eight sinks, then TEST."""
    lines = [f"alterparam code={code}", "alterparam tmode_level=1", f"alterparam vsup={vdd:.4f}",
             "reset", f"set temp={temp_c:g}", "op"]
    lines += [f"let s{k} = i(vo{k})" for k in range(SINKS)]
    lines.append("let copy = -i(vtest)")
    lines.append(f'echo "{label}" ' + " ".join(f"$&s{k}" for k in range(SINKS)) + " $&copy")
    return "\n".join(lines) + "\n"


def simulate(points, name):
    """Sinks and TEST at each (code, vdd, temp_c), from one ngspice session."""
    control = "".join(point_control(f"point{index}", *point) for index, point in enumerate(points))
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
    return math.log(law.resistance(READ_CODE, constants) / law.resistance(code, constants))


def fit_points(corner_temp):
    """Fit points, and the temperature that sets the exponent m.

    At a corner that sits at 25 C the exponent is taken from 85 C instead.
    """
    temp_m = corner_temp if abs(corner_temp - TEMP_READ) > 1 else 85.0
    points = {"read": (READ_CODE, VDD_READ, TEMP_READ),
              "temp": (READ_CODE, VDD_READ, temp_m),
              "centre": (READ_CODE, VDD_READ, corner_temp),
              "low": (READ_CODE, VDD_ENDS[0], corner_temp),
              "high": (READ_CODE, VDD_ENDS[1], corner_temp)}
    for code in FIT_CODES:
        points[f"code{code}"] = (code, VDD_READ, corner_temp)
    return points, temp_m


def mean(values):
    return sum(values) / len(values)


def fit(measured, corner_temp, temp_m, constants):
    """Model parameters from the fit points' sink and TEST currents.

    ln I(code) / I(read code) = P x + Q x^2 with x = ln R(16)/R(code), solved
    exactly from codes 0 and 31, because the local exponent rises with the
    loop current as M1 leaves weak inversion.
    """
    kelvin = 273.15
    read = mean(measured["read"][0])
    centre_sinks, centre_test = measured["centre"]
    centre = mean(centre_sinks)

    slope_m = math.log(mean(measured["temp"][0]) / read) / math.log((temp_m + kelvin) / (TEMP_READ + kelvin))

    (x0, x1), (y0, y1) = [[stretch(code, constants) for code in FIT_CODES],
                          [math.log(mean(measured[f"code{code}"][0]) / centre) for code in FIT_CODES]]
    determinant = x0 * x1 * x1 - x1 * x0 * x0
    if abs(determinant) < 1e-12:
        raise BenchError("codes 0 and 31 give no independent fit of the loop law")
    exponent = (y0 * x1 * x1 - y1 * x0 * x0) / determinant
    curvature = (x0 * y1 - x1 * y0) / determinant

    low, high = mean(measured["low"][0]), mean(measured["high"][0])
    k_vdd = (high - low) / (VDD_ENDS[1] - VDD_ENDS[0]) / centre

    return {"I_READ": read, "P": exponent, "Q": curvature, "M": slope_m, "K_VDD": k_vdd,
            "TEST_GAIN": centre_test / centre, "TEMP_C": float(corner_temp)}


def design_parameters(constants):
    """Resistor string of the model, from the calculator's constants."""
    values = {"RBASE": constants["rbase"], "RLSB": constants["rlsb"]}
    values.update({f"RSW_{bit}": constants[f"rsw_{bit}"] for bit in range(law.BITS)})
    return values


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

TESTBENCH = """\
module model_points;
    real vdd, vss;
    logic en, tmode;
    logic [4:0] code;
{wires}
{instances}
    initial begin
        vss = 0.0;
        en = 1'b1;
        tmode = 1'b1;
{steps}
        $finish;
    end
endmodule
"""


def overrides(parameters, temp_c=None):
    values = dict(parameters)
    if temp_c is not None:
        values["TEMP_C"] = float(temp_c)
    return ", ".join(f".{key}({float(number)!r})" for key, number in values.items())


def instance(parameters, tag, temp_c=None):
    outputs = ", ".join(f".iout{k}(iout{k}_{tag})" for k in range(SINKS))
    return (f"    oliwid #({overrides(parameters, temp_c)}) dut_{tag} (\n"
            f"        .vdd(vdd), .vss(vss), .en(en), .tmode(tmode),\n"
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


def model_points(parameters, points, folder):
    """Model sinks and TEST at each (code, vdd) at the parameters' own temperature."""
    steps = []
    for index, (code, vdd) in enumerate(points):
        steps += [f"        vdd = {vdd!r};", f"        code = 5'd{code};", "        #1;", display(f"point{index}", "m")]
    source = TESTBENCH.format(wires=wires("m"), instances=instance(parameters, "m"), steps="\n".join(steps))
    output = icarus(source, folder, "model_points")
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

def error_pct(transistors, model):
    """Worst relative difference of any sink or TEST, in percent."""
    if not transistors or len(transistors) != len(model):
        raise BenchError("the transistor and model points do not pair up")
    worst = 0.0
    for (sinks, copy), (model_sinks, model_copy) in zip(transistors, model):
        trimmed._need(sinks + [copy] + model_sinks + [model_copy])
        pairs = list(zip(sinks, model_sinks)) + [(copy, model_copy)]
        worst = max(worst, max(abs(modelled / measured - 1) for measured, modelled in pairs))
    return worst * 100


def mode_agreement():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    constants = law.load_constants()

    points, temp_m = fit_points(corner_temp)
    names = list(points)
    measured = dict(zip(names, simulate([points[name] for name in names], "model_fit")))
    parameters = fit(measured, corner_temp, temp_m, constants)
    parameters.update(design_parameters(constants))
    (folder / "model_params.json").write_text(json.dumps(parameters, indent=2) + "\n")
    for key in FITTED:
        print(f"fit_{key.lower()} = {parameters[key]:.6g}")

    checks = [(code, vdd) for code in CHECK_CODES for vdd in CHECK_VDDS]
    transistors = simulate([(code, vdd, corner_temp) for code, vdd in checks], "model_check")
    model = model_points(parameters, checks, folder)
    print(f"error_pct = {error_pct(transistors, model):.4f}")


# ---------------------------------------------------------------------------
# Sweep for the datasheet
# ---------------------------------------------------------------------------

def mode_sweep(params_path, out_path):
    try:
        parameters = json.loads(pathlib.Path(params_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the parameters {params_path}: {error}") from None
    missing = [key for key in FITTED if key not in parameters]
    if missing:
        raise BenchError(f"the parameters lack {', '.join(missing)}")

    instances = "".join(instance(parameters, f"t{index}", temp_c) for index, temp_c in enumerate(SWEEP_TEMPS))
    declared = "\n".join(wires(f"t{index}") for index in range(len(SWEEP_TEMPS)))
    steps = []
    for vdd in (VDD_ENDS[0], VDD_READ, VDD_ENDS[1]):
        for code in range(law.LAST_CODE + 1):
            steps += [f"        vdd = {vdd!r};", f"        code = 5'd{code};", "        #1;"]
            steps += [display(f"v{vdd}_c{code}_t{index}", f"t{index}") for index in range(len(SWEEP_TEMPS))]
    source = TESTBENCH.format(wires=declared, instances=instances, steps="\n".join(steps))

    with tempfile.TemporaryDirectory() as scratch:
        output = icarus(source, pathlib.Path(scratch), "model_sweep")

    lines = ["temp_c,vdd,code,iout_a,test_a"]
    for vdd in (VDD_ENDS[0], VDD_READ, VDD_ENDS[1]):
        for code in range(law.LAST_CODE + 1):
            for index, temp_c in enumerate(SWEEP_TEMPS):
                values = trimmed.rows(output, f"v{vdd}_c{code}_t{index}", width=SINKS + 1)[0]
                if any(not math.isfinite(number) for number in values):
                    raise BenchError(f"the model gave no number at {temp_c} C, {vdd} V, code {code}")
                lines.append(f"{temp_c},{vdd},{code},{values[0]:.6e},{values[SINKS]:.6e}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="model.py")
    modes = parser.add_subparsers(dest="mode", required=True)
    modes.add_parser("agreement")
    sweep = modes.add_parser("sweep")
    sweep.add_argument("--params", required=True)
    sweep.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        if options.mode == "agreement":
            mode_agreement()
        else:
            mode_sweep(options.params, options.out)
    except (BenchError, law.CalcError, KeyError, OSError) as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
