# ---------------------------------------------------------------------------
# test_core_res.py   Tests of the resistor string's unit law
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "gen_core_res.py"
NETLIST = ROOT / "cells" / "oliwid_core_res.spice"


def counts(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), "--counts", *arguments],
                            capture_output=True, text=True, check=True, timeout=30)
    assert result.stdout.count("\n") == 1
    words = result.stdout.split()
    return dict(zip(words[0::2], words[1::2]))


def units(text, name):
    return re.findall(rf"^xr{name}_\d+ \S+ \S+ vss sky130_fd_pr__res_high_po w=(\S+) l=(\S+)$", text, re.M)


# The layout reads the law from --counts, so it must agree with the netlist.
def test_counts_agree_with_netlist():
    law = counts()
    text = NETLIST.read_text()
    assert len(units(text, "base")) == int(law["base"])
    assert set(units(text, "base")) == {(law["base_w"], law["unit_l"])}
    for bit in range(int(law["bits"])):
        assert len(units(text, f"seg{bit}")) == int(law["lsb"]) << bit
        assert set(units(text, f"seg{bit}")) == {(law["segment_w"], law["unit_l"])}


def test_counts_follow_scan_options():
    law = counts("--base", "131", "--lsb", "4", "--unit-l", "0.51")
    assert (law["base"], law["lsb"], law["unit_l"]) == ("131", "4", "0.51")


def test_counts_write_nothing(tmp_path):
    out = tmp_path / "oliwid_core_res.spice"
    counts("--out", str(out))
    assert not out.exists()
