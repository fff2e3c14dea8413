#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# modulator_record.py  figures of a whole-modulator transient run
# ----------------------------------------------------------------------------
"""Reads the record and the averages that benches/modulator.spice writes and
prints the modulator figures as name = value lines."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

# ----------------------------------------------------------------------------
# Timing of the bench
# ----------------------------------------------------------------------------

PERIOD = 3.90625e-6
RESET_CYCLES = 16
MEASURED_CYCLES = 128
UNIT_STEP = 0.25

# sampling instants inside a cycle. phi1 is high from 0 to 1.900 us, clk
# rises at 1.925 us and phi2 is high from 1.953 to 3.853 us, so A is read
# 8 ns before the end of the phase that moves it, the code well after the
# clk edge that registers it, and x1 8 ns before the end of phase 2
A_SAMPLE = 1.892e-6
CODE_SAMPLE = 3.05e-6
X1_SAMPLE = 3.845e-6

# first cycle whose equations are judged: two cycles of history after reset
FIRST_CHECKED = RESET_CYCLES + 2

# A decision closer than this to an ideal threshold is not counted as a miss.
# It equals the limit on the quantizer bench's threshold error, so that a
# comparator within its row never shows up here as a wrong decision.
THRESHOLD_GUARD = 0.05

RECORD_COLUMNS = ("time", "a", "x1", "x", "ref", "code0", "code1", "code2", "code3", "supply",
                  "a_cm", "x1_cm")
META_KEYS = ("vin", "vdd_v", "vrefp_v", "vrefm_v", "vcm_v", "vdd_i", "vrefp_i", "vrefm_i", "vcm_i")


class RecordError(Exception):
    """A record that is missing, truncated or garbled."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_record(path):
    try:
        record = spectrum.read_columns(str(path), RECORD_COLUMNS, None, 0)
    except spectrum.RecordError as error:
        raise RecordError(str(error)) from None
    rows = record["time"]
    if len(rows) < 2:
        raise RecordError(f"{path}: record has no data rows")

    if np.any(np.diff(record["time"]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    end = (RESET_CYCLES + MEASURED_CYCLES - 1) * PERIOD + max(A_SAMPLE, CODE_SAMPLE, X1_SAMPLE)
    if record["time"][-1] < end:
        raise RecordError(f"{path}: record ends at {record['time'][-1]:.4g} s, before {end:.4g} s")
    return record


def read_meta(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: averages file is missing")
    meta = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise RecordError(f"{path}: line {number} is not 'name value'")
            try:
                meta[fields[0]] = float(fields[1])
            except ValueError:
                raise RecordError(f"{path}: line {number} is not numeric") from None
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise RecordError(f"{path}: averages file has no {', '.join(missing)}")
    return meta


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def power_uw(supply, references):
    """Power of the bench sources, from (voltage, current) pairs.

    ngspice gives a source's current as flowing into its positive terminal, so
    a supply that delivers power shows a negative current and counts as
    -V I. A reference counts as |V I| in either direction, because its buffer
    burns that power whether it sources or sinks the current."""
    volts, amps = supply
    return (-volts * amps + sum(abs(volts * amps) for volts, amps in references)) * 1e6


def sampled(record, name, offset, cycles):
    times = np.asarray(cycles) * PERIOD + offset
    return np.interp(times, record["time"], record[name])


def decode(record, cycles):
    """Signed code -4..+4 from the four logic bits, two's complement."""
    threshold = 0.5 * sampled(record, "supply", CODE_SAMPLE, cycles)
    bits = [sampled(record, f"code{k}", CODE_SAMPLE, cycles) > threshold for k in range(4)]
    value = sum(bit.astype(int) << k for k, bit in enumerate(bits))
    return np.where(value >= 8, value - 16, value)


def quantize(a):
    """Ideal 9-level quantizer on the DAC scale."""
    return np.clip(np.floor(a / UNIT_STEP + 0.5), -4, 4).astype(int)


def loop_residuals(a, x1, x, y, step):
    """Residuals of the loop equations, indexed by cycle.

    x1[n] = x1[n-1] + X - D(Y[n])
    A[n+1] = A[n] + x1[n] + X - D(Y[n]) + (A[n] - D(Y[n])) - (A[n-1] - D(Y[n-1]))"""
    d = y * step
    integrator1 = x1[1:] - (x1[:-1] + x[1:] - d[1:])
    integrator2 = a[2:] - (a[1:-1] + x1[1:-1] + x[1:-1] - d[1:-1]
                           + (a[1:-1] - d[1:-1]) - (a[:-2] - d[:-2]))
    return integrator1, integrator2


def thresholds_bracketed(a, y):
    """For each threshold k that the record crosses, the highest A decided
    below it and the lowest A decided above it. Comparator k is high when the
    code is k - 3 or more."""
    a = np.asarray(a, dtype=float)
    y = np.asarray(y, dtype=int)
    brackets = {}
    for k in range(8):
        above = y >= k - 3
        if above.any() and (~above).any():
            brackets[k] = (float(np.max(a[~above])), float(np.min(a[above])))
    return brackets


def bracket_figures(a, y):
    """Brackets in mV, and the least threshold error that they prove: the
    distance from the ideal threshold to the nearer end of the bracket, zero
    when the bracket holds the ideal threshold."""
    result = {}
    shift = 0.0
    for k, (low, high) in thresholds_bracketed(a, y).items():
        ideal = (k - 3.5) * UNIT_STEP
        result[f"threshold_low_mv_{k}"] = low * 1e3
        result[f"threshold_high_mv_{k}"] = high * 1e3
        shift = max(shift, low - ideal, ideal - high)
    result["loop_threshold_error_mv"] = shift * 1e3
    return result


def figures(record, meta):
    cycles = np.arange(RESET_CYCLES, RESET_CYCLES + MEASURED_CYCLES)
    a = sampled(record, "a", A_SAMPLE, cycles)
    x1 = sampled(record, "x1", X1_SAMPLE, cycles)
    x = sampled(record, "x", A_SAMPLE, cycles)
    step = sampled(record, "ref", CODE_SAMPLE, cycles) / 4
    y = decode(record, cycles)

    mean_code = float(np.mean(y))
    result = {
        "mean_code": mean_code,
        "code_error_mv": abs(UNIT_STEP * mean_code - meta["vin"]) * 1e3,
        "power_uw": power_uw((meta["vdd_v"], meta["vdd_i"]),
                             [(meta[f"{name}_v"], meta[f"{name}_i"]) for name in ("vrefp", "vrefm", "vcm")]),
        "peak_a_v": float(np.max(np.abs(a))),
        "peak_x1_v": float(np.max(np.abs(x1))),
        "full_scale_cycles": int(np.sum(np.abs(y) == 4)),
    }

    # output common mode against vcm at the end of both phases
    ends = [sampled(record, name, instant, cycles)
            for name in ("a_cm", "x1_cm") for instant in (A_SAMPLE, X1_SAMPLE)]
    result["cm_excursion_mv"] = float(np.max(np.abs(ends))) * 1e3

    # loop equations, judged from two cycles after release. An OTA offset adds
    # the same charge every cycle, so each equation's mean residual is split
    # off as its offset, and the error is what varies around it. A wrong gain
    # on X at a DC input is also constant, so it shows in the offset alone,
    # which therefore has its own row.
    skip = FIRST_CHECKED - RESET_CYCLES
    integrator1, integrator2 = loop_residuals(a, x1, x, y, step)
    for name, residual in (("x1", integrator1[skip - 1:]), ("a", integrator2[skip - 2:])):
        offset = float(np.mean(residual))
        result[f"{name}_offset_mv"] = abs(offset) * 1e3
        result[f"{name}_error_mv"] = float(np.max(np.abs(residual - offset))) * 1e3
    result["loop_error_mv"] = max(result["x1_error_mv"], result["a_error_mv"])

    # quantizer decisions away from a threshold
    clear = np.abs(np.abs(a / UNIT_STEP - np.floor(a / UNIT_STEP)) - 0.5) * UNIT_STEP > THRESHOLD_GUARD
    ideal = quantize(a)
    result["quantizer_misses"] = int(np.sum((y != ideal) & clear))
    result["wrong_decisions"] = int(np.sum(y != ideal))
    result["wrong_toward_zero"] = int(np.sum(np.abs(y) < np.abs(ideal)))
    result.update(bracket_figures(a, y))
    return result


def cycle_table(record):
    """x, A, code and x1 of every cycle of the run, reset cycles included."""
    cycles = np.arange(RESET_CYCLES + MEASURED_CYCLES)
    return {
        "cycle": cycles,
        "x": sampled(record, "x", A_SAMPLE, cycles),
        "a": sampled(record, "a", A_SAMPLE, cycles),
        "code": decode(record, cycles),
        "x1": sampled(record, "x1", X1_SAMPLE, cycles),
    }


CYCLE_COLUMNS = ("cycle", "x", "a", "code", "x1")


def read_cycle_table(path, cycles=None):
    """A table that write_cycle_table wrote, with its cycles numbered 0, 1,
    2 and so on, and exactly cycles of them when cycles is given."""
    try:
        table = spectrum.read_columns(str(path), CYCLE_COLUMNS, None, 0)
    except spectrum.RecordError as error:
        raise RecordError(str(error)) from None
    count = len(table["cycle"])
    if count == 0:
        raise RecordError(f"{path}: cycle table has no data rows")
    if not np.array_equal(table["cycle"], np.arange(count)):
        raise RecordError(f"{path}: cycles are not numbered 0 to {count - 1}")
    if cycles is not None and count != cycles:
        raise RecordError(f"{path}: cycle table holds {count} cycles, {cycles} expected")
    codes = table["code"]
    if np.any(codes != np.round(codes)) or np.any(np.abs(codes) > 4):
        raise RecordError(f"{path}: a code is not a level from -4 to +4")
    table["code"] = codes.astype(int)
    return table


def write_cycle_table(path, table):
    with open(path, "w") as handle:
        handle.write(" ".join(CYCLE_COLUMNS) + "\n")
        for cycle, x, a, code, x1 in zip(table["cycle"], table["x"], table["a"], table["code"], table["x1"]):
            handle.write(f"{cycle:d} {x:.9g} {a:.9g} {code:d} {x1:.9g}\n")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    # a cycle table alone gives the bracketed thresholds of its measured cycles
    if len(argv) == 3 and argv[1] == "--cycles":
        try:
            table = read_cycle_table(argv[2], RESET_CYCLES + MEASURED_CYCLES)
        except RecordError as error:
            print(f"modulator_record: {error}", file=sys.stderr)
            return 1
        measured = slice(RESET_CYCLES, None)
        for name, value in bracket_figures(table["a"][measured], table["code"][measured]).items():
            print(f"{name} = {value:.6g}")
        return 0

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("modulator_record: no run folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 2
    try:
        record = read_record(os.path.join(folder, "modulator_record.txt"))
        meta = read_meta(os.path.join(folder, "modulator_averages.txt"))
        result = figures(record, meta)
    except RecordError as error:
        print(f"modulator_record: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
