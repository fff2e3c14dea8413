# ----------------------------------------------------------------------------
# test_power_sign.py  ngspice source currents in the power sum
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modulator_record as mr  # noqa: E402

DECK = os.path.join(os.path.dirname(__file__), "cases", "power_sign.spice")


def test_power_sum_with_known_load(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    subprocess.run([ngspice, "-b", DECK], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    values = dict(line.split() for line in open(tmp_path / "power_sign.txt"))
    supply_i = float(values["supply_i"])
    source_i = float(values["source_i"])
    sink_i = float(values["sink_i"])

    # a delivering source reads negative, an absorbing one positive
    assert supply_i == pytest.approx(-10e-6, rel=1e-3)
    assert source_i == pytest.approx(-1e-6, rel=1e-3)
    assert sink_i == pytest.approx(1e-6, rel=1e-3)

    # the supply counts -V i, each reference |V i| whichever way it flows
    power = mr.power_uw((1.8, supply_i), [(1.4, source_i), (0.4, sink_i)])
    assert power == pytest.approx(18.0 + 1.4 + 0.4, rel=1e-3)
