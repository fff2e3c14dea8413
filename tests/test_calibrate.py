# ----------------------------------------------------------------------------
# test_calibrate.py  calibration driver without simulation
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "calibrate"
sys.path.insert(0, str(ROOT / "tools"))

import calibrate  # noqa: E402
from calibrate import CalibrationError  # noqa: E402

NOISE_FIGURES = ("op_vgp_v", "op_vgn_v", "op_outp_v", "op_outn_v", "vn_uvrms")


# ============================================================================
# ngspice output
# ============================================================================

def test_known_log():
    path = CASES / "ota1_noise.log"
    figures = calibrate.parse_figures(path.read_text(), NOISE_FIGURES, path)
    assert figures["vn_uvrms"] == pytest.approx(9.9472181839)
    assert figures["op_vgp_v"] == pytest.approx(1.3244691241e-05)
    assert figures["op_outn_v"] == pytest.approx(1.3244690913e-05)


@pytest.mark.parametrize("case, message", [
    ("missing_figure.log", "figure vn_uvrms missing"),
    ("failed_measure.log", "simulation failed"),
    ("garbled.log", "figure vn_uvrms garbled"),
])
def test_bad_log(case, message):
    path = CASES / case
    with pytest.raises(CalibrationError, match=message) as error:
        calibrate.parse_figures(path.read_text(), NOISE_FIGURES, path)
    assert case in str(error.value)


def test_figure_printed_twice():
    text = "offset_v = 1e-3\noffset_v = 2e-3\n"
    with pytest.raises(CalibrationError, match="twice"):
        calibrate.parse_figures(text, ("offset_v",), "twice.log")


def test_sweep_table():
    table = calibrate.read_table(CASES / "sweep.dat", ("adiff", "sdiff"))
    assert table["scale"].tolist() == [1.0, 1e3, 1e6]
    assert table["adiff"][2] == pytest.approx(0.5 - 0.5j)
    assert table["sdiff"][0] == pytest.approx(-2.5e-4 + 2.5e-10j)


def test_table_missing_column():
    with pytest.raises(CalibrationError, match="sweep.dat: column vdiff missing"):
        calibrate.read_table(CASES / "sweep.dat", ("vdiff",))


def test_table_garbled(tmp_path):
    path = tmp_path / "broken.dat"
    path.write_text(" frequency adiff adiff\n 1.0 0.5 x\n")
    with pytest.raises(CalibrationError, match="broken.dat: data file garbled"):
        calibrate.read_table(path, ("adiff",))


# ============================================================================
# Conversions
# ============================================================================

def test_ota_gain():
    table = calibrate.read_table(CASES / "sweep.dat", ("adiff", "sdiff"))
    assert calibrate.ota_gain(table["adiff"][0], table["sdiff"][0]) == pytest.approx(4000)


def test_signed_gain():
    assert calibrate.signed_gain(-0.5009 + 0.001j) == pytest.approx(-0.500901, rel=1e-5)
    assert calibrate.signed_gain(1.0037 - 0.0027j) > 0


def test_bandwidth_of_single_pole():
    freq = np.logspace(0, 9, 91)
    corner = 388e3
    response = 1.0038 / (1 + 1j * freq / corner)
    low = calibrate.value_at(freq, response, 1e3)
    bandwidth = calibrate.bandwidth_hz(freq, np.abs(response), abs(low))
    assert bandwidth == pytest.approx(corner, rel=5e-3)


def test_bandwidth_missing():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(CalibrationError, match="no -3 dB point"):
        calibrate.bandwidth_hz(freq, np.ones_like(freq), 1.0)


def test_dac_unit_gains():
    gains = np.array([1.002, 0.998, 1.001, 0.999, 1.0, 1.003, 0.997, 1.0005])
    patterns = [[1] * 8] + [[1 if k == unit else -1 for k in range(8)] for unit in range(8)]
    responses = [-np.dot(pattern, gains) / 8 for pattern in patterns]
    assert np.allclose(calibrate.dac_unit_gains(patterns, responses), gains, atol=1e-12)


def test_dac_patterns_too_few():
    with pytest.raises(CalibrationError, match="every unit"):
        calibrate.dac_unit_gains([[1] * 8, [-1] * 8], [-1.0, 1.0])


