# ----------------------------------------------------------------------------
# test_int2_branch.py  branch signs and delays of the second integrator
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# expected change of A for a +0.25 V step of each branch input
EXPECTED = {
    "dA_x1":        +0.25,
    "dA_input_x":   +0.25,
    "dA_input_d":   -0.25,
    "dA_z1_a":      +0.25,
    "dA_z1_d":      -0.25,
    "dA_z2_a_par1": -0.25,
    "dA_z2_a_par0": -0.25,
    "dA_z2_d_par1": +0.25,
    "dA_z2_d_par0": +0.25,
}
DELAYS = ["z2_cycles_par1", "z2_cycles_par0"]
TOLERANCE = 0.01

# Listed miss on the extracted core, kept in signoff/pending as row
# int2_branch_test. It is expected to fail, and passing makes it fail, so
# the list stays exact.
MISSES = ["dA_z2_a_par1", "dA_z2_a_par0"]
MISS_REASON = "listed miss on the extracted core (signoff/pending, int2_branch_test)"

# signoff sim prints "bench corner: name=value, ..." with names in lower case,
# and the deck prints "name = value"
FIGURE = re.compile(
    r"(?<![\w.])([A-Za-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=[\s,;]|$)")


def parse_figures(text):
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def figures():
    run = subprocess.run(
        ["signoff", "sim", "signoff/coqui_sigma.toml", "int2_branch", "--corner", "tt"],
        cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = parse_figures(run.stdout)
    missing = [name for name in list(EXPECTED) + DELAYS if name.lower() not in found]
    assert not missing, f"missing {missing} in:\n{run.stdout[-2000:]}"
    return found


# ============================================================================
# Parser
# ============================================================================

def test_parser_reads_signed_figures():
    text = "noise line\ndA_x1 = 2.49e-01\ndA_input_d = -0.2481\nz2_cycles_par1 = 2\n"
    assert parse_figures(text) == {"da_x1": 0.249, "da_input_d": -0.2481, "z2_cycles_par1": 2.0}


def test_parser_reads_summary_line():
    text = "int2_branch tt: da_z1_a=0.2495, da_z2_d_par0=-2.5e-1 and 3 more\n"
    assert parse_figures(text) == {"da_z1_a": 0.2495, "da_z2_d_par0": -0.25}


def test_parser_skips_garbled_values():
    assert parse_figures("dA_x1 = nan\ndA_z1_a = 0.2.5\ndA_z1_d =\nz2_cycles_par1 = 2x\n") == {}


# ============================================================================
# Bench figures
# ============================================================================

@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISS_REASON)) if name in MISSES else name
    for name in EXPECTED])
def test_branch_gain_and_sign(figures, name):
    assert name.lower() in figures, f"{name} missing from the bench output"
    value = figures[name.lower()]
    expected = EXPECTED[name]
    assert abs(value - expected) <= TOLERANCE * abs(expected), \
        f"{name} = {value:+.5f}, expected {expected:+.3f}"


@pytest.mark.parametrize("name", DELAYS)
def test_z2_charge_arrives_two_cycles_after_sampling(figures, name):
    assert name.lower() in figures, f"{name} missing from the bench output"
    assert figures[name.lower()] == 2
