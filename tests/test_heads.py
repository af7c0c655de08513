# ---------------------------------------------------------------------------
# test_heads.py   Head coefficient variants, head split and PTAT sweep table
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trimmed = load("trimmed", "benches/trimmed.py")
head_tc = load("head_tc", "benches/head_tc.py")
head_tc_model = load("head_tc_model", "scripts/head_tc_model.py")
ptat_heads = load("ptat_heads", "scripts/ptat_heads.py")

# A made-up model file with the layout of the kit's, far shorter
MODEL_TEXT = """\
.param tc1body = 0.5e-3
.subckt sky130_fd_pr__res_high_po r0 r1 b mult=1
+ w=1 l=1
rhead r0 rb rhead_model w = {w} l = 1
rbody rb r1 rbody_model w = {w} l = {l}
.model rhead_model r
+ rsh = {300}
.model rbody_model r
+ rsh = {325}
+ tc1 = {tc1body} tc2 = 1e-6 tnom = 30
*   model rhead_model r2 sw_et=no
*        + rsh = 300
*        + tc1=-5.5e-4    tc2=7e-6   tnom=27
.ends sky130_fd_pr__res_high_po
.subckt other a b
.ends other
"""


# ---------------------------------------------------------------------------
# Model variants
# ---------------------------------------------------------------------------

def test_variants_known_answer():
    variants = head_tc_model.variants(MODEL_TEXT)
    assert variants["shipped"] == MODEL_TEXT
    kit = variants["kit"].splitlines()
    assert kit[kit.index("+ rsh = {300}") + 1] == "+ tc1 = -0.00055 tc2 = 7e-06 tnom = 27"
    body = variants["body"].splitlines()
    assert body[body.index("+ rsh = {300}") + 1] == "+ tc1 = {tc1body} tc2 = 1e-6 tnom = 30"
    assert len(kit) == len(body) == len(MODEL_TEXT.splitlines()) + 1


def test_variant_without_commented_coefficients_fails():
    text = MODEL_TEXT.replace("*        + tc1=-5.5e-4    tc2=7e-6   tnom=27\n", "")
    with pytest.raises(head_tc_model.ModelError, match="no tc1"):
        head_tc_model.variants(text)


def test_variant_without_subcircuit_fails():
    with pytest.raises(head_tc_model.ModelError, match="no .subckt"):
        head_tc_model.variants(MODEL_TEXT.replace("sky130_fd_pr__res_high_po", "nokit_res"))


def test_variant_of_a_head_that_already_drifts_fails():
    text = MODEL_TEXT.replace("+ rsh = {300}\n", "+ rsh = {300}\n+ tc1 = 1e-4\n")
    with pytest.raises(head_tc_model.ModelError, match="already"):
        head_tc_model.variants(text)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["head_tc_model.py", "--kit", str(tmp_path / "none.spice"),
                                     "--out", str(tmp_path / "out")])
    with pytest.raises(SystemExit, match="missing"):
        head_tc_model.main()


# ---------------------------------------------------------------------------
# Header with a variant
# ---------------------------------------------------------------------------

KIT_INCLUDE = ".include /kit/continuous/models_resistors.spice"
VARIANT_INCLUDE = '.include "/work/build/heads/models/kit/models_resistors.spice"'


def test_header_without_variant_is_unchanged():
    header = f"* tt\n{KIT_INCLUDE}\n.include /kit/models_fet.spice\n"
    assert trimmed.resistor_variant(header) == header


def test_variant_takes_the_kits_place():
    header = f"* tt\n{KIT_INCLUDE}\n.include /kit/models_fet.spice\n.temp 25\n{VARIANT_INCLUDE}\n"
    assert trimmed.resistor_variant(header) == f"* tt\n{VARIANT_INCLUDE}\n.include /kit/models_fet.spice\n.temp 25\n\n"


def test_two_variants_fail():
    header = f"{KIT_INCLUDE}\n{VARIANT_INCLUDE}\n{VARIANT_INCLUDE}\n"
    with pytest.raises(trimmed.BenchError, match="more than one"):
        trimmed.resistor_variant(header)


# ---------------------------------------------------------------------------
# Head and body of a unit
# ---------------------------------------------------------------------------

