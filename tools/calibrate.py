#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrate.py  model parameters from short transistor fixtures
# ----------------------------------------------------------------------------
"""Fixtures of benches/calibrate run at one corner and sample, and the
real-number model's parameter file made from their figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import csd_model  # noqa: E402
import modulator_record  # noqa: E402

DECKS = Path("benches") / "calibrate"

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

# The model's own table and file format, so that the two never differ.
PARAMETER_NAMES = csd_model.NAMES
IDEAL = csd_model.ideal_parameters()


class CalibrationError(Exception):
    """A fixture that failed, or a figure that is missing, garbled or not sane."""


def write_params(path, params, origin):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    unknown = [name for name in params if name not in IDEAL]
    if missing or unknown:
        raise CalibrationError(f"{path}: cannot write, missing {missing}, unknown {unknown}")
    csd_model.write_parameters(str(path), params, origin, "tools/calibrate.py")


def read_params(path):
    try:
        return csd_model.read_parameters(str(path))
    except csd_model.ParameterError as error:
        raise CalibrationError(str(error)) from None


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILURES = re.compile(r"^\s*(?:error\b|.*\bmeas\w*\b.*\bfailed\b|.*timestep too small"
                      r"|.*simulation\(s\) aborted|.*singular matrix)", re.IGNORECASE)


def check_log(text, source):
    for line in text.splitlines():
        if FAILURES.match(line):
            raise CalibrationError(f"{source}: simulation failed: {line.strip()}")


def parse_figures(text, names, source):
    """Figures printed as 'name = value', each exactly once."""
    check_log(text, source)
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1).lower() not in names:
            continue
        name, text_value = match.group(1).lower(), match.group(2)
        if name in found:
            raise CalibrationError(f"{source}: figure {name} printed twice")
        if not re.fullmatch(NUMBER, text_value):
            raise CalibrationError(f"{source}: figure {name} garbled: {line.strip()!r}")
        value = float(text_value)
        if not math.isfinite(value):
            raise CalibrationError(f"{source}: figure {name} not finite: {line.strip()!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CalibrationError(f"{source}: figure {missing[0]} missing")
    return found


def read_table(path, columns):
    """A wrdata file with one scale column and vector names on the first
    line. Complex vectors take two columns under one name, and come back
    complex."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: data file is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CalibrationError(f"{path}: data file is empty")
    header, rows = lines[0], lines[1:]
    width = len(header)
    try:
        data = np.array([[float(field) for field in row] for row in rows if len(row) == width])
    except ValueError:
        raise CalibrationError(f"{path}: data file garbled") from None
    if len(data) != len(rows) or not np.all(np.isfinite(data)):
        raise CalibrationError(f"{path}: data file garbled")
    table = {"scale": data[:, 0]}
    position = 1
    names = header[1:]
    while position < width:
        name = names[position - 1]
        if position + 1 < width and names[position] == name:
            table[name] = data[:, position] + 1j * data[:, position + 1]
            position += 2
        else:
            table[name] = data[:, position]
            position += 1
    for name in columns:
        if name not in table:
            raise CalibrationError(f"{path}: column {name} missing")
    return table


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def value_at(freq, values, at, source="response"):
    """The point of a sweep at frequency at, which the sweep must hold."""
    index = int(np.argmin(np.abs(np.log(freq / at))))
    if abs(freq[index] / at - 1) > 1e-3:
        raise CalibrationError(f"{source}: no point at {at:g} Hz")
    return values[index]


def ota_gain(out, summing):
    """OTA DC gain from the output and virtual-ground differentials."""
    if summing == 0:
        raise CalibrationError("virtual-ground differential is zero")
    return abs(out / summing)


def signed_gain(response):
    """Magnitude with the sign of the real part, for a low-frequency point."""
    return math.copysign(abs(response), np.real(response))


