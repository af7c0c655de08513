# ---------------------------------------------------------------------------
# test_model.py   Fit, agreement and Icarus runs of the model bench
# ---------------------------------------------------------------------------

import csv
import importlib.util
import json
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)
law = model.law

KNOWN = {"I_READ": 1.9e-6, "P": 1.5, "Q": 0.3, "P_T": 9.0e-4, "P_TT": -2.0e-6, "Q_T": 1.1e-3,
         "Q_TT": 3.0e-6, "M": 0.9, "M_CURVE": 0.15, "K_VDD": 0.004, "TEST_GAIN": 1.002}
LOW_KNOWN = {"LOW_RATIO": 0.1009, "LOW_RATIO_T": 4.0e-6, "LOW_RATIO_TT": -3.0e-8}


def law_current(parameters, code, vdd, temp_c, constants):
    """The model's law typed out apart from the bench, bank term included."""
    ohms = {c: law.resistance(c, constants) for c in (code, 16)}
    stretch = math.log(ohms[16] / ohms[code])
    warm = temp_c - 25
    exponent = parameters["P"] + parameters["P_T"] * warm + parameters["P_TT"] * warm ** 2
    curvature = parameters["Q"] + parameters["Q_T"] * warm + parameters["Q_TT"] * warm ** 2
    kelvin_ratio = math.log((temp_c + 273.15) / 298.15)
    bank = (1 - (31 - code) / 136) / (1 - 15 / 136)
    return (parameters["I_READ"] * math.exp(exponent * stretch + curvature * stretch ** 2) * bank
            * math.exp((parameters["M"] + parameters["M_CURVE"] * kelvin_ratio) * kelvin_ratio)
            * (1 + parameters["K_VDD"] * (vdd - 1.8)))


def low_current(parameters, code, vdd, temp_c, constants):
    """The same law in the 200 nA range."""
    warm = temp_c - 25
    ratio = parameters["LOW_RATIO"] * (1 + parameters["LOW_RATIO_T"] * warm + parameters["LOW_RATIO_TT"] * warm ** 2)
    return ratio * law_current(parameters, code, vdd, temp_c, constants)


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
    constants = law.load_constants()
    points = model.fit_points()
    measured = {}
    for name, (code, vdd, temp_c) in points.items():
        sink = law_current(KNOWN, code, vdd, temp_c, constants)
        measured[name] = point(sink, KNOWN["TEST_GAIN"] * sink)
    fitted = model.fit(measured, corner_temp, constants)
    for key, expected in KNOWN.items():
        assert fitted[key] == pytest.approx(expected, rel=1e-7, abs=1e-12), key
    assert fitted["TEMP_C"] == corner_temp


def test_fit_sees_the_bank():
    # a part without the bank term must not fit with the curvature it would need
    constants = law.load_constants()
    measured = {}
    for name, (code, vdd, temp_c) in model.fit_points().items():
        sink = law_current(KNOWN, code, vdd, temp_c, constants) / ((1 - (31 - code) / 136) / (1 - 15 / 136))
        measured[name] = point(sink)
    fitted = model.fit(measured, 25.0, constants)
    assert abs(fitted["P"] - KNOWN["P"]) > 0.05


def test_check_points_leave_the_fit_out():
    fit_points = set(model.fit_points().values())
    fit_temps = {temp_c for _, _, temp_c in fit_points}
    checks = model.check_points()
    assert not fit_points & set(checks)
    assert len(set(checks)) == len(checks)

    temps = {temp_c for _, _, temp_c in checks}
    assert {-40.0, 0.0, 55.0, 85.0} <= temps - fit_temps

    # every code at two temperatures that the fit does not use
    for temp_c in (-40.0, 85.0):
        assert {code for code, vdd, at in checks if at == temp_c and vdd == 1.8} == set(range(32))

    # both supply ends away from the fit temperatures
    assert {(vdd, temp_c) for _, vdd, temp_c in checks if vdd != 1.8} >= {
        (1.62, -40.0), (1.98, -40.0), (1.62, 85.0), (1.98, 85.0)}


