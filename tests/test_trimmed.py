# ---------------------------------------------------------------------------
# test_trimmed.py   Figures and log reading of the trimmed benches
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trimmed", ROOT / "benches/trimmed.py")
trimmed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trimmed)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_trimmed_error_known_answer():
    assert trimmed.trimmed_error_pct([2.0e-6, 2.08e-6], 2.0e-6) == pytest.approx(4.0)
    assert trimmed.trimmed_error_pct([1.0e-6], 2.0e-6) == pytest.approx(50.0)


def test_trimmed_error_worst_in_both_orders():
    assert trimmed.trimmed_error_pct([1.94e-6, 2.02e-6], 2.0e-6) == pytest.approx(3.0)
    assert trimmed.trimmed_error_pct([2.02e-6, 1.94e-6], 2.0e-6) == pytest.approx(3.0)


def test_ptat_line():
    assert trimmed.ptat_line(25) == pytest.approx(2.0e-6 * 298.15 / 298.15)
    assert trimmed.ptat_line(-40) == pytest.approx(2.0e-6 * 233.15 / 298.15)


def exact(temp_c, reference):
    return reference * (temp_c + 273.15) / 298.15


def test_ptat_error_zero_on_the_line():
    sweep = {temp: [exact(temp, 2.0e-6), exact(temp, 1.9e-6)] for temp in (-40, 25, 85)}
    assert trimmed.ptat_error_pct(sweep) == pytest.approx(0.0, abs=1e-9)


def test_ptat_error_known_answer_and_sign():
    sweep = {temp: [exact(temp, 2.0e-6), exact(temp, 1.9e-6)] for temp in (-40, 25, 85)}
    sweep[85][1] *= 1.03
    assert trimmed.ptat_error_pct(sweep) == pytest.approx(3.0)
    sweep[85][1] = exact(85, 1.9e-6) * 0.97
    assert trimmed.ptat_error_pct(sweep) == pytest.approx(3.0)


def test_ptat_error_worst_sink_in_both_orders():
    first = {temp: [exact(temp, 2.0e-6) * (1.01 if temp == -40 else 1), exact(temp, 2.0e-6) * (1.02 if temp == -40 else 1)]
             for temp in (-40, 25)}
    second = {temp: values[::-1] for temp, values in first.items()}
    assert trimmed.ptat_error_pct(first) == pytest.approx(2.0)
    assert trimmed.ptat_error_pct(second) == pytest.approx(2.0)


def test_ptat_error_needs_the_25_c_point():
    with pytest.raises(trimmed.BenchError):
        trimmed.ptat_error_pct({-40: [1.5e-6], 85: [2.4e-6]})


def test_spread_known_answer():
    assert trimmed.spread_pct([1.0e-6, 1.01e-6, 0.98e-6], 1.0e-6) == pytest.approx(2.0)
    assert trimmed.spread_pct([0.98e-6, 1.01e-6, 1.0e-6], 1.0e-6) == pytest.approx(2.0)


def test_span_known_answer():
    assert trimmed.span_pct([1.0e-6, 1.01e-6, 1.02e-6]) == pytest.approx(2.0)
    assert trimmed.span_pct([2.0e-6, 1.0e-6]) == pytest.approx(100.0)


def test_span_in_both_orders():
    assert trimmed.span_pct([0.99e-6, 1.0e-6, 1.0098e-6]) == pytest.approx(2.0)
    assert trimmed.span_pct([1.0098e-6, 1.0e-6, 0.99e-6]) == pytest.approx(2.0)


def test_span_refuses_no_reading():
    with pytest.raises(trimmed.BenchError):
        trimmed.span_pct([])
    with pytest.raises(trimmed.BenchError):
        trimmed.span_pct([1.0e-6, float("nan")])
    with pytest.raises(trimmed.BenchError):
        trimmed.span_pct([1.0e-6, 0.0])


def test_copy_error_known_answer():
    assert trimmed.copy_error_pct(2.04e-6, [2.0e-6, 2.04e-6]) == pytest.approx(2.0)
    assert trimmed.copy_error_pct(1.96e-6, [2.0e-6]) == pytest.approx(2.0)


def test_copy_error_worst_sink_in_both_orders():
    assert trimmed.copy_error_pct(2.0e-6, [1.98e-6, 2.05e-6]) == pytest.approx(100 * (1 - 2.0 / 2.05))
    assert trimmed.copy_error_pct(2.0e-6, [2.05e-6, 1.98e-6]) == pytest.approx(100 * (1 - 2.0 / 2.05))


@pytest.mark.parametrize("test, sinks", [(2.0e-6, []), (float("nan"), [2.0e-6]), (0.0, [2.0e-6]), (2.0e-6, [-2.0e-6])])
def test_copy_error_refuses_no_reading(test, sinks):
    with pytest.raises(trimmed.BenchError):
        trimmed.copy_error_pct(test, sinks)