def bandwidth_hz(freq, magnitude, reference, source="response"):
    """First -3 dB point below reference, interpolated on log scales."""
    level = reference / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise CalibrationError(f"{source}: no -3 dB point in the sweep")
    high, low = below[0] - 1, below[0]
    span = math.log(magnitude[low] / magnitude[high])
    fraction = math.log(level / magnitude[high]) / span
    return math.exp(math.log(freq[high]) + fraction * math.log(freq[low] / freq[high]))


def dac_unit_gains(patterns, responses):
    """Unit gains g_k from responses r = -sum(s_k g_k)/8 per volt of Vrefp -
    Vrefm, for select patterns s_k = +-1, by least squares."""
    matrix = -np.asarray(patterns, dtype=float) / 8
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise CalibrationError("DAC patterns do not determine every unit")
    gains, *_ = np.linalg.lstsq(matrix, np.asarray(responses, dtype=float), rcond=None)
    return gains


def thresholds(levels, decisions):
    """Midpoint of the highest A decided low and the lowest decided high, for
    each comparator. decisions[k][j] is comparator j's decision at levels[k]."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    result, spans = [], []
    for column in range(decisions.shape[1]):
        high = levels[decisions[:, column]]
        low = levels[~decisions[:, column]]
        if len(high) == 0 or len(low) == 0:
            raise CalibrationError(f"comparator {column}: threshold outside the levels tried")
        last_low, first_high = low.max(), high.min()
        if last_low > first_high:
            raise CalibrationError(f"comparator {column}: decided high at {first_high:.4f} V "
                                   f"and low at {last_low:.4f} V")
        result.append((last_low + first_high) / 2)
        spans.append(first_high - last_low)
    return np.array(result), np.array(spans)


COUPLING_BRANCHES = ("i2_z1", "i2_za", "i2_zb")


def branch_match_pct(params):
    """Spread of the z^-1, -z^-2 a and -z^-2 b gains, 100 (max / min - 1)."""
    gains = []
    for name in COUPLING_BRANCHES:
        value = params.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise CalibrationError(f"{name} = {value} is not a positive gain")
        gains.append(value)
    return 100 * (max(gains) / min(gains) - 1)


def slew_rate(time_s, value):
    """Largest |dv/dt| in V/us while the step moves between 10% and 90% of
    its size, which leaves out the feedthrough at the input edge."""
    start, end = value[0], value[-1]
    step = end - start
    if abs(step) < 1e-3:
        raise CalibrationError("step response does not move")
    progress = (value - start) / step
    slopes = np.diff(value) / np.diff(time_s)
    inside = (progress[:-1] > 0.1) & (progress[:-1] < 0.9) & (progress[1:] > 0.1) & (progress[1:] < 0.9)
    if not np.any(inside):
        raise CalibrationError("step response has no points between 10% and 90%")
    return float(np.max(np.abs(slopes[inside]))) / 1e6


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

SPICEINIT = """* generated by tools/calibrate.py
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def compose_deck(body, header, netlist, root, generated=(), includes=()):
    """The deck body with the header, the netlist and generated lines after
    its title line."""
    title, _, rest = body.partition("\n")
    lines = [title, "* generated by tools/calibrate.py from this fixture's deck body",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    if generated:
        lines.append("* generated by tools/calibrate.py")
        lines += list(generated)
    return "\n".join(lines) + "\n" + rest.replace("$ROOT", str(root))


class Runner:
    """Runs decks in their own folders and keeps the CPU time of each."""

    def __init__(self, run_dir, header, netlist, root, timeout):
        self.run_dir = Path(run_dir)
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.root = Path(root)
        self.timeout = timeout
        self.cpu = {}
        self.ngspice = shutil.which("ngspice")
        if self.ngspice is None:
            raise CalibrationError("ngspice is not on PATH")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CalibrationError(f"{path}: missing")

    def run(self, name, body_name, generated=()):
        folder = self.run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        body_path = self.root / DECKS / body_name
        if not body_path.is_file():
            raise CalibrationError(f"{body_path}: deck body is missing")
        deck = compose_deck(body_path.read_text(), self.header, self.netlist, self.root,
                            generated)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck_path = folder / f"{name}.spice"
        deck_path.write_text(deck)
        log_path = folder / f"{name}.log"
        with open(log_path, "w") as log:
            process = subprocess.Popen([self.ngspice, "-b", deck_path.name], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
            started = time.monotonic()
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if time.monotonic() - started > self.timeout:
                    process.kill()
                    pid, status, usage = os.wait4(process.pid, 0)
                    raise CalibrationError(f"{log_path}: timed out after {self.timeout} s")
                time.sleep(0.05)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log_path.read_text(errors="replace")
        if process.returncode != 0:
            raise CalibrationError(f"{log_path}: ngspice exited with {process.returncode}")
        return folder, text, log_path


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

OP_LIMIT = 0.020

# A gain outside this band means a broken fixture (a dead drive or a wrong
# sign). A circuit fault inside it, such as a unit on the wrong reference, is
# a measurement, so it is passed on to the model and not refused here.
GAIN_LIMIT = 0.60
CAP_LIMIT = 0.30
LOW_FREQUENCY = 1e3

# expected sign of each I2 branch into A, from the architecture's branch
# table: D parts of the coupling arrays, whose A parts have the other sign
I2_SIGNS = {"x1": +1, "x": +1, "dac": -1, "z1": -1, "za": +1, "zb": +1}


def check_op(figures, names, source):
    for name in names:
        if abs(figures[name]) > OP_LIMIT:
            raise CalibrationError(f"{source}: operating point {name} is "
                                   f"{1e3 * figures[name]:.1f} mV from its target")


def check_gain(name, value, ideal=1.0):
    if not abs(value / ideal - 1) <= GAIN_LIMIT:
        raise CalibrationError(f"{name} = {value:.5f} is more than {GAIN_LIMIT:.0%} from {ideal}")


def check_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise CalibrationError(f"{name} = {value} is not positive and finite")


def low_frequency_point(folder, name):
    path = folder / name
    table = read_table(path, ("adiff", "sdiff"))
    return value_at(table["scale"], table["adiff"], LOW_FREQUENCY, str(path))


def fixture_int2(runner):
    folder, text, log = runner.run("int2", "int2.spice")
    names = ("op_sump_v", "op_sumn_v", "op_ap_v", "op_an_v", "offset_v")
    figures = parse_figures(text, names, log)
    check_op(figures, names[:4], log)

    # X sweep: OTA gain at its lowest point, branch gain and bandwidth
    path = folder / "int2_x.dat"
    sweep = read_table(path, ("adiff", "sdiff"))
    freq, adiff = sweep["scale"], sweep["adiff"]
    gain = ota_gain(adiff[0], sweep["sdiff"][0])
    x = signed_gain(value_at(freq, adiff, LOW_FREQUENCY, str(path)))
    bandwidth = bandwidth_hz(freq, np.abs(adiff), abs(x), str(path))

    # reference sweeps, half the difference of all and none selected
    def difference(array):
        selected = low_frequency_point(folder, f"int2_{array}_sel.dat")
        unselected = low_frequency_point(folder, f"int2_{array}_unsel.dat")
        return (selected - unselected) / 2

    z1 = signed_gain(difference("z1"))
    za = signed_gain(difference("za"))
    zb = signed_gain(difference("zb"))

    # x1 and DAC2 sweeps see the z^-1 array as feedback, hence 1 + |z1|
    scale = 1 + abs(z1)
    x1 = -signed_gain(low_frequency_point(folder, "int2_x1.dat")) * scale
    dac = -signed_gain(difference("dac")) * scale

    signed = {"x1": x1, "x": x, "dac": dac, "z1": z1, "za": za, "zb": zb}
    for branch, value in signed.items():
        if math.copysign(1, value) != I2_SIGNS[branch]:
            raise CalibrationError(f"{log}: I2 branch {branch} has sign {value:+.4f}, "
                                   f"expected {I2_SIGNS[branch]:+d}")
        check_gain(f"i2_{branch}", abs(value))

    step = read_table(folder / "int2_step.dat", ("adiff",))
    slew = slew_rate(step["scale"], step["adiff"])
    check_positive("i2_bw_hz", bandwidth)
    check_positive("i2_slew_vus", slew)
    check_positive("i2_gain", gain)

    params = {f"i2_{branch}": abs(value) for branch, value in signed.items()}
    params.update(i2_gain=gain, i2_bw_hz=bandwidth, i2_slew_vus=slew,
                  i2_offset_v=figures["offset_v"])
    extra = {f"i2_sign_{branch}": int(math.copysign(1, value)) for branch, value in signed.items()}
    extra.update({f"i2_{name}": value for name, value in figures.items() if name != "offset_v"})
    return params, extra


# ----------------------------------------------------------------------------
# Switched ramps of I2
# ----------------------------------------------------------------------------

# With every DAC level at zero and no input, one x1 step in the first cycle
# after the release of reset leaves I2 a double integrator, and A ramps by
# the step each cycle. The frozen sweeps never sample A in phase 2 and then
# transfer it, so only this clocked run sees the couplings that act on the A
# side of the coupling branches. The ramp is run once of each sign, side by
# side, and only the half difference is fitted, which cancels the offsets
# and the common-mode steps of the drawn core.
RAMP_STEP = 0.1
RAMP_CYCLES = 9
RAMP_RESET = 4
STEP_AT = 2.2e-6
STEP_END = 1.0e-6
CLK_AT = 1.925e-6
RESET_EDGE = 20e-9
EDGE = 2e-9
# a ramp further than this from RAMP_STEP a cycle, or a fit that misses by
# more than FIT_LIMIT, means a broken fixture or a loop out of its range
RAMP_LIMIT = 0.3
FIT_LIMIT = 5e-3


def pwl(name, nodes, points):
    lines = [f"{name} {nodes} pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + "  ".join(f"{t:.9e} {v:.6g}" for t, v in points[start:start + 4]))
    lines.append("+ )")
    return lines


def ramp_lines(period, vdd, sign, x1_offset=0.0):
    """Generated reset, par and x1 sources of one ramp of the given sign.
    x1 sits x1_offset apart, differential, outside its step."""
    release = RAMP_RESET
    start = release * period - RESET_EDGE
    reset = [(0.0, vdd), (start, vdd), (start + EDGE, 0.0)]
    par = [(0.0, 0.0)]
    level = 0.0
    for cycle in range(release, release + RAMP_CYCLES):
        edge = cycle * period + CLK_AT
        level = vdd - level
        par += [(edge, vdd - level), (edge + EDGE, level)]
    high = release * period + STEP_AT
    low = (release + 1) * period + STEP_END
    x1 = {}
    for name, side in (("vx1p", 1), ("vx1n", -1)):
        rest = VCM + side * x1_offset / 2
        value = rest + side * sign * RAMP_STEP / 2
        x1[name] = [(0.0, rest), (high, rest), (high + EDGE, value), (low, value), (low + EDGE, rest)]
    lines = pwl("vreset", "reset_src 0", reset) + pwl("vpar", "par_src 0", par)
    lines += pwl("vx1p", "x1p_src 0", x1["vx1p"]) + pwl("vx1n", "x1n_src 0", x1["vx1n"])
    lines.append(f".csparam tstop = {(release + RAMP_CYCLES) * period:.9e}")
    return lines


def read_ramp(path, period):
    """A at the end of phase 1 of each ramp cycle."""
    table = read_table(path, ("adiff",))
    times = table["scale"]
    if np.any(np.diff(times) <= 0):
        raise CalibrationError(f"{path}: time does not increase")
    cycles = range(RAMP_RESET, RAMP_RESET + RAMP_CYCLES)
    last = cycles[-1] * period + modulator_record.A_SAMPLE
    if times[-1] < last:
        raise CalibrationError(f"{path}: record ends at {times[-1]:.4g} s, before {last:.4g} s")
    return np.array([np.interp(cycle * period + modulator_record.A_SAMPLE, times, table["adiff"])
                     for cycle in cycles])


def ramp_fit(rising, falling):
    """F(1) = 1 - c1 + c2 of A[n] = c1 A[n-1] - c2 A[n-2], fitted to the
    half difference of a rising and a falling ramp, with its largest
    residual."""
    half = (np.asarray(rising, dtype=float) - np.asarray(falling, dtype=float)) / 2
    if len(half) < 5:
        raise CalibrationError(f"ramp of {len(half)} cycles, at least 5 are needed")
    first = half[2] - half[1]
    if not abs(first / RAMP_STEP - 1) <= RAMP_LIMIT:
        raise CalibrationError(f"ramp moves {1e3 * first:+.2f} mV a cycle, "
                               f"expected {1e3 * RAMP_STEP:+.1f} mV")
    history = np.column_stack([half[1:-1], -half[:-2]])
    (c1, c2), *_ = np.linalg.lstsq(history, half[2:], rcond=None)
    residual = float(np.max(np.abs(half[2:] - history @ np.array([c1, c2]))))
    if not residual <= FIT_LIMIT:
        raise CalibrationError(f"ramp fit misses by {1e3 * residual:.2f} mV, more than "
                               f"{1e3 * FIT_LIMIT:.0f} mV")
    return {"ntf_dc": 1 - c1 + c2, "c1": c1, "c2": c2, "residual_v": residual, "step_v": first,
            "peak_v": float(np.max(np.abs(half)))}


def x1_against_offset(frozen):
    """Differential x1 whose charge cancels the one that OTA2's offset puts
    into A in every transfer, from the frozen fixture's figures."""
    transferring = frozen["i2_x1"] + frozen["i2_x"] + frozen["i2_z1"] + (frozen["i2_za"] + frozen["i2_zb"]) / 2
    return -transferring * frozen["i2_offset_v"] / frozen["i2_x1"]


def fixture_int2_switched(runner, vdd, frozen):
    """The two ramps, with x1 set against OTA2's offset. A drawn offset of
    1.3 mV otherwise bent both ramps by about 5.8 mV a cycle, and one of
    them ran past the swing."""
    period = clock_period(runner.root)
    x1_offset = x1_against_offset(frozen)

    def ramp(name, sign):
        folder, text, log = runner.run(name, "int2_switched.spice", ramp_lines(period, vdd, sign, x1_offset))
        check_log(text, log)
        return read_ramp(folder / "int2_switched.dat", period), log

    with ThreadPoolExecutor(max_workers=2) as pool:
        (rising, rising_log), (falling, falling_log) = pool.map(
            lambda case: ramp(*case), (("int2_rising", 1), ("int2_falling", -1)))
    try:
        fit = ramp_fit(rising, falling)
    except CalibrationError as error:
        raise CalibrationError(f"{rising_log} and {falling_log}: {error}") from None
    extra = {"i2_ramp_step_mv": 1e3 * fit["step_v"], "i2_ramp_peak_v": fit["peak_v"],
             "i2_ramp_fit_mv": 1e3 * fit["residual_v"], "i2_ramp_x1_offset_mv": 1e3 * x1_offset}
    return {"i2_ntf_dc": fit["ntf_dc"]}, extra


def fixtures_int2(runner, vdd, switched=True):
    """The frozen fixture, then the ramps that take its offset. Without the
    ramps, the DC factor is the one the frozen gains give."""
    params, extra = fixture_int2(runner)
    if not switched:
        params["i2_ntf_dc"] = csd_model.frozen_ntf_dc(params)
        return params, extra
    clocked, clocked_extra = fixture_int2_switched(runner, vdd, params)
    params.update(clocked)
    extra.update(clocked_extra)
    return params, extra


def fixture_int1(runner):
    folder, text, log = runner.run("int1", "int1.spice")
    names = ("op_sump_v", "op_sumn_v", "op_x1p_v", "op_x1n_v", "offset_v", "unit_cap_f")
    figures = parse_figures(text, names, log)
    check_op(figures, names[:4], log)

    # all selected over the whole band: OTA gain, bandwidth
    path = folder / "int1_dac_all.dat"
    sweep = read_table(path, ("adiff", "sdiff"))
    freq, adiff = sweep["scale"], sweep["adiff"]
    gain = ota_gain(adiff[0], sweep["sdiff"][0])
    all_selected = value_at(freq, adiff, LOW_FREQUENCY, str(path))
    bandwidth = bandwidth_hz(freq, np.abs(adiff), abs(all_selected), str(path))

    # unit gains from all selected and each unit alone
    patterns = [[1] * 8]
    responses = [np.real(all_selected)]
    for unit in range(8):
        patterns.append([1 if column == unit else -1 for column in range(8)])
        responses.append(np.real(low_frequency_point(folder, f"int1_dac_{unit}.dat")))
    units = dac_unit_gains(patterns, responses)
    for unit, value in enumerate(units):
        check_gain(f"i1_dac_{unit}", value)

    # X is sampled, so the AC of its sampling side has the other sign
    x = -signed_gain(low_frequency_point(folder, "int1_x.dat"))
    if x < 0:
        raise CalibrationError(f"{log}: I1 X branch has sign {x:+.4f}, expected +1")
    check_gain("i1_x", x)

    step = read_table(folder / "int1_step.dat", ("adiff",))
    slew = slew_rate(step["scale"], step["adiff"])
    check_positive("i1_bw_hz", bandwidth)
    check_positive("i1_slew_vus", slew)
    check_positive("i1_gain", gain)

    units_per_side = input_units(runner.root / "design" / "csd_int1.spice")
    c_in1 = units_per_side * figures["unit_cap_f"]
    # the kit's capacitor corners move a MIM unit by more than 10%
    if not abs(c_in1 / IDEAL["c_in1_f"] - 1) <= CAP_LIMIT:
        raise CalibrationError(f"{log}: c_in1_f = {c_in1:.4g} F is more than "
                               f"{CAP_LIMIT:.0%} from {IDEAL['c_in1_f']:g} F")

    params = {f"i1_dac_{unit}": float(value) for unit, value in enumerate(units)}
    params.update(i1_x=x, i1_gain=gain, i1_bw_hz=bandwidth, i1_slew_vus=slew,
                  i1_offset_v=figures["offset_v"], c_in1_f=c_in1)
    extra = {f"i1_{name}": value for name, value in figures.items() if name != "offset_v"}
    extra["i1_input_units"] = units_per_side
    return params, extra


def input_units(path):
    """MIM units on the p-side top plate of I1's input array, which must be
    the 10 x 10 um unit that the fixture measures."""
    count = 0
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and fields[1] == "in_topp" \
                and fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            if "w=10" not in fields[4:] or "l=10" not in fields[4:]:
                raise CalibrationError(f"{path}: input unit {fields[0]} is not 10 x 10 um")
            count += 1
    if count == 0:
        raise CalibrationError(f"{path}: no input units on in_topp")
    return count


WHITE_FREQUENCY = 5e5


def fixture_noise(runner):
    folder, text, log = runner.run("ota1_noise", "ota1_noise.spice")
    names = ("op_vgp_v", "op_vgn_v", "op_outp_v", "op_outn_v", "vn_uvrms")
    figures = parse_figures(text, names, log)
    check_op(figures, names[:4], log)
    path = folder / "ota1_noise.dat"
    spectrum = read_table(path, ("inoise_spectrum",))
    freq, density = spectrum["scale"], spectrum["inoise_spectrum"]
    white = math.exp(np.interp(math.log(WHITE_FREQUENCY), np.log(freq), np.log(density))) * 1e9
    check_positive("ota1_vn_uvrms", figures["vn_uvrms"])
    check_positive("ota1_white_nv", white)
    return {"ota1_vn_uvrms": figures["vn_uvrms"], "ota1_white_nv": white}, {}


# ----------------------------------------------------------------------------
# Quantizer staircase
# ----------------------------------------------------------------------------

IDEAL_THRESHOLDS = tuple(-0.875 + 0.25 * j for j in range(8))
# Each pass tries these offsets from the ideal threshold, or from the low
# end of the bracket that the pass before found. 32 mV steps over +-80 mV,
# then 8 mV and 2 mV inside the bracket: 6, 3 and 3 levels a comparator.
FIRST_PASS = tuple(-0.080 + 0.032 * k for k in range(6))
REFINEMENTS = (0.008, 0.002)
LEVEL_CHANGE = 20e-9
LEVEL_EDGE = 10e-9
DECISION_READ = 2.9e-6
VCM = 0.9


def clock_period(root):
    text = (Path(root) / "benches" / "csd_phases.inc").read_text()
    match = re.search(r"^\.param\s+tclk\s*=\s*(" + NUMBER + r")u\b", text, re.MULTILINE)
    if not match:
        raise CalibrationError("benches/csd_phases.inc: .param tclk not found")
    return float(match.group(1)) * 1e-6


def staircase_lines(levels, period):
    """Generated PWL sources for A, one level a cycle about Vcm, with a first
    cycle at the first level for the latches to start from a decision."""
    sequence = [levels[0]] + list(levels)
    lines = []
    for name, sign in (("vap", 1), ("van", -1)):
        points = [(0.0, VCM + sign * sequence[0] / 2)]
        for cycle, level in enumerate(sequence[1:], 1):
            points.append((cycle * period + LEVEL_CHANGE, points[-1][1]))
            points.append((cycle * period + LEVEL_CHANGE + LEVEL_EDGE, VCM + sign * level / 2))
        lines.append(f"{name} {name[1:]}_src 0 pwl(")
        for start in range(0, len(points), 4):
            chunk = points[start:start + 4]
            lines.append("+ " + "  ".join(f"{t:.9e} {v:.9f}" for t, v in chunk))
        lines.append("+ )")
    lines.append(f".csparam tstop = {len(sequence) * period:.9e}")
    return lines, len(sequence)


def read_decisions(path, period, cycles):
    table = read_table(path, tuple(f"t{j}" for j in range(8)))
    times = table["scale"]
    decisions = []
    for cycle in range(1, cycles):
        index = int(np.searchsorted(times, cycle * period + DECISION_READ))
        if index >= len(times):
            raise CalibrationError(f"{path}: record ends before cycle {cycle}")
        row = [table[f"t{j}"][index] for j in range(8)]
        decisions.append(row)
    return np.array(decisions)


def fixture_quantizer(runner, vdd):
    period = clock_period(runner.root)
    low_ends = list(IDEAL_THRESHOLDS)
    offsets = FIRST_PASS
    all_levels = [[] for _ in range(8)]
    all_decisions = [[] for _ in range(8)]
    cycles = 0
    vref = None
    previous_step = FIRST_PASS[1] - FIRST_PASS[0]
    for number, step in enumerate((None,) + REFINEMENTS):
        if step is not None:
            offsets = tuple(step * k for k in range(1, round(previous_step / step)))
            previous_step = step
        schedule = [(j, low_ends[j] + offset) for j in range(8) for offset in offsets]
        lines, count = staircase_lines([level for _, level in schedule], period)
        name = f"quantizer_{number}"
        folder, text, log = runner.run(name, "quantizer.spice", lines)
        figures = parse_figures(text, ("vref_v",), log)
        vref = figures["vref_v"] if vref is None else vref
        decisions = read_decisions(folder / "quantizer.dat", period, count) > vdd / 2
        cycles += count
        for (j, level), row in zip(schedule, decisions):
            all_levels[j].append(level)
            all_decisions[j].append(row[j])

        # low end of each comparator's bracket so far
        for j in range(8):
            levels = np.array(all_levels[j])
            decided = np.array(all_decisions[j])
            if decided.all() or not decided.any():
                raise CalibrationError(f"{log}: comparator {j} threshold outside "
                                       f"{1e3 * FIRST_PASS[0]:+.0f} to "
                                       f"{1e3 * FIRST_PASS[-1]:+.0f} mV of ideal")
            low_ends[j] = levels[~decided].max()

    result, spans = [], []
    for j in range(8):
        levels = np.array(all_levels[j])
        decided = np.array(all_decisions[j])[:, None]
        threshold, span = thresholds(levels, decided)
        result.append(threshold[0])
        spans.append(span[0])
    check_gain("vref_v", vref)
    params = {f"q_th_{j}": float(value) for j, value in enumerate(result)}
    params["vref_v"] = vref
    extra = {"q_cycles": cycles, "q_resolution_mv": 1e3 * max(spans)}
    return params, extra


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def header_temperature(header):
    match = re.search(r"^\.temp\s+(" + NUMBER + r")", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CalibrationError(f"{header}: no .temp line")
    return float(match.group(1))


def header_supply(header):
    match = re.search(r"^\.param\s+vdd\s*=\s*(" + NUMBER + r")", Path(header).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CalibrationError(f"{header}: no .param vdd line")
    return float(match.group(1))


# A fixture may take the model bench's whole 30 minutes: the clocked ramps
# alone took more than 15 minutes in a CI run with twelve simulations on
# eight cores.
def calibrate(run_dir, header, netlist, temp_c=None, jobs=2, root=ROOT, timeout=1800,
              figures=None, switched=True):
    """Runs every fixture in run_dir and returns the model parameters. When
    figures is a dict, it receives the fixtures' own checks and run times.
    switched=False leaves out the clocked ramps of I2."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    runner = Runner(run_dir, header, netlist, root, timeout)
    vdd = header_supply(header)
    if temp_c is None:
        temp_c = header_temperature(header)

    started = time.monotonic()
    tasks = (lambda: fixtures_int2(runner, vdd, switched), lambda: fixture_quantizer(runner, vdd),
             lambda: fixture_int1(runner), lambda: fixture_noise(runner))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task) for task in tasks]
        results = [future.result() for future in futures]

    params = {"temp_c": float(temp_c)}
    extra = {}
    for fixture_params, fixture_extra in results:
        params.update(fixture_params)
        extra.update(fixture_extra)
    missing = [name for name in PARAMETER_NAMES if name not in params]
    if missing:
        raise CalibrationError(f"calibration left {missing} unset")
    if figures is not None:
        figures.update(extra)
        figures.update({f"cpu_{name}_s": value for name, value in runner.cpu.items()})
        figures["cpu_s"] = sum(runner.cpu.values())
        figures["wall_s"] = time.monotonic() - started
    return {name: params[name] for name in PARAMETER_NAMES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate the real-number model at the "
                                     "corner and sample of a signoff command bench.")
    parser.add_argument("--out", help="parameter file (default SIGNOFF_DIR/model_params.txt)")
    parser.add_argument("--jobs", type=int, default=2, help="fixtures run side by side")
    parser.add_argument("--frozen-dc", action="store_true",
                        help="take I2's DC factor from the frozen gains, without the clocked ramps")
    args = parser.parse_args(argv)

    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            print(f"calibrate: {key} is not set", file=sys.stderr)
            return 2
        environment[key] = os.environ[key]
    run_dir = Path(environment["SIGNOFF_DIR"])
    out = Path(args.out) if args.out else run_dir / "model_params.txt"
    corner = os.environ.get("SIGNOFF_CORNER", "")
    seed = os.environ.get("SIGNOFF_SEED", "")

    figures = {}
    try:
        params = calibrate(run_dir / "calibrate", environment["SIGNOFF_HEADER"],
                           environment["SIGNOFF_NETLIST"],
                           temp_c=float(environment["SIGNOFF_TEMP"]), jobs=args.jobs,
                           figures=figures, switched=not args.frozen_dc)
        write_params(out, params, f"calibrated at {corner}"
                     + (f", mismatch seed {seed}" if seed else ", nominal")
                     + (", I2 DC factor from the frozen gains" if args.frozen_dc else ""))
        read_params(out)
    except CalibrationError as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1

    for name, value in params.items():
        print(f"cal_{name} = {value:.10g}")
    for name, value in figures.items():
        print(f"cal_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
