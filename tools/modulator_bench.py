#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# modulator_bench.py  whole-modulator run, record and model agreement
# ----------------------------------------------------------------------------
"""Runs benches/modulator.spice at the corner and input that sign-off gives,
reads its record and, in the runs that judge the model, calibrates the blocks
and runs the real-number model at the same input."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import modulator_record  # noqa: E402

DECK = ROOT / "benches" / "modulator.spice"

# the same settings that sign-off gives its own decks
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""

# Runs that calibrate the blocks and run the model beside the transistors.
# Their rows judge the mean code and one-cycle misses, where I2's clocked DC
# factor moves A by under 0.1%, so they leave out its ramps.
MODEL_RUNS = {("tt", 0.25), ("ss_cold", 0.25), ("ff_hot", 0.25), ("tt", 0.17)}
PREDICTION_RUNS = {("tt", 0.17)}


class BenchError(Exception):
    """A simulation or a step of the bench that failed."""


# ============================================================================
# Transistors
# ============================================================================

def expand(path):
    """A project file with $ROOT resolved, its own includes of project
    files written in place, since ngspice reads $ROOT nowhere."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(str(ROOT)):
            lines.append(expand(fields[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(folder, header, netlist):
    title, body = expand(DECK).split("\n", 1)
    deck = folder / "modulator.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return deck


def run_transistors(folder, header, netlist):
    deck = write_deck(folder, header, netlist)
    log = folder / "modulator.log"
    # the bench's minutes in sign-off stop a hung run, with its process group
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited {run.returncode}, see {log}")
    text = log.read_text(errors="replace")
    # XSPICE instances report a failure as a message and the run goes on
    for line in text.splitlines():
        if line.lower().startswith("error") or "message:" in line.lower():
            raise BenchError(f"{log}: {line.strip()}")
    print(text, file=sys.stderr)
    record = modulator_record.read_record(folder / "modulator_record.txt")
    meta = modulator_record.read_meta(folder / "modulator_averages.txt")
    return record, meta


# ============================================================================
# Model
# ============================================================================

def model_figures(folder, params, vin, table, measured_code, prediction):
    import csd_model

    build = folder / "model"
    build.mkdir(exist_ok=True)
    ideal = build / "ideal_params.txt"
    csd_model.write_ideal_params(ideal)

    result = {}
    for name, source in (("model", params), ("ideal_model", ideal)):
        code = csd_model.dc_mean_code(source, vin, build / name)
        result[f"{name}_mean_code"] = code
        result[f"{name}_error_mv"] = abs(modulator_record.UNIT_STEP * (code - measured_code)) * 1e3

    if prediction:
        cycles = build / "transistor_cycles.txt"
        modulator_record.write_cycle_table(cycles, table)
        for name, source in (("model", params), ("ideal_model", ideal)):
            replayed = csd_model.replay(source, cycles, build / f"replay_{name}")
            result[f"{name}_prediction_mv"] = replayed["loop_miss_mv"]
        result["prediction_ratio"] = result["model_prediction_mv"] / result["ideal_model_prediction_mv"]
    return result


# ============================================================================
# Command
# ============================================================================

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vin = float(os.environ["SIGNOFF_VIN"])
    except (KeyError, ValueError) as error:
        print(f"modulator_bench: sign-off environment incomplete ({error})", file=sys.stderr)
        return 2
    nominal = not os.environ.get("SIGNOFF_SEED")
    with_model = nominal and (corner, round(vin, 3)) in MODEL_RUNS
    prediction = with_model and (corner, round(vin, 3)) in PREDICTION_RUNS

    try:
        calibration = model_bench.start_calibration(folder, frozen_dc=True) if with_model else None
        record, meta = run_transistors(folder, header, netlist)
        figures = modulator_record.figures(record, meta)
    except (BenchError, modulator_record.RecordError) as error:
        if calibration:
            calibration[0].kill()
        print(f"modulator_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    table = modulator_record.cycle_table(record)
    modulator_record.write_cycle_table(folder / "modulator_cycles.txt", table)

    # A failed calibration or model run leaves the model figures unprinted,
    # so that their rows fail, and keeps the transistor figures of the run.
    if calibration:
        try:
            params, _ = model_bench.finish_calibration(*calibration)
            result = model_figures(folder, params, vin, table, figures["mean_code"], prediction)
        except Exception as error:
            print(f"modulator_bench: model figures not made: {error}", file=sys.stderr)
            return 0
        for name, value in result.items():
            print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
