#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  calibrated real-number model at a corner
# ----------------------------------------------------------------------------
"""Calibrates the blocks at the corner and sample that sign-off gives, then
runs the real-number model: `sqndr` for the SQNDR rows, `coupling` for the
coupling gain."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import calibrate as calibrate_tool  # noqa: E402
import csd_model  # noqa: E402
import spectrum  # noqa: E402

NOISE_SEED = 1
MISMATCH_SEED = 1


class BenchError(Exception):
    """A calibration or a model run that failed."""


# ============================================================================
# Calibration
# ============================================================================

def start_calibration(folder, frozen_dc=False):
    """Starts tools/calibrate.py on its own subfolder, so that a caller can
    simulate beside it. frozen_dc leaves out I2's clocked ramps."""
    calibration = Path(folder) / "calibration"
    calibration.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(calibration))
    log = open(calibration / "calibrate.log", "w")
    command = [sys.executable, str(ROOT / "tools" / "calibrate.py")] + (["--frozen-dc"] if frozen_dc else [])
    process = subprocess.Popen(command, cwd=ROOT,
                               env=environment, stdout=log, stderr=subprocess.STDOUT)
    return process, calibration, log


def finish_calibration(process, calibration, log):
    status = process.wait()
    log.close()
    text = (calibration / "calibrate.log").read_text(errors="replace")
    print(text, file=sys.stderr)
    params = calibration / "model_params.txt"
    if status != 0 or not params.is_file():
        raise BenchError(f"{calibration / 'calibrate.log'}: calibration failed (exit {status})")
    return params, text


def calibrate(folder):
    params, text = finish_calibration(*start_calibration(folder))
    for line in text.splitlines():
        if line.startswith("cal_") and " = " in line:
            print(line)
    return params


def coupling_balance(params):
    """Spread of the three coupling branch gains of the parameter file, the
    switched fixture's DC factor of the I2 loop and that factor less the one
    of the frozen gains, all in %."""
    try:
        values = calibrate_tool.read_params(params)
        match = calibrate_tool.branch_match_pct(values)
    except calibrate_tool.CalibrationError as error:
        raise BenchError(str(error)) from None
    switched = 100 * values["i2_ntf_dc"]
    return {"branch_match_pct": match, "ntf_dc_pct": switched,
            "ntf_dc_excess_pct": switched - 100 * csd_model.frozen_ntf_dc(values)}


# ============================================================================
# Benches
# ============================================================================

def sqndr_bench(folder, params, nominal, typical):
    model = csd_model.Model(str(folder / "model"))
    runs = csd_model.osr_runs(model, str(params), NOISE_SEED) if nominal and typical else None
    tone = runs["sqndr_coupled"] if runs else csd_model.tone_run(model, str(params), noise=True, seed=NOISE_SEED)
    figures = {"sqndr_db": tone["sqndr_db"], "peak_a_v": tone["peak_a_v"], "peak_x1_v": tone["peak_x1_v"]}
    figures.update({f"sqndr_osr{osr}_db": db for osr, db in tone["by_osr"].items()})

    # input range, on the nominal runs only
    if nominal:
        figures.update(csd_model.sweep(model, str(params)))

    # curves of the datasheet at the typical corner
    if runs:
        for name in ("sqnr_coupled", "sqnr_uncoupled", "sqndr_uncoupled"):
            figures.update({f"{name}_osr{osr}_db": db for osr, db in runs[name]["by_osr"].items()})
        label = f"calibrated at {os.environ.get('SIGNOFF_CORNER', 'tt')}"
        caption = "real-number model, parameters from the calibration of this run, tools/model_bench.py"
        csd_model.plot_osr(str(folder / "sqndr_osr.png"), runs, f"SQNDR against OSR, model {label}", caption)
        spectrum.plot_spectrum(str(folder / "spectrum.png"), runs["sqndr_coupled"]["codes"], spectrum.TONE_BIN,
                               spectrum.OSR, f"Output spectrum, model {label}, noise on", caption)
    return figures


def coupling_bench(folder, params):
    model = csd_model.Model(str(folder / "model"))
    whole = csd_model.coupling_gain(model, str(params), mismatch_seed=MISMATCH_SEED, whole=True)
    unit = csd_model.coupling_gain(model, str(params), mismatch_seed=MISMATCH_SEED, whole=False)
    return {
        "gain_db": whole["gain_db"],
        "sqnr_db": whole["sqnr_db"],
        "sqnr_uncoupled_db": whole["sqnr_uncoupled_db"],
        "gain_unit_draws_db": unit["gain_db"],
    }


# ============================================================================
# Command
# ============================================================================

def main(argv):
    parser = argparse.ArgumentParser(description="calibrated real-number model at a sign-off corner")
    parser.add_argument("bench", choices=("sqndr", "coupling"))
    args = parser.parse_args(argv[1:])
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model_bench: sign-off environment incomplete ({error})", file=sys.stderr)
        return 2
    nominal = not os.environ.get("SIGNOFF_SEED")

    try:
        params = calibrate(folder)
        balance = coupling_balance(params)
        if args.bench == "sqndr":
            figures = sqndr_bench(folder, params, nominal, corner == "tt")
        else:
            figures = coupling_bench(folder, params)
        figures.update(balance)
    except (BenchError, csd_model.ParameterError, csd_model.ModelError, spectrum.RecordError,
            spectrum.CoherenceError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    csd_model.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