def measured_in_both_ranges(parameters, constants):
    high, low = {}, {}
    for name, (code, vdd, temp_c) in model.fit_points().items():
        sink = law_current(parameters, code, vdd, temp_c, constants)
        high[name] = point(sink, parameters["TEST_GAIN"] * sink)
    for name, (code, vdd, temp_c) in model.fit_low_points().items():
        sink = low_current(parameters, code, vdd, temp_c, constants)
        low[name] = point(sink, parameters["TEST_GAIN"] * sink)
    return high, low


def test_low_fit_recovers_a_known_ratio():
    constants = law.load_constants()
    high, low = measured_in_both_ranges(dict(KNOWN, **LOW_KNOWN), constants)
    fitted = model.fit_low(high, low)
    assert set(fitted) == set(model.LOW_FITTED)
    for key, expected in LOW_KNOWN.items():
        assert fitted[key] == pytest.approx(expected, rel=1e-7, abs=1e-14), key


def test_low_fit_reads_the_ratio_not_the_current():
    # a low range of exactly a tenth at every temperature has no temperature terms
    constants = law.load_constants()
    high, low = measured_in_both_ranges(dict(KNOWN, LOW_RATIO=0.1, LOW_RATIO_T=0.0, LOW_RATIO_TT=0.0), constants)
    fitted = model.fit_low(high, low)
    assert fitted["LOW_RATIO"] == pytest.approx(0.1, rel=1e-12)
    assert fitted["LOW_RATIO_T"] == pytest.approx(0.0, abs=1e-12)
    assert fitted["LOW_RATIO_TT"] == pytest.approx(0.0, abs=1e-14)


@pytest.mark.parametrize("garble", ["missing high", "missing low", "nan", "zero", "negative", "text"])
def test_low_fit_refuses_missing_or_garbled(garble):
    constants = law.load_constants()
    high, low = measured_in_both_ranges(dict(KNOWN, **LOW_KNOWN), constants)
    if garble == "missing high":
        del high["read70"]
    elif garble == "missing low":
        del low["read-20"]
    else:
        value = {"nan": float("nan"), "zero": 0.0, "negative": -2.0e-7, "text": "2.0e-7"}[garble]
        sinks = list(low["read25"][0])
        sinks[3] = value
        low["read25"] = (sinks, low["read25"][1])
    with pytest.raises(model.BenchError):
        model.fit_low(high, low)


def test_low_check_points_leave_the_fit_out():
    fit_points = set(model.fit_low_points().values())
    assert not fit_points & set(model.check_points())
    assert set(model.fit_low_points()) <= set(model.fit_points())


def test_fit_solves_exactly():
    assert model.solve([(2.0, 1.0), (1.0, 3.0)], [5.0, 10.0]) == pytest.approx([1.0, 3.0])
    with pytest.raises(model.BenchError):
        model.solve([(1.0, 2.0), (2.0, 4.0)], [1.0, 2.0])


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def test_model_follows_the_law(tmp_path):
    constants = law.load_constants()
    parameters = dict(KNOWN, TEMP_C=-40.0)
    parameters.update(model.design_parameters(constants))
    checks = [(0, 1.62, -40.0), (16, 1.8, 25.0), (31, 1.98, 85.0), (19, 1.8, 0.0), (3, 1.8, -40.0)]
    results = model.model_points(parameters, checks, tmp_path)
    for (code, vdd, temp_c), (sinks, copy) in zip(checks, results):
        expected = law_current(KNOWN, code, vdd, temp_c, constants)
        assert sinks == pytest.approx([expected] * 8, rel=1e-5)
        assert copy == pytest.approx(KNOWN["TEST_GAIN"] * expected, rel=1e-5)


