# ---------------------------------------------------------------------------
# test_model.py   Fit, agreement and Icarus runs of the model bench
# ---------------------------------------------------------------------------

import importlib.util
import json
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

KNOWN = {"I_READ": 1.9e-6, "P": 1.5, "Q": 0.3, "M": 0.9, "K_VDD": 0.004, "TEST_GAIN": 1.002}


def law_current(parameters, code, vdd, temp_c, constants):
    stretch = model.stretch(code, constants)
    return (parameters["I_READ"] * math.exp(parameters["P"] * stretch + parameters["Q"] * stretch ** 2)
            * ((temp_c + 273.15) / 298.15) ** parameters["M"]
            * (1 + parameters["K_VDD"] * (vdd - 1.8)))


def point(sink, copy=None):
    return ([sink] * 8, sink if copy is None else copy)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def test_error_known_answer():
    assert model.error_pct([point(2.0e-6)], [point(2.06e-6)]) == pytest.approx(3.0)
    assert model.error_pct([point(2.0e-6)], [point(2.0e-6, 1.9e-6)]) == pytest.approx(5.0)


def test_error_worst_in_both_orders():
    near, far = (point(2.0e-6), point(2.02e-6)), (point(1.0e-6), point(1.04e-6))
    assert model.error_pct([near[0], far[0]], [near[1], far[1]]) == pytest.approx(4.0)
    assert model.error_pct([far[0], near[0]], [far[1], near[1]]) == pytest.approx(4.0)


def test_error_one_sink_off():
    sinks = [2.0e-6] * 8
    sinks[5] = 2.1e-6
    assert model.error_pct([(sinks, 2.0e-6)], [point(2.0e-6)]) == pytest.approx(100 * (1 - 2.0 / 2.1))


@pytest.mark.parametrize("transistors, modelled", [
    ([], []),
    ([point(2.0e-6)], []),
    ([point(2.0e-6)], [point(float("nan"))]),
    ([point(0.0)], [point(2.0e-6)]),
    ([point(2.0e-6)], [point(2.0e-6, -1.0e-6)]),
])
def test_error_refuses_missing_or_garbled(transistors, modelled):
    with pytest.raises(model.BenchError):
        model.error_pct(transistors, modelled)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("corner_temp", [-40.0, 25.0, 85.0])
def test_fit_recovers_a_known_law(corner_temp):
    constants = model.law.load_constants()
    points, temp_m = model.fit_points(corner_temp)
    measured = {}
    for name, (code, vdd, temp_c) in points.items():
        sink = law_current(KNOWN, code, vdd, temp_c, constants)
        measured[name] = point(sink, KNOWN["TEST_GAIN"] * sink)
    fitted = model.fit(measured, corner_temp, temp_m, constants)
    for key, expected in KNOWN.items():
        assert fitted[key] == pytest.approx(expected, rel=1e-9, abs=1e-12), key
    assert fitted["TEMP_C"] == corner_temp


def test_fit_points_leave_the_check_points_out():
    points, temp_m = model.fit_points(25.0)
    assert temp_m == 85.0
    codes = {code for code, _, _ in points.values()}
    assert not codes & set(model.CHECK_CODES)


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def test_model_follows_the_law(tmp_path):
    constants = model.law.load_constants()
    parameters = dict(KNOWN, TEMP_C=-40.0)
    parameters.update(model.design_parameters(constants))
    checks = [(0, 1.62), (16, 1.8), (31, 1.98), (19, 1.8)]
    results = model.model_points(parameters, checks, tmp_path)
    for (code, vdd), (sinks, copy) in zip(checks, results):
        expected = law_current(KNOWN, code, vdd, -40.0, constants)
        assert sinks == pytest.approx([expected] * 8, rel=1e-5)
        assert copy == pytest.approx(KNOWN["TEST_GAIN"] * expected, rel=1e-5)


def test_sweep_writes_every_point(tmp_path):
    parameters = dict(KNOWN, TEMP_C=25.0)
    params = tmp_path / "params.json"
    params.write_text(json.dumps(parameters))
    out = tmp_path / "sweep.csv"
    assert model.main(["sweep", "--params", str(params), "--out", str(out)]) == 0
    lines = out.read_text().split()
    assert len(lines) == 1 + 3 * 32 * len(model.SWEEP_TEMPS)
    read = [line for line in lines if line.startswith("25,1.8,16,")]
    assert float(read[0].split(",")[3]) == pytest.approx(KNOWN["I_READ"], rel=1e-5)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"P": 1.5})])
def test_sweep_refuses_missing_or_garbled_parameters(tmp_path, text):
    params = tmp_path / "params.json"
    params.write_text(text)
    assert model.main(["sweep", "--params", str(params), "--out", str(tmp_path / "sweep.csv")]) == 1
    assert not (tmp_path / "sweep.csv").exists()