def test_thresholds_from_record():
    period = calibrate.clock_period(ROOT)
    levels = [-1.0 + 0.25 * k for k in range(9)]
    decisions = calibrate.read_decisions(CASES / "quantizer.dat", period, len(levels) + 1) > 0.85
    found, spans = calibrate.thresholds(levels, decisions)
    assert np.allclose(found, calibrate.IDEAL_THRESHOLDS)
    assert np.allclose(spans, 0.25)


def test_thresholds_not_monotonic():
    levels = [0.10, 0.11, 0.12, 0.13]
    decisions = [[False], [True], [False], [True]]
    with pytest.raises(CalibrationError, match="comparator 0"):
        calibrate.thresholds(levels, decisions)


def test_branch_match_known_answer():
    # the first drawing's gains at tt: b 0.17% above z^-1 and a
    params = {"i2_z1": 1.0038, "i2_za": 1.0039, "i2_zb": 1.0056}
    assert calibrate.branch_match_pct(params) == pytest.approx(100 * (1.0056 / 1.0038 - 1))
    assert calibrate.branch_match_pct(params) == pytest.approx(0.1793, abs=1e-4)


@pytest.mark.parametrize("high", ["i2_z1", "i2_za", "i2_zb"])
def test_branch_match_takes_any_branch(high):
    params = {"i2_z1": 0.25, "i2_za": 0.25, "i2_zb": 0.25}
    params[high] = 0.25 * 1.005
    assert calibrate.branch_match_pct(params) == pytest.approx(0.5)
    params[high] = 0.25 / 1.005
    assert calibrate.branch_match_pct(params) == pytest.approx(0.5)


def test_branch_match_equal_gains():
    assert calibrate.branch_match_pct({"i2_z1": 1.0, "i2_za": 1.0, "i2_zb": 1.0}) == 0.0


@pytest.mark.parametrize("value", [None, 0.0, -1.0, float("nan")])
def test_branch_match_refuses_a_bad_gain(value):
    params = {"i2_z1": 1.0, "i2_za": 1.0, "i2_zb": value}
    if value is None:
        del params["i2_zb"]
    with pytest.raises(CalibrationError, match="i2_zb"):
        calibrate.branch_match_pct(params)


def test_branch_match_from_a_parameter_file(tmp_path):
    path = tmp_path / "model_params.txt"
    params = dict(ideal_params(), i2_z1=1.0038, i2_za=1.0039, i2_zb=1.0056)
    calibrate.write_params(path, params, "test corner")
    assert calibrate.branch_match_pct(calibrate.read_params(path)) == pytest.approx(0.1793, abs=1e-4)


def test_slew_leaves_out_feedthrough():
    time_s = np.linspace(0, 2e-6, 2001)
    value = np.clip((time_s - 100e-9) * 1.5e6, 0, 1.0)
    value[100:103] = -0.03
    assert calibrate.slew_rate(time_s, value) == pytest.approx(1.5, rel=1e-6)


def test_staircase_lines():
    lines, cycles = calibrate.staircase_lines([-0.1, 0.1], 3.90625e-6)
    assert cycles == 3
    text = "\n".join(lines)
    assert "vap ap_src 0 pwl(" in text and "van an_src 0 pwl(" in text
    assert "0.000000000e+00 0.850000000" in text
    assert ".csparam tstop = 1.171875000e-05" in text


# ============================================================================
# Switched ramps of I2
# ============================================================================

PERIOD = 3.90625e-6


def loop_ramp(sign, ntf_dc, k=0.0, cycles=calibrate.RAMP_CYCLES, c2=0.997):
    """A of A[n] = c1 A[n-1] - c2 A[n-2] + k after one x1 step of the sign."""
    c1 = 1 + c2 - ntf_dc
    a = [0.0, sign * calibrate.RAMP_STEP + k]
    while len(a) < cycles:
        a.append(c1 * a[-1] - c2 * a[-2] + k)
    return np.array(a)