def test_head_and_body_known_answer():
    # head 200 ohm, body 100 ohm a um of leff
    short = 200.0 + 100.0 * (0.51 + 0.247)
    long = 200.0 + 100.0 * (1.51 + 0.247)
    head, body = head_tc.head_and_body(short, long, 0.51)
    assert head == pytest.approx(200.0)
    assert body == pytest.approx(75.7)


def test_head_and_body_in_the_wrong_order_fails():
    with pytest.raises(head_tc.BenchError, match="not above"):
        head_tc.head_and_body(375.7, 275.7, 0.51)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_head_and_body_of_no_reading_fails(value):
    with pytest.raises(head_tc.BenchError, match="no reading"):
        head_tc.head_and_body(value, 300.0, 0.51)


def test_units_of_both_netlist_forms():
    netlist = "\n".join([
        "X0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=0.51",
        "X1 a b vss sky130_fd_pr__res_high_po_5p73 l=0.51",
        "X2 b c vss sky130_fd_pr__res_high_po_5p73 l=0.51",
        "xr3 c d vss sky130_fd_pr__res_high_po w=1.41 l=0.51",
        "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1",
    ])
    assert head_tc.units(netlist) == {(5.73, 0.51): 2, (1.41, 0.51): 1}


def test_netlist_without_units_fails():
    with pytest.raises(head_tc.BenchError, match="no res_high_po"):
        head_tc.units("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")


# ---------------------------------------------------------------------------
# Sweep table
# ---------------------------------------------------------------------------

def exact(temp_c, reference):
    return reference * (temp_c + 273.15) / 298.15


def test_deviation_known_answer_and_sign():
    sweep = {temp: [exact(temp, 2.0e-6)] for temp in (-40, 25, 85)}
    sweep[-40][0] *= 0.96
    sweep[85][0] *= 1.02
    deviation = ptat_heads.deviation_pct(sweep)
    assert deviation[-40] == pytest.approx(-4.0)
    assert deviation[25] == pytest.approx(0.0, abs=1e-9)
    assert deviation[85] == pytest.approx(2.0)


def test_deviation_worst_sink_in_both_orders():
    first = {temp: [exact(temp, 2.0e-6) * (1.01 if temp == -40 else 1),
                    exact(temp, 1.9e-6) * (0.97 if temp == -40 else 1)] for temp in (-40, 25)}
    second = {temp: values[::-1] for temp, values in first.items()}
    assert ptat_heads.deviation_pct(first)[-40] == pytest.approx(-3.0)
    assert ptat_heads.deviation_pct(second)[-40] == pytest.approx(-3.0)


def test_deviation_needs_the_25_c_point():
    with pytest.raises(ptat_heads.BenchError, match="25 C"):
        ptat_heads.deviation_pct({-40: [1.6e-6], 85: [2.4e-6]})


def write_run(folder, include):
    folder.mkdir(parents=True)
    (folder / "ptat.sp").write_text(f"* oliwid trimmed bench\n{include}\n")
    (folder / "read.log").write_text("")
    (folder / "ptat.log").write_text("")


def test_run_with_its_own_variant_passes(tmp_path):
    write_run(tmp_path / "run", VARIANT_INCLUDE)
    ptat_heads.check_models(tmp_path / "run", "kit")


def test_run_with_the_kits_models_fails(tmp_path):
    write_run(tmp_path / "run", KIT_INCLUDE)
    with pytest.raises(ptat_heads.BenchError, match="not models/kit"):
        ptat_heads.check_models(tmp_path / "run", "kit")


def test_run_with_both_models_fails(tmp_path):
    write_run(tmp_path / "run", f"{KIT_INCLUDE}\n{VARIANT_INCLUDE}")
    with pytest.raises(ptat_heads.BenchError, match="alone"):
        ptat_heads.check_models(tmp_path / "run", "kit")


def test_run_with_a_redefinition_fails(tmp_path):
    write_run(tmp_path / "run", VARIANT_INCLUDE)
    (tmp_path / "run/read.log").write_text("Warning: redefinition of .subckt sky130_fd_pr__res_high_po, ignored\n")
    with pytest.raises(ptat_heads.BenchError, match="redefinition"):
        ptat_heads.check_models(tmp_path / "run", "kit")