def test_model_follows_the_low_law(tmp_path):
    constants = law.load_constants()
    parameters = dict(KNOWN, TEMP_C=85.0, **LOW_KNOWN)
    parameters.update(model.design_parameters(constants))
    checks = [(0, 1.62, -40.0), (16, 1.8, 25.0), (31, 1.98, 85.0), (19, 1.8, 0.0)]
    results = model.model_points(parameters, checks, tmp_path, low=True)
    for (code, vdd, temp_c), (sinks, copy) in zip(checks, results):
        expected = low_current(parameters, code, vdd, temp_c, constants)
        assert sinks == pytest.approx([expected] * 8, rel=1e-5)
        assert copy == pytest.approx(KNOWN["TEST_GAIN"] * expected, rel=1e-5)

    # the 2.0 uA range of the same instance is untouched by the low-range parameters
    full = model.model_points(parameters, checks, tmp_path)
    plain = model.model_points(dict(parameters, LOW_RATIO=0.5, LOW_RATIO_T=1.0e-3, LOW_RATIO_TT=1.0e-5),
                               checks, tmp_path)
    assert full == plain


def test_low_agreement_catches_a_wrong_ratio(tmp_path):
    constants = law.load_constants()
    parameters = dict(KNOWN, TEMP_C=25.0, **LOW_KNOWN)
    parameters.update(model.design_parameters(constants))
    checks = model.check_points()
    sinks = [low_current(parameters, code, vdd, temp_c, constants) for code, vdd, temp_c in checks]
    modelled = model.model_points(parameters, checks, tmp_path, low=True)
    transistors = [point(sink, KNOWN["TEST_GAIN"] * sink) for sink in sinks]
    assert model.error_pct(transistors, modelled) < 1e-3

    # a part whose low range is a ninth, as with one reference unit missing
    transistors = [point(sink / 0.1009 / 9, KNOWN["TEST_GAIN"] * sink / 0.1009 / 9) for sink in sinks]
    assert model.error_pct(transistors, modelled) > 5


def swapped(code):
    """The code that a part with trim3 and trim4 transposed at its trim block sees."""
    return code & 0b00111 | (code >> 3 & 1) << 4 | (code >> 4 & 1) << 3


def test_agreement_catches_swapped_msb_pins(tmp_path):
    constants = law.load_constants()
    measured = {}
    for name, (code, vdd, temp_c) in model.fit_points().items():
        measured[name] = point(law_current(KNOWN, swapped(code), vdd, temp_c, constants))
    parameters = model.fit(measured, 25.0, constants)
    parameters.update(model.design_parameters(constants))

    checks = model.check_points()
    transistors = [point(law_current(KNOWN, swapped(code), vdd, temp_c, constants))
                   for code, vdd, temp_c in checks]
    modelled = model.model_points(parameters, checks, tmp_path)
    assert model.error_pct(transistors, modelled) > 10

    # the same part without the swap agrees
    measured = {name: point(law_current(KNOWN, code, vdd, temp_c, constants))
                for name, (code, vdd, temp_c) in model.fit_points().items()}
    parameters = dict(model.fit(measured, 25.0, constants), **model.design_parameters(constants))
    transistors = [point(law_current(KNOWN, code, vdd, temp_c, constants)) for code, vdd, temp_c in checks]
    modelled = model.model_points(parameters, checks, tmp_path)
    assert model.error_pct(transistors, modelled) < 1e-3


def test_sweep_writes_every_point(tmp_path):
    parameters = dict(KNOWN, TEMP_C=25.0)
    parameters.update(model.design_parameters(law.load_constants()))
    params = tmp_path / "params.json"
    params.write_text(json.dumps(parameters))
    out = tmp_path / "sweep.csv"
    assert model.main(["sweep", "--params", str(params), "--out", str(out)]) == 0
    lines = out.read_text().split()
    assert len(lines) == 1 + 3 * 32 * len(model.SWEEP_TEMPS)
    read = [line for line in lines if line.startswith("25,1.8,16,")]
    assert float(read[0].split(",")[3]) == pytest.approx(KNOWN["I_READ"], rel=1e-5)