@pytest.mark.parametrize("ntf_dc", [0.002, -0.002, 0.0])
def test_ramp_fit_known_answer(ntf_dc):
    # a constant charge k a cycle, the same in both ramps, cancels
    fit = calibrate.ramp_fit(loop_ramp(1, ntf_dc, k=3e-4), loop_ramp(-1, ntf_dc, k=3e-4))
    assert fit["ntf_dc"] == pytest.approx(ntf_dc, abs=1e-9)
    assert fit["residual_v"] < 1e-12
    assert fit["step_v"] == pytest.approx(calibrate.RAMP_STEP, rel=0.02)


def test_ramp_fit_swapped_ramps_fail():
    with pytest.raises(CalibrationError, match=r"ramp moves -\d"):
        calibrate.ramp_fit(loop_ramp(-1, 0.001), loop_ramp(1, 0.001))


@pytest.mark.parametrize("rising, message", [
    (np.zeros(calibrate.RAMP_CYCLES), "ramp moves"),
    (loop_ramp(1, 0.0, cycles=4), "at least 5"),
])
def test_ramp_fit_refuses_a_broken_ramp(rising, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.ramp_fit(rising, -rising)


def test_ramp_fit_refuses_a_clipped_ramp():
    # a falling ramp held at the swing end from cycle 6 on
    rising, falling = loop_ramp(1, 0.0), loop_ramp(-1, 0.0)
    falling[6:] = falling[5]
    with pytest.raises(CalibrationError, match="ramp fit misses by"):
        calibrate.ramp_fit(rising, falling)


def sources(lines):
    """Points of each generated PWL source."""
    points, name = {}, None
    for line in lines:
        if line.startswith("v"):
            name = line.split()[0]
            points[name] = []
        elif line.startswith("+ ") and not line.startswith("+ )"):
            numbers = [float(field) for field in line[2:].split()]
            points[name] += list(zip(numbers[0::2], numbers[1::2]))
    return points


def value(points, t):
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


@pytest.mark.parametrize("sign", [1, -1])
def test_ramp_lines(sign):
    lines = calibrate.ramp_lines(PERIOD, 1.8, sign)
    points = sources(lines)
    release = calibrate.RAMP_RESET
    assert set(points) == {"vreset", "vpar", "vx1p", "vx1n"}
    for source in points.values():
        times = [t for t, _ in source]
        assert times == sorted(times)
    # reset released in the gap before phase 1 of the release cycle
    assert value(points["vreset"], release * PERIOD - 30e-9) == 1.8
    assert value(points["vreset"], release * PERIOD) == 0.0
    # par low in reset, high after the first clk, low after the next
    assert value(points["vpar"], release * PERIOD + 1.9e-6) == 0.0
    assert value(points["vpar"], release * PERIOD + 2.0e-6) == 1.8
    assert value(points["vpar"], (release + 1) * PERIOD + 2.0e-6) == 0.0
    # x1 steps by the sign in phase 2 of the release cycle only
    x1 = lambda t: value(points["vx1p"], t) - value(points["vx1n"], t)
    assert x1(release * PERIOD + 3e-6) == pytest.approx(sign * calibrate.RAMP_STEP)
    assert x1((release + 2) * PERIOD) == 0.0
    assert f".csparam tstop = {(release + calibrate.RAMP_CYCLES) * PERIOD:.9e}" in lines


def test_ramp_lines_keep_the_x1_offset():
    points = sources(calibrate.ramp_lines(PERIOD, 1.8, -1, x1_offset=0.004))
    release = calibrate.RAMP_RESET
    x1 = lambda t: value(points["vx1p"], t) - value(points["vx1n"], t)
    assert x1(0.0) == pytest.approx(0.004)
    assert x1((release + 3) * PERIOD) == pytest.approx(0.004)
    assert x1(release * PERIOD + 3e-6) == pytest.approx(0.004 - calibrate.RAMP_STEP)


@pytest.mark.parametrize("offset", [-1.33e-3, 2e-3])
def test_x1_against_offset(offset):
    # four arrays transfer the offset, x1 alone takes the opposite charge
    frozen = {"i2_x1": 0.995, "i2_x": 1.0, "i2_z1": 1.0, "i2_za": 0.999, "i2_zb": 1.001, "i2_offset_v": offset}
    x1 = calibrate.x1_against_offset(frozen)
    assert frozen["i2_x1"] * x1 == pytest.approx(-3.995 * offset)


def test_int2_without_ramps_takes_the_frozen_factor(monkeypatch):
    frozen = {"i2_x1": 0.995, "i2_x": 1.0, "i2_z1": 1.0, "i2_za": 0.999, "i2_zb": 1.001,
              "i2_gain": 2000.0, "i2_offset_v": 1e-3}
    monkeypatch.setattr(calibrate, "fixture_int2", lambda runner: (dict(frozen), {}))

    def ramps(*args):
        raise AssertionError("the clocked ramps ran")
    monkeypatch.setattr(calibrate, "fixture_int2_switched", ramps)
    params, extra = calibrate.fixtures_int2(None, 1.8, switched=False)
    assert params["i2_ntf_dc"] == calibrate.csd_model.frozen_ntf_dc(frozen)
    assert extra == {}


def write_ramp(path, ramp, end_cycle=None):
    end_cycle = calibrate.RAMP_RESET + calibrate.RAMP_CYCLES if end_cycle is None else end_cycle
    times = np.arange(0, end_cycle * PERIOD, PERIOD / 64)
    adiff = np.zeros(len(times))
    for k, level in enumerate(ramp):
        start = (calibrate.RAMP_RESET + k) * PERIOD
        adiff[(times >= start) & (times < start + PERIOD)] = level
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(times, adiff))
    path.write_text("time adiff\n" + rows + "\n")
    return path


