# ----------------------------------------------------------------------------
# test_model.py  known-answer tests of the real-number model
# ----------------------------------------------------------------------------

import concurrent.futures
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import csd_model as cm  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
CORNER = os.path.join(CASES, "params_corner.txt")
PHASE_S = 1.9e-6


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    built = cm.Model(str(tmp_path_factory.mktemp("model")))
    built.compile()
    return built


@pytest.fixture(scope="module")
def ideal(model):
    return model.ideal()


def write_record(path, data):
    with open(path, "w") as stream:
        stream.write("cycle x a code x1\n")
        for n in range(len(data["x"])):
            stream.write(f"{n} {cm.number(data['x'][n])} {cm.number(data['a'][n])} {int(data['code'][n])} "
                         f"{cm.number(data['x1'][n])}\n")
    return str(path)


def keep_run(model, params, path, **settings):
    """A model run whose output stays, to serve as a record."""
    out = model.simulate(params, "record", **settings)
    os.replace(out, path)
    return str(path)


# ----------------------------------------------------------------------------
# One cycle of the loop, written out from the equations
# ----------------------------------------------------------------------------

def selects(codes):
    """sel0, sel1 and par after the clock edge of each cycle, as rtl/dwa.sv
    registers them."""
    sel0, sel1, pointer, par = 0x0F, 0x0F, 0, 0
    after = []
    for n, code in enumerate(codes):
        if n < cm.RESET_CYCLES:
            sel0, sel1, pointer, par = 0x0F, 0x0F, 0, 0
        else:
            count = int(code) + 4
            ones = (1 << count) - 1
            sel1, sel0 = sel0, ((ones << pointer) | (ones >> (8 - pointer))) & 0xFF
            pointer = (pointer + count) % 8
            par ^= 1
        after.append((sel0, sel1, par))
    return after


def level(sel, gains, vref):
    return vref / 8 * sum(gain if (sel >> k) & 1 else -gain for k, gain in enumerate(gains))


def settle(start, target, bw_hz, slew_vus):
    step = target - start
    tau = 1 / (2 * math.pi * bw_hz)
    slew = slew_vus * 1e6
    if abs(step) <= slew * tau:
        return start + step * (1 - math.exp(-PHASE_S / tau))
    slewing = abs(step) / slew - tau
    if slewing >= PHASE_S:
        return start + math.copysign(slew * PHASE_S, step)
    return target - math.copysign(slew * tau, step) * math.exp(-(PHASE_S - slewing) / tau)


def integrate(old, charge, dc_gain, transferring):
    kept = (1 + 1 / dc_gain) / (1 + (1 + transferring) / dc_gain)
    return kept * old + kept / (1 + 1 / dc_gain) * charge


def a_excess(p):
    """Gain on A[n-1] beyond the frozen ones that gives the loop the DC
    factor 1 - c1 + c2 of the switched fixture."""
    z2 = (p["i2_za"] + p["i2_zb"]) / 2
    transferring = p["i2_x1"] + p["i2_x"] + p["i2_z1"] + z2
    kept = (1 + 1 / p["i2_gain"]) / (1 + (1 + transferring) / p["i2_gain"])
    scaled = kept / (1 + 1 / p["i2_gain"])
    return (1 - kept - p["i2_ntf_dc"]) / scaled - p["i2_z1"] + z2


