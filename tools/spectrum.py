#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py  windowed spectrum and SQNDR of a code record
# ----------------------------------------------------------------------------
"""SQNDR of a modulator's output code, printed as name = value lines."""

import argparse
import math
import os
import sys

import numpy as np
from scipy.signal import windows

# ----------------------------------------------------------------------------
# Record and band
# ----------------------------------------------------------------------------

FS_HZ = 256.0e3
LENGTH = 2 ** 16
RESET_CYCLES = 16
UNIT_STEP = 0.25
FULL_SCALE_POWER = 0.5          # sine of 1 V amplitude, V^2
OSR = 64
OSRS = (16, 32, 64, 128, 256)

# Bins 0 to DC_BINS hold DC and its window leakage. A coherent tone under the
# Hann window fills its own bin and one on each side. Two on each side are
# taken, so slow noise near the tone does not count as noise.
DC_BINS = 2
SIGNAL_BINS = 2

# Bin 127 is 496.1 Hz. It is odd, so prime to 2^16, and stays inside the
# band up to OSR 256. A bin that shares a factor with the length (128 is
# 500 Hz) repeats the quantization error with the tone, and the loop without
# coupling then shows a spur at the band edge.
TONE_BIN = 127


class RecordError(Exception):
    """A code record that is missing, truncated or garbled."""


class CoherenceError(Exception):
    """A tone that does not lie in a coherent bin."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, columns, count=LENGTH, skip=RESET_CYCLES):
    """Rows skip .. skip + count - 1 of the named columns of a record with a
    header line, as arrays, or every row from skip on when count is None.
    Every line is checked, not only those returned."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: record is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: record is empty")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: record has no column {', '.join(missing)}")
    rows = lines[1:]
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            try:
                [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}: line {number} is not numeric") from None
        raise
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise RecordError(f"{path}: line {bad[0] + 2} holds a value that is not finite")
    if count is None:
        count = max(len(rows) - skip, 0)
    if len(rows) < skip + count:
        raise RecordError(f"{path}: record has {len(rows)} samples, {skip + count} are needed")
    return {name: data[skip:skip + count, header.index(name)] for name in columns}


def read_column(path, column="code", count=LENGTH, skip=RESET_CYCLES):
    return read_columns(path, [column], count, skip)[column]


# ----------------------------------------------------------------------------
# Coherence
# ----------------------------------------------------------------------------

def coherent_bin(frequency_hz, fs_hz=FS_HZ, length=LENGTH):
    """Bin of a tone that completes a whole number of periods in the record,
    that number being prime to the length."""
    periods = frequency_hz * length / fs_hz
    tone = round(periods)
    if abs(periods - tone) > 1e-6:
        raise CoherenceError(f"{frequency_hz:.9g} Hz makes {periods:.6f} periods in {length} samples, "
                             "not a whole number")
    if not 0 < tone < length // 2:
        raise CoherenceError(f"{frequency_hz:.9g} Hz is bin {tone}, outside 1 .. {length // 2 - 1}")
    if math.gcd(tone, length) != 1:
        raise CoherenceError(f"{frequency_hz:.9g} Hz is bin {tone}, which shares a factor with "
                             f"{length} samples")
    return tone


def check_tone(samples, tone):
    """The record's tone must peak in bin tone with the Hann shape of a
    coherent tone: each neighbour bin holds a quarter of the centre's power.
    A tone a bin or half a bin away fails."""
    power = power_spectrum(samples)
    coherent_bin(tone * FS_HZ / len(samples), FS_HZ, len(samples))
    peak = int(np.argmax(power[DC_BINS + 1:])) + DC_BINS + 1
    if peak != tone:
        raise CoherenceError(f"tone peaks in bin {peak}, not in bin {tone}")
    for side in (tone - 1, tone + 1):
        ratio = power[side] / power[tone]
        if abs(ratio - 0.25) > 0.01:
            raise CoherenceError(f"bin {side} holds {ratio:.4f} of the tone bin's power, "
                                 "0.25 for a coherent tone")
    return tone


# ----------------------------------------------------------------------------
# Spectrum and SQNDR
# ----------------------------------------------------------------------------

