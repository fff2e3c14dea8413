# ----------------------------------------------------------------------------
# test_lump_couplings.py  small couplings of an extraction to ground
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "lump_couplings.py")
CASE = os.path.join(os.path.dirname(__file__), "cases", "lump_small.spice")


def run(source, target, limit="1"):
    return subprocess.run([sys.executable, TOOL, str(source), str(target), "vss", limit],
                          capture_output=True, text=True)


def capacitors(path):
    found = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0][0] in "Cc":
            found[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return found


def net_totals(path):
    totals = {}
    for first, second, value in capacitors(path).values():
        for net in (first, second):
            if net != "vss":
                totals[net] = totals.get(net, 0.0) + value
    return totals


def test_small_couplings_go_to_ground(tmp_path):
    target = tmp_path / "out.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr
    kept = capacitors(target)

    # large couplings and ground capacitors stay, small couplings leave
    assert kept["Cw0"] == ("a", "b", 2e-15)
    assert "Cw3" in kept and "Cw4" in kept
    assert "Cw1" not in kept and "Cw2" not in kept

    # every net keeps its capacitance
    before, after = net_totals(CASE), net_totals(target)
    assert after.keys() == before.keys()
    for net in before:
        assert after[net] == pytest.approx(before[net], rel=1e-6)

    # devices and the subcircuit lines stay
    text = target.read_text()
    assert "X0 a b vss vss" in text and ".subckt cell" in text and text.rstrip().endswith(".ends")


def test_truncated_extraction_stops(tmp_path):
    source = tmp_path / "cut.spice"
    source.write_text("".join(open(CASE).readlines()[:5]))
    target = tmp_path / "out.spice"
    target.write_text("earlier\n")
    result = run(source, target)
    assert result.returncode != 0
    assert str(source) in result.stderr and "truncated" in result.stderr
    assert target.read_text() == "earlier\n"


def test_garbled_capacitor_stops(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text(open(CASE).read().replace("3e-16", "3e-1x6"))
    target = tmp_path / "out.spice"
    result = run(source, target)
    assert result.returncode != 0
    assert f"{source}:5" in result.stderr
    assert not target.exists()


def test_missing_extraction_stops(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "none.spice" in result.stderr
