# ---------------------------------------------------------------------------
# test_mirror_bank.py   Tests of the reference bank's unit netlist
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "gen_mirror_bank.py"
NETLIST = ROOT / "cells" / "oliwid_mirror_bank.spice"

DEVICE = re.compile(r"^x([db]\S*)_(\d) (\S+) (\S+) (\S+) vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) ", re.M)


def stacks(text):
    """Each unit's drain, gate and devices, keyed by its label."""
    units = {}
    for label, index, drain, gate, source, width, length in DEVICE.findall(text):
        units.setdefault(label, []).append((int(index), drain, gate, source, width, length))
    return units


def test_netlist_is_the_generators():
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", "/dev/stdout"],
                            capture_output=True, text=True, check=True, timeout=30)
    assert result.stdout == NETLIST.read_text()


def test_diode_and_groups():
    units = stacks(NETLIST.read_text())
    diode = [label for label in units if label.startswith("d")]
    assert len(diode) == 34
    for bit in range(5):
        group = [label for label in units if label.startswith(f"b{bit}_")]
        assert len(group) == 1 << bit
        assert {units[label][0][2] for label in group} == {f"k{bit}"}
        assert {units[label][0][1] for label in group} == {"nref"}


def test_every_unit_is_one_series_stack():
    for label, devices in stacks(NETLIST.read_text()).items():
        devices.sort()
        assert [device[0] for device in devices] == [0, 1, 2, 3]
        assert {(device[4], device[5]) for device in devices} == {("1", "10")}
        assert len({device[2] for device in devices}) == 1
        for upper, lower in zip(devices, devices[1:]):
            assert upper[3] == lower[1]
        assert devices[-1][3] == "vss"


def test_scan_option_changes_the_diode():
    result = subprocess.run([sys.executable, str(SCRIPT), "--diode-units", "8", "--out", "/dev/stdout"],
                            capture_output=True, text=True, check=True, timeout=30)
    assert len([label for label in stacks(result.stdout) if label.startswith("d")]) == 8