def test_sweep_writes_the_low_range(tmp_path):
    parameters = dict(KNOWN, TEMP_C=25.0, **LOW_KNOWN)
    parameters.update(model.design_parameters(law.load_constants()))
    params = tmp_path / "params.json"
    params.write_text(json.dumps(parameters))
    out = tmp_path / "sweep.csv"
    assert model.main(["sweep", "--params", str(params), "--out", str(out), "--low-range"]) == 0
    with out.open() as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2 * 3 * 32 * len(model.SWEEP_TEMPS)
    read = {row["low_range"]: float(row["iout_a"]) for row in rows
            if (row["temp_c"], row["vdd"], row["code"]) == ("25", "1.8", "16")}
    assert read["0"] == pytest.approx(KNOWN["I_READ"], rel=1e-5)
    assert read["1"] == pytest.approx(LOW_KNOWN["LOW_RATIO"] * KNOWN["I_READ"], rel=1e-5)

    # the 2.0 uA rows come first and match a sweep without the low range
    plain = tmp_path / "plain.csv"
    assert model.main(["sweep", "--params", str(params), "--out", str(plain)]) == 0
    assert out.read_text().startswith(plain.read_text())


def test_sweep_low_range_needs_its_parameters(tmp_path):
    parameters = dict(KNOWN, TEMP_C=25.0)
    parameters.update(model.design_parameters(law.load_constants()))
    params = tmp_path / "params.json"
    params.write_text(json.dumps(parameters))
    out = tmp_path / "sweep.csv"
    assert model.main(["sweep", "--params", str(params), "--out", str(out), "--low-range"]) == 1
    assert not out.exists()


@pytest.mark.parametrize("text", ["", "{", json.dumps({"P": 1.5}), "[]"])
def test_sweep_refuses_missing_or_garbled_parameters(tmp_path, text):
    params = tmp_path / "params.json"
    params.write_text(text)
    assert model.main(["sweep", "--params", str(params), "--out", str(tmp_path / "sweep.csv")]) == 1
    assert not (tmp_path / "sweep.csv").exists()


def test_model_defaults_match_the_design_constants():
    source = (ROOT / "model/oliwid.sv").read_text()
    constants = law.load_constants()
    defaults = dict(model.design_parameters(constants), P=constants["p"], Q=constants["q"])
    for key, expected in defaults.items():
        found = re.search(rf"parameter\s+(?:real|int)\s+{key}\s*=\s*([-+0-9.eE]+)", source)
        assert found, key
        assert float(found.group(1)) == pytest.approx(expected, rel=1e-12), key


def reference_units():
    """Units on the sink mirror's reference diode, the one of the 2.0 uA range and the generated ones of the low range."""
    pattern = r"(?im)^xref\d*\s+yref\d*\s+nref\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\b"
    netlist = (ROOT / "cells/oliwid_mirror.spice").read_text()
    added = (ROOT / "cells/oliwid_mirror_low.spice").read_text()
    instances = len(re.findall(r"(?im)^xlowref\s+nref\s+vlr\s+vss\s+oliwid_mirror_lowref\b", netlist))
    return len(re.findall(pattern, netlist)) + instances * len(re.findall(pattern, added))


def test_model_low_defaults_match_the_reference_units():
    source = (ROOT / "model/oliwid.sv").read_text()
    defaults = {"LOW_RATIO": 1 / reference_units(), "LOW_RATIO_T": 0.0, "LOW_RATIO_TT": 0.0}
    assert reference_units() == 10
    for key, expected in defaults.items():
        found = re.search(rf"parameter\s+real\s+{key}\s*=\s*([-+0-9.eE]+)", source)
        assert found, key
        assert float(found.group(1)) == pytest.approx(expected, rel=1e-12, abs=1e-15), key