def power_spectrum(samples):
    """One-sided power per bin, in the samples' unit squared. A coherent
    sine's bins add up to its power and white noise adds up to its variance."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    window = windows.hann(length, sym=False)
    power = 2.0 * np.abs(np.fft.rfft(samples * window)) ** 2 / (length * np.sum(window ** 2))
    power[0] /= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0
    return power


def band_powers(power, tone, osr, length):
    """Signal power of the tone's bins and noise plus distortion power of the
    other bins up to fs / (2 OSR), DC bins left out."""
    edge = length // (2 * osr)
    if tone - SIGNAL_BINS > edge:
        raise CoherenceError(f"bin {tone} lies outside the band of OSR {osr} (bins up to {edge})")
    bins = np.arange(len(power))
    signal = np.abs(bins - tone) <= SIGNAL_BINS
    noise = (bins > DC_BINS) & (bins <= edge) & ~signal
    return float(np.sum(power[signal])), float(np.sum(power[noise]))


def sqndr(codes, tone=TONE_BIN, osr=OSR, step=UNIT_STEP):
    """SQNDR in dB of a code sequence, with its signal and noise powers in
    V^2. With thermal noise off the same figure is the SQNR."""
    volts = np.asarray(codes, dtype=float) * step
    signal, noise = band_powers(power_spectrum(volts), tone, osr, len(volts))
    if noise <= 0.0:
        raise ValueError("no noise in the band, so SQNDR is unbounded")
    return {"sqndr_db": 10.0 * math.log10(signal / noise), "signal_v2": signal, "noise_v2": noise}


def sqndr_by_osr(codes, tone=TONE_BIN, osrs=OSRS, step=UNIT_STEP):
    return {osr: sqndr(codes, tone, osr, step)["sqndr_db"] for osr in osrs}


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def plot_spectrum(path, codes, tone, osr, title, caption, step=UNIT_STEP):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.asarray(codes, dtype=float) * step
    power = power_spectrum(volts)
    frequency = np.arange(len(power)) * FS_HZ / len(volts)
    level = 10.0 * np.log10(np.maximum(power, 1e-30) / FULL_SCALE_POWER)
    figure_db = sqndr(codes, tone, osr, step)["sqndr_db"]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.5, color="tab:blue")
    axes.axvline(FS_HZ / (2 * osr), color="tab:red", linewidth=0.8, linestyle="--")
    axes.set_xlim(frequency[1], FS_HZ / 2)
    axes.set_ylim(-200, 0)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power per bin (dBFS)")
    axes.set_title(f"{title}\nSQNDR {figure_db:.1f} dB at OSR {osr}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, caption, fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": "tools/spectrum.py"})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="SQNDR of a code record")
    parser.add_argument("record")
    parser.add_argument("--column", default="code")
    parser.add_argument("--skip", type=int, default=RESET_CYCLES)
    parser.add_argument("--length", type=int, default=LENGTH)
    parser.add_argument("--bin", type=int, default=TONE_BIN)
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--step", type=float, default=UNIT_STEP)
    parser.add_argument("--plot", help="PNG of the spectrum")
    parser.add_argument("--title", default="Output spectrum")
    args = parser.parse_args(argv[1:])

    # everything is read and checked before any file is written
    try:
        codes = read_column(args.record, args.column, args.length, args.skip)
        check_tone(codes, args.bin)
        result = sqndr(codes, args.bin, args.osr, args.step)
        table = sqndr_by_osr(codes, args.bin, [osr for osr in OSRS if args.length // (2 * osr) >= args.bin],
                             args.step)
    except (RecordError, CoherenceError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"sqndr_db = {result['sqndr_db']:.6g}")
    print(f"signal_dbfs = {10 * math.log10(result['signal_v2'] / FULL_SCALE_POWER):.6g}")
    print(f"noise_uvrms = {math.sqrt(result['noise_v2']) * 1e6:.6g}")
    for osr, value in table.items():
        print(f"sqndr_osr{osr}_db = {value:.6g}")
    if args.plot:
        plot_spectrum(args.plot, codes, args.bin, args.osr, args.title,
                      f"generated by tools/spectrum.py from {os.path.basename(args.record)}", args.step)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