def test_read_ramp_at_the_end_of_phase_1(tmp_path):
    rising, falling = loop_ramp(1, 0.001), loop_ramp(-1, 0.001)
    read = [calibrate.read_ramp(write_ramp(tmp_path / f"{name}.dat", ramp), PERIOD)
            for name, ramp in (("rising", rising), ("falling", falling))]
    assert np.allclose(read, [rising, falling])
    assert calibrate.ramp_fit(*read)["ntf_dc"] == pytest.approx(0.001, abs=1e-9)


def test_read_ramp_truncated(tmp_path):
    end = calibrate.RAMP_RESET + calibrate.RAMP_CYCLES - 1
    path = write_ramp(tmp_path / "int2_switched.dat", loop_ramp(1, 0.0), end_cycle=end)
    with pytest.raises(CalibrationError, match="int2_switched.dat: record ends"):
        calibrate.read_ramp(path, PERIOD)


def test_read_ramp_garbled(tmp_path):
    path = write_ramp(tmp_path / "int2_switched.dat", loop_ramp(1, 0.0))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CalibrationError, match="int2_switched.dat: data file garbled"):
        calibrate.read_ramp(path, PERIOD)


# ============================================================================
# Parameter file
# ============================================================================

def ideal_params():
    return dict(calibrate.IDEAL, temp_c=0.0, i1_offset_v=-1.25e-4, q_th_3=-0.1241)


def test_params_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    params = ideal_params()
    calibrate.write_params(path, params, "test corner")
    assert calibrate.read_params(path) == params


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("vref_v")], "key vref_v is missing"),
    (lambda lines: lines + ["i2_x 1.0"], "key i2_x is repeated"),
    (lambda lines: lines + ["i3_x 1.0"], "unknown key i3_x"),
    (lambda lines: [("i1_gain nan" if line.startswith("i1_gain") else line) for line in lines],
     "nan is not a finite number"),
    (lambda lines: [("i1_gain 6e3x" if line.startswith("i1_gain") else line) for line in lines],
     "6e3x is not a finite number"),
])
def test_params_bad_file(tmp_path, edit, message):
    path = tmp_path / "model_params.txt"
    calibrate.write_params(path, ideal_params(), "test corner")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(CalibrationError, match=message) as error:
        calibrate.read_params(path)
    assert "model_params.txt" in str(error.value)


def test_params_write_refuses_gaps(tmp_path):
    params = ideal_params()
    del params["c_in1_f"]
    with pytest.raises(CalibrationError, match="c_in1_f"):
        calibrate.write_params(tmp_path / "model_params.txt", params, "test corner")