@pytest.mark.parametrize("bad", [[], [float("nan")], [-1e-6], [0.0]])
def test_no_reading_is_refused(bad):
    with pytest.raises(trimmed.BenchError):
        trimmed.trimmed_error_pct(bad, 2.0e-6)


# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

def test_rows_reads_every_line():
    log = "noise\nsinks 1e-6 2e-6\nsinks 3e-6 4e-6\n"
    assert trimmed.rows(log, "sinks", width=2) == [[1e-6, 2e-6], [3e-6, 4e-6]]


@pytest.mark.parametrize("log", ["", "other 1 2\n", "sinks 1e-6 x\n", "sinks 1e-6\n"])
def test_rows_refuses_missing_or_garbled(log):
    with pytest.raises(trimmed.BenchError):
        trimmed.rows(log, "sinks", width=2)


def test_value_takes_the_last():
    assert trimmed.value("reading_a = 1.5e-6\nreading_a = 1.6e-6\n", "reading_a") == pytest.approx(1.6e-6)


@pytest.mark.parametrize("log", ["", "reading_a = failed\n", "reading_b = 1e-6\n"])
def test_value_refuses_missing_or_garbled(log):
    with pytest.raises(trimmed.BenchError):
        trimmed.value(log, "reading_a")


def test_reread_must_match():
    trimmed.reread_check("reading_a = 1.9215e-6\n", 1.9215e-6)
    with pytest.raises(trimmed.BenchError):
        trimmed.reread_check("reading_a = 1.93e-6\n", 1.9215e-6)


def test_curve_keeps_each_point_with_its_sinks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    swept = [[1.0e-6 + k * 1e-9 for k in range(trimmed.SINKS)], [2.0e-6 - k * 1e-9 for k in range(trimmed.SINKS)]]
    trimmed.write_curve("compliance", ("vout_v", [0.4, 1.5]), swept)
    lines = (tmp_path / "compliance.csv").read_text().split()
    assert lines[0].split(",")[:2] == ["vout_v", "iout0_a"]
    assert [float(word) for word in lines[2].split(",")][:3] == pytest.approx([1.5, 2.0e-6, 2.0e-6 - 1e-9])


def test_curve_refuses_a_lost_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        trimmed.write_curve("compliance", ("vout_v", [0.4, 1.5]), [[1.0e-6] * trimmed.SINKS])


# ---------------------------------------------------------------------------
# Low range
# ---------------------------------------------------------------------------

def test_low_range_error_against_200_na():
    assert trimmed.LOW_TARGET == pytest.approx(2.0e-7)
    assert trimmed.trimmed_error_pct([2.0e-7, 2.08e-7], trimmed.LOW_TARGET) == pytest.approx(4.0)
    assert trimmed.trimmed_error_pct([2.08e-7, 2.0e-7], trimmed.LOW_TARGET) == pytest.approx(4.0)


def test_low_range_rows_read_apart():
    log = "nominal 1 2\nlow_nominal 3 4\nswept 5 6\nlow_swept 7 8\nlow_swept 9 10\n"
    assert trimmed.rows(log, "nominal", width=2) == [[1.0, 2.0]]
    assert trimmed.rows(log, "low_nominal", width=2) == [[3.0, 4.0]]
    assert trimmed.rows(log, "low_swept", width=2) == [[7.0, 8.0], [9.0, 10.0]]


def pin_levels(control):
    """Source name to the multiple of the supply that pins_control gives it."""
    lines = control.splitlines()
    return {lines[index + 1].split()[1]: int(lines[index].split("*")[1])
            for index, line in enumerate(lines) if line.startswith("let level = vpin *")}


def test_range_control_keeps_the_temperature():
    for low, temp in ((True, -40), (False, 85.0)):
        lines = trimmed.range_control(low, 16, temp).splitlines()
        assert lines[-1] == f"set temp={temp}"
        assert "reset" not in lines
        assert pin_levels("\n".join(lines))["vlow"] == int(low)


def test_pins_control_sets_every_pin():
    levels = pin_levels(trimmed.pins_control(19, True, False))
    assert levels == {"ven": 1, "vtm": 1, "vlow": 0, "vb0": 1, "vb1": 1, "vb2": 0, "vb3": 0, "vb4": 1}
    control = trimmed.pins_control(0, False, True, vsup=1.62)
    assert control.splitlines()[0] == "alter vsupply dc = 1.6200"
    assert pin_levels(control) == {"ven": 1, "vtm": 0, "vlow": 1, "vb0": 0, "vb1": 0, "vb2": 0, "vb3": 0, "vb4": 0}
