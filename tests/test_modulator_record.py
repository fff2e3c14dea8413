# ----------------------------------------------------------------------------
# test_modulator_record.py  known-answer tests of the record reader
# ----------------------------------------------------------------------------

import os
import sys

import tomllib

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import modulator_record as mr  # noqa: E402

TOTAL = mr.RESET_CYCLES + mr.MEASURED_CYCLES
VDD = 1.8
CONFIGS = [os.path.join(os.path.dirname(__file__), "..", "signoff", name)
           for name in ("coqui_sigma.toml", "coqui_sigma_levels.toml")]


def row_limit(name):
    rows = {}
    for config in CONFIGS:
        with open(config, "rb") as handle:
            rows |= {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    return rows[name]["max"]


# ----------------------------------------------------------------------------
# Ideal loop and record writer
# ----------------------------------------------------------------------------

def ideal_loop(vin, x1_gain=1.0, coupling_gain=1.0, a_offset=0.0, x_gain=1.0):
    a = np.zeros(TOTAL)
    x1 = np.zeros(TOTAL)
    y = np.zeros(TOTAL, dtype=int)
    for n in range(mr.RESET_CYCLES, TOTAL):
        error1 = a[n - 1] - 0.25 * y[n - 1]
        error2 = a[n - 2] - 0.25 * y[n - 2]
        a[n] = (a[n - 1] + x1_gain * x1[n - 1] + x_gain * vin - 0.25 * y[n - 1]
                + coupling_gain * (error1 - error2) + a_offset)
        y[n] = mr.quantize(np.array([a[n]]))[0]
        x1[n] = x1[n - 1] + vin - 0.25 * y[n]
    return a, x1, y


# edges of benches/csd_phases.inc inside a cycle
PHI1_RISE = 0.0
PHI1_FALL = 1.900e-6
CLK_RISE = 1.925e-6
PHI2_RISE = 1.953e-6
PHI2_FALL = 3.853e-6
SETTLE = 0.3e-6
LOGIC_DELAY = 1e-9


def stepped(values, edge, settle):
    """Breakpoints of a value that moves from cycle n-1 to cycle n during
    [edge, edge + settle] of cycle n and holds until the next such edge. The
    record runs one cycle past the last, so that a moved instant still finds
    a value there."""
    times, levels = [0.0], [values[0]]
    for n in range(1, TOTAL):
        times += [n * mr.PERIOD + edge, n * mr.PERIOD + edge + settle]
        levels += [values[n - 1], values[n]]
    times.append((TOTAL + 1) * mr.PERIOD)
    levels.append(values[-1])
    return np.array(times), np.array(levels, dtype=float)


def write_run(folder, vin, a, x1, y, currents=(-10e-6, -1e-6, 1e-6, 0.0), a_cm=None, x1_cm=None):
    # A settles in phase 1 and holds through phase 2, x1 settles in phase 2
    # and holds through the next phase 1, and the code changes on clk
    bits = [((np.where(y < 0, y + 16, y) >> k) & 1) * VDD for k in range(4)]
    shapes = {
        "a": stepped(a, PHI1_RISE, SETTLE),
        "x1": stepped(x1, PHI2_RISE, SETTLE),
        "a_cm": stepped(np.zeros(TOTAL) if a_cm is None else a_cm, PHI1_RISE, SETTLE),
        "x1_cm": stepped(np.zeros(TOTAL) if x1_cm is None else x1_cm, PHI2_RISE, SETTLE),
    }
    for k in range(4):
        shapes[f"code{k}"] = stepped(bits[k], CLK_RISE, LOGIC_DELAY)
    times = np.unique(np.concatenate([shape[0] for shape in shapes.values()]))
    columns = {name: np.interp(times, *shape) for name, shape in shapes.items()}
    columns.update(time=times, x=np.full_like(times, vin), ref=np.full_like(times, 1.0),
                   supply=np.full_like(times, VDD))

    names = list(mr.RECORD_COLUMNS)
    with open(os.path.join(folder, "modulator_record.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    volts = {"vdd": VDD, "vrefp": 1.4, "vrefm": 0.4, "vcm": 0.9}
    with open(os.path.join(folder, "modulator_averages.txt"), "w") as handle:
        handle.write(f"vin {vin}\n")
        for (name, value), amps in zip(volts.items(), currents):
            handle.write(f"{name}_v {value}\n{name}_i {amps}\n")


def run_figures(folder):
    return mr.figures(mr.read_record(os.path.join(folder, "modulator_record.txt")),
                      mr.read_meta(os.path.join(folder, "modulator_averages.txt")))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_mean_code_known_answer(tmp_path):
    # codes alternate 1 and 2: mean 1.5, 0.375 V against 0.3 V in
    y = np.array([1 + (n % 2) for n in range(TOTAL)])
    zeros = np.zeros(TOTAL)
    write_run(tmp_path, 0.3, zeros, zeros, y)
    result = run_figures(tmp_path)
    assert result["mean_code"] == pytest.approx(1.5)
    assert result["code_error_mv"] == pytest.approx(75.0, abs=1e-6)


def test_negative_codes_decode_with_sign(tmp_path):
    y = np.full(TOTAL, -3)
    zeros = np.zeros(TOTAL)
    write_run(tmp_path, -0.75, zeros, zeros, y)
    result = run_figures(tmp_path)
    assert result["mean_code"] == pytest.approx(-3.0)
    assert result["code_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["full_scale_cycles"] == 0


def test_ideal_loop_meets_equations(tmp_path):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, 0.17, a, x1, y)
    result = run_figures(tmp_path)
    assert result["loop_error_mv"] < 1e-3
    assert result["quantizer_misses"] == 0
    assert result["code_error_mv"] < 10


@pytest.mark.parametrize("x1_gain, coupling_gain", [(0.0, 1.0), (1.0, 0.0), (0.5, 1.0)])
def test_dead_branch_breaks_equations(tmp_path, x1_gain, coupling_gain):
    a, x1, y = ideal_loop(0.17, x1_gain=x1_gain, coupling_gain=coupling_gain)
    write_run(tmp_path, 0.17, a, x1, y)
    assert run_figures(tmp_path)["a_error_mv"] > 20


def test_worst_residual_is_taken_in_both_orders(tmp_path):
    # an x1 slip in the last cycle touches only the first equation, an A slip
    # of 6 mV moves the second by +6, -12 and +6 mV and leaves the first
    # alone; taking out the mean residual moves a lone slip by 1/126 of itself
    a, x1, y = ideal_loop(0.17)
    x1_bad = x1.copy()
    x1_bad[-1] += 0.009
    write_run(tmp_path, 0.17, a, x1_bad, y)
    first = run_figures(tmp_path)
    a_bad = a.copy()
    a_bad[60] += 0.006
    write_run(tmp_path, 0.17, a_bad, x1, y)
    second = run_figures(tmp_path)
    assert first["x1_error_mv"] == pytest.approx(9.0 * (1 - 1 / 126), abs=1e-3)
    assert first["loop_error_mv"] == pytest.approx(first["x1_error_mv"])
    assert first["a_error_mv"] < 1e-3
    assert second["a_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert second["loop_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert second["x1_error_mv"] < 1e-3


def test_constant_offset_is_split_from_the_error(tmp_path):
    # a constant 50 mV miss in every second-integrator step
    a, x1, y = ideal_loop(0.17, a_offset=0.05)
    write_run(tmp_path, 0.17, a, x1, y)
    result = run_figures(tmp_path)
    assert result["a_offset_mv"] == pytest.approx(50.0, abs=1e-3)
    assert result["a_error_mv"] < 1e-3
    assert result["x1_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_negative_offset_prints_its_size(tmp_path):
    a, x1, y = ideal_loop(0.17, a_offset=-0.02)
    write_run(tmp_path, 0.17, a, x1, y)
    assert run_figures(tmp_path)["a_offset_mv"] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("vin", [0.25, 0.17])
@pytest.mark.parametrize("x_gain", [0.0, -1.0, 0.9])
def test_feedforward_gain_error_fails_the_offset_row(tmp_path, vin, x_gain):
    # a dead, sign-swapped or 10% low X branch into A is constant at a DC
    # input, so the error figure stays clean and only the offset can see it
    a, x1, y = ideal_loop(vin, x_gain=x_gain)
    write_run(tmp_path, vin, a, x1, y)
    result = run_figures(tmp_path)
    expected = abs(1.0 - x_gain) * vin * 1e3
    assert result["a_offset_mv"] == pytest.approx(expected, rel=1e-3)
    assert result["a_offset_mv"] > row_limit("loop_offset_a")


def test_ideal_loop_meets_the_offset_rows(tmp_path):
    a, x1, y = ideal_loop(0.25)
    write_run(tmp_path, 0.25, a, x1, y)
    result = run_figures(tmp_path)
    assert result["a_offset_mv"] < row_limit("loop_offset_a")
    assert result["x1_offset_mv"] < row_limit("loop_offset_x1")


def test_swapped_sign_of_input_is_seen(tmp_path):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, -0.17, a, x1, y)
    assert run_figures(tmp_path)["code_error_mv"] > 300


# ----------------------------------------------------------------------------
# Sampling instants against the edges
# ----------------------------------------------------------------------------

# Each instant is moved past the edge before the one that it reads, or past
# the next edge that moves its quantity: A to the end of the previous phase 2
# or into the next phase 1, the code to just before its clk or just after the
# next one, x1 to the end of phase 1 or into the next phase 2.
MOVED = [
    ("A_SAMPLE", PHI1_RISE - 8e-9),
    ("A_SAMPLE", mr.PERIOD + PHI1_RISE + SETTLE + 0.1e-6),
    ("CODE_SAMPLE", PHI1_FALL),
    ("CODE_SAMPLE", mr.PERIOD + CLK_RISE + 10e-9),
    ("X1_SAMPLE", PHI1_FALL - 8e-9),
    ("X1_SAMPLE", mr.PERIOD + PHI2_RISE + SETTLE + 0.1e-6),
]


def test_real_edges_meet_equations(tmp_path):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, 0.17, a, x1, y)
    result = run_figures(tmp_path)
    assert result["loop_error_mv"] < 1e-3
    assert result["a_offset_mv"] < 1e-3
    assert result["quantizer_misses"] == 0


@pytest.mark.parametrize("name, instant", MOVED)
def test_instant_one_edge_off_fails(tmp_path, monkeypatch, name, instant):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, 0.17, a, x1, y)
    monkeypatch.setattr(mr, name, instant)
    result = run_figures(tmp_path)
    assert result["loop_error_mv"] > row_limit("loop_equations")


# ----------------------------------------------------------------------------
# Output common mode
# ----------------------------------------------------------------------------

def test_common_mode_excursion_known_answer(tmp_path):
    a, x1, y = ideal_loop(0.17)
    a_cm = np.zeros(TOTAL)
    x1_cm = np.zeros(TOTAL)
    a_cm[mr.RESET_CYCLES + 3] = -0.012
    x1_cm[mr.RESET_CYCLES + 40] = 0.025
    write_run(tmp_path, 0.17, a, x1, y, a_cm=a_cm, x1_cm=x1_cm)
    assert run_figures(tmp_path)["cm_excursion_mv"] == pytest.approx(25.0, abs=1e-6)

    # the larger excursion on the other side
    a_cm[mr.RESET_CYCLES + 3] = -0.031
    write_run(tmp_path, 0.17, a, x1, y, a_cm=a_cm, x1_cm=x1_cm)
    assert run_figures(tmp_path)["cm_excursion_mv"] == pytest.approx(31.0, abs=1e-6)


def test_common_mode_during_reset_is_not_judged(tmp_path):
    a, x1, y = ideal_loop(0.17)
    a_cm = np.zeros(TOTAL)
    a_cm[mr.RESET_CYCLES - 2] = 0.3
    write_run(tmp_path, 0.17, a, x1, y, a_cm=a_cm)
    assert run_figures(tmp_path)["cm_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_common_mode_in_the_first_cycle_after_release_is_judged(tmp_path):
    # A's value of cycle 16 settles in its phase 1 and is read at both ends
    a, x1, y = ideal_loop(0.17)
    a_cm = np.zeros(TOTAL)
    a_cm[mr.RESET_CYCLES] = 0.021
    write_run(tmp_path, 0.17, a, x1, y, a_cm=a_cm)
    assert run_figures(tmp_path)["cm_excursion_mv"] == pytest.approx(21.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Power sum
# ----------------------------------------------------------------------------

def test_power_counts_every_reference_positive():
    # 1.8 V delivering 10 uA, 1.4 V delivering 1 uA, 0.4 V absorbing 1 uA
    supply = (1.8, -10e-6)
    references = [(1.4, -1e-6), (0.4, 1e-6), (0.9, 0.0)]
    assert mr.power_uw(supply, references) == pytest.approx(18 + 1.4 + 0.4)


def test_power_of_a_reference_is_the_same_in_both_directions():
    assert mr.power_uw((1.8, 0.0), [(0.4, 2e-6)]) == pytest.approx(0.8)
    assert mr.power_uw((1.8, 0.0), [(0.4, -2e-6)]) == pytest.approx(0.8)


def test_power_factor_two_is_seen():
    assert mr.power_uw((1.8, -20e-6), []) == pytest.approx(36.0)
    assert mr.power_uw((1.8, -10e-6), []) == pytest.approx(18.0)


def test_supply_keeps_its_sign():
    # a supply that absorbs current is a bench fault and must not look like power
    assert mr.power_uw((1.8, 10e-6), []) == pytest.approx(-18.0)


def test_record_power_from_the_averages(tmp_path):
    a, x1, y = ideal_loop(0.0)
    write_run(tmp_path, 0.0, a, x1, y, currents=(-10e-6, 1e-6, -1e-6, 2e-6))
    assert run_figures(tmp_path)["power_uw"] == pytest.approx(18 + 1.4 + 0.4 + 1.8)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_missing_record_names_the_file(tmp_path):
    with pytest.raises(mr.RecordError, match="modulator_record.txt: record is missing"):
        mr.read_record(os.path.join(tmp_path, "modulator_record.txt"))


def damaged_run(folder, name, edit):
    """An ideal run whose file name has its lines passed through edit."""
    a, x1, y = ideal_loop(0.0)
    write_run(folder, 0.0, a, x1, y)
    path = os.path.join(folder, name)
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(edit(lines))
    return path


def test_truncated_record_fails(tmp_path):
    path = damaged_run(tmp_path, "modulator_record.txt", lambda lines: lines[: len(lines) // 2])
    with pytest.raises(mr.RecordError, match="record ends at"):
        mr.read_record(path)


def test_garbled_record_fails(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace("e", "#", 1)
        return lines

    path = damaged_run(tmp_path, "modulator_record.txt", garble)
    with pytest.raises(mr.RecordError, match="line 11 is not numeric"):
        mr.read_record(path)


def test_cut_line_fails(tmp_path):
    def cut(lines):
        lines[-1] = " ".join(lines[-1].split()[:3]) + "\n"
        return lines

    path = damaged_run(tmp_path, "modulator_record.txt", cut)
    with pytest.raises(mr.RecordError, match="fields, expected"):
        mr.read_record(path)


def test_missing_average_fails(tmp_path):
    path = damaged_run(tmp_path, "modulator_averages.txt",
                       lambda lines: [line for line in lines if not line.startswith("vdd_i")])
    with pytest.raises(mr.RecordError, match="modulator_averages.txt: averages file has no vdd_i"):
        mr.read_meta(path)


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    assert mr.main(["modulator_record", str(tmp_path)]) == 1
    assert "modulator_record.txt" in capsys.readouterr().err
    assert os.listdir(tmp_path) == []


# ----------------------------------------------------------------------------
# Thresholds bracketed from the record
# ----------------------------------------------------------------------------

RECORD_CASES = os.path.join(os.path.dirname(__file__), "cases", "record")


def case_brackets(name):
    table = mr.read_cycle_table(os.path.join(RECORD_CASES, name))
    return mr.bracket_figures(table["a"], table["code"])


def test_brackets_known_answer():
    # +0.375 V: highest A decided below 410 mV, lowest above 430 mV, so the
    # threshold is at least 35 mV high; -0.125 V lies 15 mV out of its bracket
    result = case_brackets("cycles_brackets.txt")
    assert result["threshold_low_mv_5"] == pytest.approx(410.0)
    assert result["threshold_high_mv_5"] == pytest.approx(430.0)
    assert result["threshold_low_mv_3"] == pytest.approx(-160.0)
    assert result["threshold_high_mv_3"] == pytest.approx(-140.0)
    assert result["threshold_low_mv_4"] == pytest.approx(120.0)
    assert result["threshold_high_mv_4"] == pytest.approx(150.0)
    assert result["threshold_low_mv_6"] == pytest.approx(620.0)
    assert result["threshold_high_mv_6"] == pytest.approx(700.0)
    assert result["loop_threshold_error_mv"] == pytest.approx(35.0)


def test_thresholds_not_crossed_are_left_out():
    result = case_brackets("cycles_brackets.txt")
    for k in (0, 1, 2, 7):
        assert f"threshold_low_mv_{k}" not in result
        assert f"threshold_high_mv_{k}" not in result


def test_ideal_quantizer_brackets_hold_every_threshold(tmp_path):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, 0.17, a, x1, y)
    result = run_figures(tmp_path)
    assert result["loop_threshold_error_mv"] == 0.0
    assert result["wrong_decisions"] == 0
    assert result["wrong_toward_zero"] == 0
    for k in (3, 4, 5):
        ideal_mv = (k - 3.5) * 250
        assert result[f"threshold_low_mv_{k}"] < ideal_mv <= result[f"threshold_high_mv_{k}"]


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_shifted_thresholds_are_bracketed(shift):
    # every threshold moved by shift: the brackets prove at least the shift
    # less the spacing of the A values, 1 mV here
    a = np.linspace(-1.1, 1.1, 2201)
    y = np.clip(np.floor((a - shift) / 0.25 + 0.5), -4, 4).astype(int)
    result = mr.bracket_figures(a, y)
    assert result["loop_threshold_error_mv"] == pytest.approx(abs(shift) * 1e3, abs=1.0)
    assert result["threshold_high_mv_5"] == pytest.approx((0.375 + shift) * 1e3, abs=1.0)


def test_wrong_decisions_toward_zero_are_counted(tmp_path):
    # the quantizer sees 0.85 A, so every wrong decision falls toward zero
    a, x1, _ = ideal_loop(0.17)
    y = mr.quantize(0.85 * a)
    write_run(tmp_path, 0.17, a, x1, y)
    result = run_figures(tmp_path)
    assert result["wrong_decisions"] > 0
    assert result["wrong_toward_zero"] == result["wrong_decisions"]


@pytest.mark.parametrize("case, message", [
    ("cycles_truncated.txt", "line 8 has 3 fields, expected 5"),
    ("cycles_garbled.txt", "line 9 is not numeric"),
    ("cycles_gap.txt", "cycles are not numbered 0 to 10"),
])
def test_bad_cycle_table_names_the_file(case, message):
    with pytest.raises(mr.RecordError, match=message) as error:
        mr.read_cycle_table(os.path.join(RECORD_CASES, case))
    assert case in str(error.value)


def test_short_cycle_table_fails_the_command(capsys):
    path = os.path.join(RECORD_CASES, "cycles_brackets.txt")
    assert mr.main(["modulator_record", "--cycles", path]) == 1
    error = capsys.readouterr().err
    assert "cycles_brackets.txt" in error and "12 cycles, 144 expected" in error


def test_cycle_table_round_trip(tmp_path):
    a, x1, y = ideal_loop(0.17)
    write_run(tmp_path, 0.17, a, x1, y)
    record = mr.read_record(os.path.join(tmp_path, "modulator_record.txt"))
    path = os.path.join(tmp_path, "cycles.txt")
    mr.write_cycle_table(path, mr.cycle_table(record))
    table = mr.read_cycle_table(path, TOTAL)
    assert np.array_equal(table["code"], mr.cycle_table(record)["code"])
    assert mr.main(["modulator_record", "--cycles", path]) == 0