def predict(record, p):
    """x1[n] and A[n] from the recorded x1, A and codes of earlier cycles."""
    x, a, x1, codes = record["x"], record["a"], record["x1"], record["code"]
    after = selects(codes)
    ones = [1.0] * 8
    x1_model = np.zeros(len(x))
    a_model = np.zeros(len(x))
    for n in range(cm.FIRST_CHECKED, len(x)):
        sel0, _, _ = after[n]
        charge = p["i1_x"] * x[n] - level(sel0, [p[f"i1_dac_{k}"] for k in range(8)], p["vref_v"])
        charge += p["i1_x"] * p["i1_offset_v"]
        x1_model[n] = settle(x1[n - 1], integrate(x1[n - 1], charge, p["i1_gain"], p["i1_x"]),
                             p["i1_bw_hz"], p["i1_slew_vus"])

        # selects and parity of cycle n's phase 1 are those left by cycle n-1
        sel0, sel1, par = after[n - 1]
        z2 = p["i2_zb"] if par else p["i2_za"]
        charge = (p["i2_x1"] * x1[n - 1] + p["i2_x"] * x[n] - p["i2_dac"] * level(sel0, ones, p["vref_v"])
                  + p["i2_z1"] * (a[n - 1] - level(sel0, ones, p["vref_v"]))
                  - z2 * (a[n - 2] - level(sel1, ones, p["vref_v"])))
        transferring = p["i2_x1"] + p["i2_x"] + p["i2_z1"] + z2
        charge += transferring * p["i2_offset_v"] + a_excess(p) * a[n - 1]
        a_model[n] = settle(a[n - 1], integrate(a[n - 1], charge, p["i2_gain"], transferring),
                            p["i2_bw_hz"], p["i2_slew_vus"])
    return x1_model, a_model


# ----------------------------------------------------------------------------
# Loop order and DC
# ----------------------------------------------------------------------------

def test_ideal_ntf_order(model, ideal):
    # third order with coupling gives 21 dB an octave of OSR, second order
    # without it 15
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        coupled, uncoupled = pool.map(lambda coupling: cm.tone_run(model, ideal, coupling=coupling), (True, False))
    octaves = np.log2(list(coupled["by_osr"]))
    slope_coupled = np.polyfit(octaves, list(coupled["by_osr"].values()), 1)[0]
    slope_uncoupled = np.polyfit(octaves, list(uncoupled["by_osr"].values()), 1)[0]
    assert slope_coupled == pytest.approx(21.0, abs=1.5)
    assert slope_uncoupled == pytest.approx(15.0, abs=1.5)
    assert coupled["by_osr"][64] > 100.0
    assert coupled["by_osr"][64] - uncoupled["by_osr"][64] > 20.0


@pytest.mark.parametrize("vin, code", [(0.25, 1.0), (-0.25, -1.0), (0.0, 0.0), (0.5, 2.0)])
def test_dc_at_dac_levels(model, ideal, vin, code):
    result = cm.dc_run(model, ideal, vin)
    assert result["mean_code"] == code
    assert result["code_error_mv"] == 0.0


def test_runaway_stops_a_dc_run(model, ideal):
    with pytest.raises(cm.ModelError, match="ran away"):
        cm.dc_run(model, ideal, 0.9)


def test_dc_between_levels(model, ideal):
    # 128 cycles resolve 0.25 V / 128, so a working loop codes within 2 mV
    assert cm.dc_run(model, ideal, 0.17)["code_error_mv"] < 0.25 / 128 * 1e3


def test_sweep_on_a_coarse_grid(model, ideal):
    # nine levels and (1 - z^-1)^3 hold 0.25 V without overload, and the
    # loop runs away before full scale
    result = cm.sweep(model, ideal, step=0.05, cycles=2048)
    assert 0.25 <= result["no_overload_v"] <= result["max_stable_v"] < 1.0


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def test_ideal_set_reads_back(tmp_path):
    path = cm.write_parameters(str(tmp_path / "ideal.params"), cm.ideal_parameters())
    assert cm.read_parameters(path) == cm.ideal_parameters()


def test_corner_file_reads():
    values = cm.read_parameters(CORNER)
    assert values["i1_gain"] == 3162.0
    assert not cm.is_ideal(values)


BAD_FILES = [
    ("params_missing.txt", None, "missing"),
    ("params_missing_key.txt", "i2_z1", "missing"),
    ("params_garbled_value.txt", "i1_bw_hz", "not a finite number"),
    ("params_nan.txt", "q_th_3", "not a finite number"),
    ("params_repeated_key.txt", "i2_za", "repeated"),
    ("params_unknown_key.txt", "i1_gain_db", "unknown key"),
    ("params_two_values.txt", "i2_slew_vus", "exactly one value"),
]


