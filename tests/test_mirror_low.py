# ---------------------------------------------------------------------------
# test_mirror_low.py   Tests of the low-range units and gate filter netlist
# ---------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "scripts" / "gen_mirror_low.py"
NETLIST = ROOT / "cells" / "oliwid_mirror_low.spice"
MIRROR  = ROOT / "cells" / "oliwid_mirror.spice"

NFET = re.compile(r"^x(\S+) (\S+) (\S+) (\S+) vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) ", re.M)


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert found, name
    return found.group(0)


def test_netlist_is_the_generators():
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", "/dev/stdout"],
                            capture_output=True, text=True, check=True, timeout=30)
    assert result.stdout == NETLIST.read_text()


def test_reference_units_are_the_sink_unit():
    sink = re.search(r"^xs0 ys0 sgate0 vss vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) ", MIRROR.read_text(), re.M)
    cascode = re.search(r"^xc0 iout0 vcg0 ys0 vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) ", MIRROR.read_text(), re.M)
    units = NFET.findall(subcircuit(NETLIST.read_text(), "oliwid_mirror_lowref"))
    bottoms = [unit for unit in units if unit[2] == "nref"]
    tops = [unit for unit in units if unit[2] == "vlr"]
    assert len(bottoms) == 9 and len(tops) == 9
    assert {(unit[4], unit[5]) for unit in bottoms} == {sink.groups()}
    assert {(unit[4], unit[5]) for unit in tops} == {cascode.groups()}
    # every cascode drains into the diode and sits on its own unit
    assert {unit[1] for unit in tops} == {"nref"}
    assert sorted(unit[3] for unit in tops) == sorted(unit[1] for unit in bottoms)


def test_filter_runs_from_the_diode_to_the_sinks_gates():
    text = subcircuit(NETLIST.read_text(), "oliwid_mirror_filter")
    resistors = re.findall(r"^xrf\d+ (\S+) (\S+) vss sky130_fd_pr__res_high_po ", text, re.M)
    chain, node = [], "nref"
    for first, second in resistors:
        assert first == node
        chain.append(second)
        node = second
    assert len(resistors) == 10 and node == "ngate"
    gates = [unit[2] for unit in NFET.findall(text)]
    assert gates.count("ngate") == 5 and gates.count("nmid0") == 3 and gates.count("vbnc") == 16
