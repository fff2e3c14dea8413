# ----------------------------------------------------------------------------
# test_spectrum.py  known-answer tests of the spectrum code
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(__file__), "..", "tools")
CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
sys.path.insert(0, TOOLS)
import spectrum  # noqa: E402

N = spectrum.LENGTH
TONE = spectrum.TONE_BIN
AMPLITUDE = 0.25


def sine(bin_position, amplitude=AMPLITUDE, phase=0.3, length=N):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_position * n / length + phase)


# ----------------------------------------------------------------------------
# Powers and SQNDR
# ----------------------------------------------------------------------------

def test_tone_power_is_absolute():
    result = spectrum.sqndr(sine(TONE) / spectrum.UNIT_STEP + 1e-3 * np.cos(np.arange(N)), TONE, 64)
    assert result["signal_v2"] == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-9)


def test_white_noise_adds_to_its_variance():
    rng = np.random.default_rng(7)
    noise = rng.normal(0.0, 1e-3, N)
    assert np.sum(spectrum.power_spectrum(noise)) == pytest.approx(np.var(noise), rel=1e-3)


def test_known_sqndr_from_tones():
    # in-band "noise" of tones three bins apart, so that the Hann lobes of
    # two tones never share a bin and every power is exact; tones above the
    # band and a DC offset must not count
    rng = np.random.default_rng(3)
    noise_bins = [b for b in range(6, 510, 3) if abs(b - TONE) > 4]
    each = 1e-6
    codes = sine(TONE) + 0.05
    for b in noise_bins:
        codes = codes + sine(b, math.sqrt(2 * each), rng.uniform(0, 2 * np.pi))
    for b in range(530, 4000, 7):
        codes = codes + sine(b, 1e-2, rng.uniform(0, 2 * np.pi))
    result = spectrum.sqndr(codes / spectrum.UNIT_STEP, TONE, 64)

    noise = each * len(noise_bins)
    assert result["noise_v2"] == pytest.approx(noise, rel=1e-9)
    assert result["sqndr_db"] == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / 2 / noise), abs=1e-6)


@pytest.mark.parametrize("osr", [4, 64])
def test_known_snr_with_white_noise(osr):
    # in-band SNR of 60 dB at the given OSR, seeded
    snr_db = 60.0
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10) * osr)
    rng = np.random.default_rng(11)
    codes = (sine(TONE) + rng.normal(0.0, sigma, N)) / spectrum.UNIT_STEP
    assert spectrum.sqndr(codes, TONE, osr)["sqndr_db"] == pytest.approx(snr_db, abs=0.2)


def test_factor_two_in_either_power_moves_sqndr():
    # the figure must move by 3 dB when either power doubles, so a factor 2
    # in either computation cannot hide
    rng = np.random.default_rng(5)
    noise = rng.normal(0.0, 1e-4, N)
    base = spectrum.sqndr((sine(TONE) + noise) / spectrum.UNIT_STEP, TONE, 64)["sqndr_db"]
    louder = spectrum.sqndr((math.sqrt(2) * sine(TONE) + noise) / spectrum.UNIT_STEP, TONE, 64)["sqndr_db"]
    noisier = spectrum.sqndr((sine(TONE) + math.sqrt(2) * noise) / spectrum.UNIT_STEP, TONE, 64)["sqndr_db"]
    assert louder - base == pytest.approx(10 * math.log10(2), abs=0.01)
    assert base - noisier == pytest.approx(10 * math.log10(2), abs=0.01)


def test_sqndr_against_osr_rises_with_osr():
    rng = np.random.default_rng(9)
    codes = (sine(TONE) + rng.normal(0.0, 1e-3, N)) / spectrum.UNIT_STEP
    table = spectrum.sqndr_by_osr(codes, TONE)
    assert list(table) == [16, 32, 64, 128, 256]
    # white noise: 3 dB an octave of OSR
    slope = np.polyfit(np.log2(list(table)), list(table.values()), 1)[0]
    assert slope == pytest.approx(10 * math.log10(2), abs=0.3)


# ----------------------------------------------------------------------------
# Coherence
# ----------------------------------------------------------------------------

def test_coherent_bin_accepts_prime_bin():
    assert spectrum.coherent_bin(TONE * spectrum.FS_HZ / N) == TONE


@pytest.mark.parametrize("periods", [TONE + 0.5, TONE + 1e-3, 128, TONE + 1])
def test_coherent_bin_rejects(periods):
    # half a bin, a small fraction of a bin, and whole bins sharing a factor
    # with 2^16 (128 is 500 Hz)
    with pytest.raises(spectrum.CoherenceError):
        spectrum.coherent_bin(periods * spectrum.FS_HZ / N)


@pytest.mark.parametrize("actual", [TONE + 1, TONE - 1, TONE + 0.5, TONE + 0.1])
def test_tone_off_its_bin_is_not_coherent(actual):
    with pytest.raises(spectrum.CoherenceError):
        spectrum.check_tone(sine(actual), TONE)


def test_tone_in_its_bin_is_coherent():
    assert spectrum.check_tone(sine(TONE), TONE) == TONE


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("record_missing.txt", "missing"),
    ("record_short.txt", "40 samples"),
    ("record_text.txt", "line 22 is not numeric"),
    ("record_nan.txt", "line 27 holds a value that is not finite"),
    ("record_columns.txt", "line 32 has 4 fields"),
])
def test_bad_record_names_the_file(name, words):
    path = os.path.join(CASES, name)
    with pytest.raises(spectrum.RecordError) as error:
        spectrum.read_column(path, "code", 64, 0)
    assert path in str(error.value)
    assert words in str(error.value)


def test_short_record_reads_what_it_has():
    assert len(spectrum.read_column(os.path.join(CASES, "record_short.txt"), "code", 40, 0)) == 40


@pytest.mark.parametrize("name", ["record_missing.txt", "record_short.txt", "record_text.txt", "record_nan.txt",
                                  "record_columns.txt"])
def test_command_stops_and_overwrites_nothing(tmp_path, name):
    plot = tmp_path / "spectrum.png"
    plot.write_bytes(b"earlier plot")
    record = os.path.join(CASES, name)
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "spectrum.py"), record, "--plot", str(plot)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert record in result.stderr
    assert plot.read_bytes() == b"earlier plot"
    assert "sqndr_db" not in result.stdout


def test_command_prints_figures(tmp_path):
    record = tmp_path / "codes.txt"
    codes = np.concatenate([np.zeros(spectrum.RESET_CYCLES), np.round(sine(TONE, 0.5, 0.0) / spectrum.UNIT_STEP)])
    record.write_text("cycle code\n" + "".join(f"{n} {int(c)}\n" for n, c in enumerate(codes)))
    plot = tmp_path / "spectrum.png"
    result = subprocess.run([sys.executable, os.path.join(TOOLS, "spectrum.py"), str(record), "--plot", str(plot)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["signal_dbfs"]) == pytest.approx(-6.0, abs=0.5)
    assert plot.read_bytes()[:4] == b"\x89PNG"