@pytest.mark.parametrize("name, key, words", BAD_FILES)
def test_bad_parameter_file_names_file_and_key(name, key, words):
    path = os.path.join(CASES, name)
    with pytest.raises(cm.ParameterError) as error:
        cm.read_parameters(path)
    assert path in str(error.value)
    assert words in str(error.value)
    if key:
        assert key in str(error.value)


@pytest.mark.parametrize("name, key, words", BAD_FILES)
def test_model_itself_rejects_bad_parameter_file(model, tmp_path, name, key, words):
    # the model's own reader, without the runner's check in front of it
    path = os.path.join(CASES, name)
    result = subprocess.run(["vvp", "-N", model.image, f"+params={path}", f"+out={tmp_path / 'out.txt'}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert path in result.stdout + result.stderr
    if key:
        assert key in result.stdout + result.stderr


def test_command_rejects_bad_parameter_file(tmp_path):
    path = os.path.join(CASES, "params_missing_key.txt")
    result = subprocess.run([sys.executable, os.path.join(cm.ROOT, "tools", "csd_model.py"), "--build",
                             str(tmp_path), "dc", "--vin", "0.25", "--params", path],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert path in result.stderr and "i2_z1" in result.stderr


# ----------------------------------------------------------------------------
# Replay
# ----------------------------------------------------------------------------

def test_replay_of_ideal_record_is_exact(model, ideal, tmp_path):
    record = keep_run(model, ideal, tmp_path / "record.txt", cycles=600, amplitude=0.5, bin=31, length=16384)
    result = cm.replay_run(model, ideal, record)
    assert result["loop_miss_mv"] == 0.0


def test_replay_of_corner_record(model, ideal, tmp_path):
    # the corner predicts its own record exactly and the ideal equations do not
    record = keep_run(model, CORNER, tmp_path / "record.txt", cycles=600, dc=0.17)
    assert cm.replay_run(model, CORNER, record)["loop_miss_mv"] == 0.0
    assert cm.replay_run(model, ideal, record)["loop_miss_mv"] > 1.0


@pytest.mark.parametrize("params", ["ideal", CORNER])
def test_replay_follows_the_loop_equations(model, ideal, tmp_path, params):
    params = ideal if params == "ideal" else CORNER
    record = keep_run(model, params, tmp_path / "record.txt", cycles=400, amplitude=0.5, bin=31, length=16384)
    data = cm.read_record(record)

    # a record the model did not make, so that no prediction can equal it
    rng = np.random.default_rng(2)
    data["a"] = data["a"] + rng.normal(0.0, 2e-3, len(data["a"]))
    data["x1"] = data["x1"] + rng.normal(0.0, 1e-3, len(data["x1"]))
    moved = write_record(tmp_path / "moved.txt", data)

    result = cm.replay_run(model, params, moved)
    x1_expected, a_expected = predict(cm.read_record(moved), cm.read_parameters(params))
    first = cm.FIRST_CHECKED
    assert np.max(np.abs(result["x1"][first:] - x1_expected[first:])) < 1e-12
    assert np.max(np.abs(result["a"][first:] - a_expected[first:])) < 1e-12
    assert result["loop_miss_mv"] > 1.0


def test_replay_weights_of_a_step_in_a(model, ideal, tmp_path):
    # A[n] + d is missed by -d at n, by +2d at n + 1 (integrator and z^-1)
    # and by -d at n + 2 (-z^-2)
    record = keep_run(model, ideal, tmp_path / "record.txt", cycles=300, dc=0.17)
    data = cm.read_record(record)
    step, cycle = 0.01, 100
    data["a"][cycle] += step
    moved = write_record(tmp_path / "moved.txt", data)
    result = cm.replay_run(model, ideal, moved)
    miss = result["a"] - data["a"]
    assert miss[cycle:cycle + 3] == pytest.approx([-step, 2 * step, -step], abs=1e-9)
    assert np.max(np.abs(np.delete(miss, [cycle, cycle + 1, cycle + 2])[cm.FIRST_CHECKED:])) < 1e-9
    assert result["worst_cycle"] == cycle + 1
    assert result["a_miss_mv"] == pytest.approx(2 * step * 1e3, abs=1e-6)


@pytest.mark.parametrize("ntf_dc", [0.002, -0.002, None])
def test_replay_has_the_calibrated_dc_factor(model, tmp_path, ntf_dc):
    # With code 0, no input and no x1, I2 predicts A[n] = c1 A[n-1] -
    # c2 A[n-2] + k, each term taking the a or b array's value by parity,
    # and the mean 1 - c1 + c2 is the i2_ntf_dc of the file, of either sign.
    if ntf_dc is None:
        params, ntf_dc = CORNER, cm.read_parameters(CORNER)["i2_ntf_dc"]
    else:
        values = cm.ideal_parameters()
        values["i2_ntf_dc"] = ntf_dc
        params = cm.write_parameters(str(tmp_path / "ntf.params"), values)
    rng = np.random.default_rng(5)
    cycles = 80
    a = np.concatenate([np.zeros(cm.RESET_CYCLES), rng.uniform(-0.01, 0.01, cycles - cm.RESET_CYCLES)])
    zeros = np.zeros(cycles)
    record = write_record(tmp_path / "record.txt", {"x": zeros, "a": a, "code": zeros, "x1": zeros})
    predicted = cm.replay_run(model, params, record)["a"]
    n = np.arange(cm.FIRST_CHECKED, cycles)
    _, _, par = zip(*selects(zeros))
    odd = np.array([par[k - 1] for k in n], dtype=bool)
    history = np.column_stack([a[n - 1] * ~odd, a[n - 1] * odd, -a[n - 2] * ~odd, -a[n - 2] * odd, ~odd, odd])
    c1_even, c1_odd, c2_even, c2_odd, *_ = np.linalg.lstsq(history, predicted[n], rcond=None)[0]
    assert 1 - (c1_even + c1_odd) / 2 + (c2_even + c2_odd) / 2 == pytest.approx(ntf_dc, abs=1e-8)


@pytest.mark.parametrize("changes, expected", [
    ({}, 0.0),
    ({"i2_gain": 1000.0}, 0.004 / 1.005),
    ({"i2_z1": 1.001}, -0.001),
    ({"i2_za": 1.002}, 0.001),
])
def test_frozen_dc_factor(changes, expected):
    # finite gain leaks 4/A0 with four arrays transferring, and z^-1 above
    # the -z^-2 mean moves the factor down by the difference
    values = dict(cm.ideal_parameters(), **changes)
    assert cm.frozen_ntf_dc(values) == pytest.approx(expected, abs=1e-8)
    # the model adds no excess where the switched factor equals it
    assert a_excess(dict(values, i2_ntf_dc=cm.frozen_ntf_dc(values))) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("vin", [0.25, -0.25])
def test_slew_limited_step(model, tmp_path, vin):
    # I1 at 0.1 V/us moves 0.19 V in a 1.9 us phase where it is asked 0.25 V
    values = cm.ideal_parameters()
    values["i1_slew_vus"] = 0.1
    values["i1_bw_hz"] = 1e8
    params = cm.write_parameters(str(tmp_path / "slow.params"), values)
    record = tmp_path / "record.txt"
    with open(record, "w") as stream:
        stream.write("cycle x a code x1\n")
        for n in range(40):
            stream.write(f"{n} {vin} 0.0 0 0.0\n")
    result = cm.replay_run(model, params, str(record))
    assert result["x1"][cm.FIRST_CHECKED:] == pytest.approx(math.copysign(0.19, vin), abs=1e-12)


@pytest.mark.parametrize("params", ["ideal", CORNER])
def test_quantizer_follows_its_thresholds(model, ideal, tmp_path, params):
    params = ideal if params == "ideal" else CORNER
    thresholds = [cm.read_parameters(params)[f"q_th_{k}"] for k in range(8)]
    data = cm.read_record(keep_run(model, params, tmp_path / "record.txt", cycles=2000, amplitude=0.6, bin=31,
                                   length=16384))
    a = data["a"][cm.RESET_CYCLES:]
    expected = np.sum(a[:, None] > np.array(thresholds)[None, :], axis=1) - 4
    assert np.array_equal(data["code"][cm.RESET_CYCLES:], expected)
    # the run comes close to the thresholds, where an offset would show
    assert np.min(np.abs(a[:, None] - np.array(thresholds)[None, :])) < 2e-3


@pytest.mark.parametrize("name, words", [
    ("record_missing.txt", "missing"),
    ("record_text.txt", "not numeric"),
    ("record_nan.txt", "not finite"),
    ("record_columns.txt", "fields"),
    ("record_code.txt", "code 5"),
    ("record_cycle.txt", "cycle 15"),
])
def test_bad_transistor_record_names_the_file(model, ideal, name, words):
    path = os.path.join(CASES, name)
    with pytest.raises(spectrum.RecordError) as error:
        cm.replay_run(model, ideal, path)
    assert path in str(error.value) and words in str(error.value)


# ----------------------------------------------------------------------------
# Seeds and mismatch
# ----------------------------------------------------------------------------

def a_of(model, params, **settings):
    out = model.simulate(params, "seeded", cycles=256, dc=0.17, **settings)
    return cm.read_run(out, "seeded", 256 + cm.RESET_CYCLES)["a"]


def test_noise_is_seeded(model, ideal):
    first = a_of(model, ideal, noise=1, seed=4)
    assert np.array_equal(first, a_of(model, ideal, noise=1, seed=4))
    assert not np.array_equal(first, a_of(model, ideal, noise=1, seed=5))
    assert not np.array_equal(first, a_of(model, ideal, noise=0))


def test_mismatch_only_on_chosen_arrays(model, ideal):
    plain = a_of(model, ideal)
    drawn = a_of(model, ideal, mismatch=0.01, mismatch_seed=3, mismatch_arrays=cm.mask(["za"]))
    assert not np.array_equal(plain, drawn)
    assert np.array_equal(drawn, a_of(model, ideal, mismatch=0.01, mismatch_seed=3,
                                          mismatch_arrays=cm.mask(["za"])))
    assert np.array_equal(plain, a_of(model, ideal, mismatch=0.01, mismatch_seed=3, mismatch_arrays=0))


def test_whole_array_mismatch_keeps_units_equal(model, ideal):
    # at +0.25 V I1 takes X and D through the same units, so one draw for the
    # whole array leaves x1 at zero and a draw per unit does not
    def peak_x1(whole):
        out = model.simulate(ideal, "whole", cycles=64, dc=0.25, mismatch=0.01, mismatch_seed=2,
                             mismatch_arrays=cm.mask(["i1"]), mismatch_whole=whole)
        return np.max(np.abs(cm.read_run(out, "whole", 64 + cm.RESET_CYCLES)["x1"]))
    assert peak_x1(1) < 1e-12
    assert peak_x1(0) > 1e-4


def test_calls_by_path(tmp_path):
    ideal = cm.write_ideal_params(tmp_path / "ideal.params")
    assert cm.dc_mean_code(ideal, 0.25, tmp_path / "dc") == 1.0
    model = cm.Model(str(tmp_path / "record"))
    record = keep_run(model, ideal, tmp_path / "record.txt", cycles=200, dc=0.17)
    result = cm.replay(ideal, record, tmp_path / "replay")
    assert result["loop_miss_mv"] == 0.0
    assert np.array_equal(result["a"][cm.FIRST_CHECKED:], cm.read_record(record)["a"][cm.FIRST_CHECKED:])


def test_unknown_array_is_refused():
    with pytest.raises(ValueError):
        cm.mask(["z3"])
