# ---------------------------------------------------------------------------
# test_compare_range.py   Tests of the range run comparison
# ---------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import compare_range  # noqa: E402

HEAD = "Index   sink\n--------\n"


def write_run(root, currents_by_sample, log="ok\n"):
    for name, currents in currents_by_sample.items():
        folder = root / "spec" / "range" / name
        folder.mkdir(parents=True)
        body = "".join(f"{index}\t{value:.10e}\t\n" for index, value in enumerate(currents))
        (folder / "range_codes.txt").write_text(HEAD + body)
        (folder / "run.log").write_text(log)
    return root


def ramp(scale=1.0):
    return [scale * (1.5e-6 + 1e-9 * index) for index in range(256)]


def test_equal_runs_pass(tmp_path, capsys):
    old = write_run(tmp_path / "old", {"tt_sample_1": ramp(), "tt_sample_2": ramp(1.1)})
    new = write_run(tmp_path / "new", {"tt_sample_1": ramp(), "tt_sample_2": ramp(1.1)})
    assert compare_range.main([str(old), str(new)]) == 0
    assert "samples = 2" in capsys.readouterr().out


def test_difference_found_in_both_orders(tmp_path, capsys):
    changed = ramp()
    changed[8 * 31 + 5] *= 1.0002
    old = write_run(tmp_path / "old", {"tt_sample_1": ramp()})
    new = write_run(tmp_path / "new", {"tt_sample_1": changed})
    assert compare_range.main([str(old), str(new)]) == 1
    assert "code 31 sink 5" in capsys.readouterr().out
    assert compare_range.main([str(new), str(old)]) == 1
    assert compare_range.main([str(old), str(new), "--limit", "3e-4"]) == 0


def test_transient_fallback_fails(tmp_path, capsys):
    old = write_run(tmp_path / "old", {"tt_sample_1": ramp()})
    new = write_run(tmp_path / "new", {"tt_sample_1": ramp()}, log="Transient op started\n")
    assert compare_range.main([str(old), str(new)]) == 1
    assert "transient_fallbacks = 1" in capsys.readouterr().out


def test_missing_sample_fails(tmp_path):
    old = write_run(tmp_path / "old", {"tt_sample_1": ramp(), "tt_sample_2": ramp()})
    new = write_run(tmp_path / "new", {"tt_sample_1": ramp()})
    with pytest.raises(SystemExit, match="lacks 1 samples"):
        compare_range.main([str(old), str(new)])


def test_short_or_garbled_file_fails(tmp_path):
    old = write_run(tmp_path / "old", {"tt_sample_1": ramp()})
    new = write_run(tmp_path / "new", {"tt_sample_1": ramp()[:255]})
    with pytest.raises(SystemExit, match="255 currents"):
        compare_range.main([str(old), str(new)])
    garbled = tmp_path / "garbled"
    write_run(garbled, {"tt_sample_1": ramp()})
    path = garbled / "spec/range/tt_sample_1/range_codes.txt"
    path.write_text(path.read_text().replace("1.5000000000e-06", "1.5x0e-06", 1))
    with pytest.raises(SystemExit):
        compare_range.main([str(old), str(garbled)])
