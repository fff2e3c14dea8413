#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  generated tables and figures of the datasheet
# ----------------------------------------------------------------------------

import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = "build/signoff/coqui_sigma"
CONFIGS = ["signoff/coqui_sigma.toml", "signoff/coqui_sigma_levels.toml"]

# benches whose figures belong to the drawn core, simulated from its
# extraction; int1_loop holds the extracted core too, but only as the load
# of OTA1, so it is tagged by the block that it measures
DRAWN_CORE_BENCHES = ("int2_loop", "int2_settle", "int2_branch")
MODEL_BENCHES = ("model", "coupling")
MODEL_FIGURES = ("modulator.model_error_mv", "modulator.prediction_ratio")
WHOLE_MODULATOR_BENCH = "modulator"
LOGIC_KINDS = {"dwa_bench": "RTL, Icarus", "dwa_flow": "routed netlist"}

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
LOOP_GAIN_COLUMNS = ("frequency", "magnitude_db", "phase_deg")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class InputError(Exception):
    pass


def shown(path, root):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


# ============================================================================
# Limits and configuration
# ============================================================================

def load_toml(path, root):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise InputError(f"{shown(path, root)}: can't be read ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{shown(path, root)}: not valid TOML ({error})")


def load_config(path, root, seen=None):
    """Rows, corners and benches of a configuration, the included files first."""
    seen = set() if seen is None else seen
    found = {"files": [], "spec": [], "corners": [], "benches": {}}
    if path.resolve() in seen:
        return found
    seen.add(path.resolve())
    data = load_toml(path, root)

    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        part = load_config(root / name, root, seen)
        for key in ("files", "spec", "corners"):
            found[key] += part[key]
        found["benches"] |= part["benches"]

    found["files"].append(path)
    for entry in data.get("spec", []):
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
            raise InputError(f"{shown(path, root)}: a [[spec]] row lacks its name or figure")
        if entry.get("min") is None and entry.get("max") is None:
            raise InputError(f"{shown(path, root)}: the [[spec]] row {entry['name']} has no min or max")
        found["spec"].append(dict(entry, source_file=path))
    found["corners"] += [corner["name"] for corner in data.get("corner", [])]
    found["benches"] |= {bench["name"]: bench for bench in data.get("bench", [])}
    return found


def check_config(config, path, root):
    if not config["spec"] or not config["corners"]:
        raise InputError(f"{shown(path, root)}: no [[spec]] rows or no [[corner]] entries found")
    return config


# ============================================================================
# Sign-off values and report
# ============================================================================

def load_values(path, config, root):
    rows = {row["name"]: row for row in config["spec"]}
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise InputError(f"{shown(path, root)}: can't be read ({error.strerror})")
    except (csv.Error, UnicodeDecodeError) as error:
        raise InputError(f"{shown(path, root)}: not a CSV table ({error})")

    if not lines or lines[0] != VALUE_COLUMNS:
        raise InputError(f"{shown(path, root)}: the first line must be {','.join(VALUE_COLUMNS)}")
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{shown(path, root)}, line {number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise InputError(f"{where}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        name, place, text, unit, netlist = fields
        if name not in rows:
            raise InputError(f"{where}: row {name!r} is in no [[spec]] of the configuration")
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{where}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise InputError(f"{where}: value {text!r} is not finite")
        if not place or place.split()[0] not in config["corners"]:
            raise InputError(f"{where}: {place!r} names no configured corner")
        if unit != rows[name].get("unit", ""):
            raise InputError(f"{where}: unit {unit!r}, the configuration gives {rows[name].get('unit', '')!r}")
        if netlist not in ("schematic", "configured", "layout", "extracted"):
            raise InputError(f"{where}: netlist {netlist!r} is none of schematic, configured, layout, extracted")
        values.setdefault(name, []).append({"where": place, "value": value, "netlist": netlist})
    if not values:
        raise InputError(f"{shown(path, root)}: holds no values")
    return values


def load_report(path, root):
    if not path.exists():
        return None
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise InputError(f"{shown(path, root)}: not a readable report ({error})")
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise InputError(f"{shown(path, root)}: lacks the verdict or the checks")
    return report


def git_commit(root):
    try:
        commit = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return None, False
    return commit, bool(changes)


def describe_run(values_path, report_path, report, root):
    """The run as captions name it, and the facts for the table's introduction."""
    source = report_path if report else values_path
    date = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    commit, changed = git_commit(root)
    tree = "an unknown commit" if commit is None else f"the working tree of commit {commit}" if changed else f"commit {commit}"
    if report:
        run = f"the sign-off run of {date} on {tree}"
    else:
        run = f"the run that wrote {shown(values_path, root)} on {date}, on {tree}"

    facts = []
    if report:
        facts.append(f"verdict SIGNOFF {report['verdict']}")
        items = report["checks"].get("spec", {}).get("items", [])
        if items:
            facts.append(f"spec {sum(item.get('status') == 'pass' for item in items)} of {len(items)} items passed")
        changed_inputs = 0
        for name, digest in report.get("inputs", {}).items():
            file = root / name
            if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
                changed_inputs += 1
        if changed_inputs:
            facts.append(f"{changed_inputs} of its input files changed since")
    else:
        facts.append("no report.json beside it, so not a whole sign-off run and no verdict")
    return run, facts


def run_names(runs):
    return "; ".join(run for run, _ in runs)


# ============================================================================
# Characteristics
# ============================================================================

def margin(row, value):
    bars = [sign * (value - bar) for sign, bar in ((1, row.get("min")), (-1, row.get("max"))) if bar is not None]
    return min(bars)


def worst(row, numbers):
    return min(numbers, key=lambda value: margin(row, value))


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f">= {low:g}{unit}"
    return f"<= {high:g}{unit}"


def row_corners(row, config):
    if row.get("samples") and not row.get("corners"):
        return config["corners"][:1]
    return row.get("corners") or config["corners"]


def figure_text(row, found, config):
    """Worst value at each corner of the row, or over its mismatch samples."""
    if not found:
        return "not measured", False
    corners = row_corners(row, config)
    numbers = [entry["value"] for entry in found]
    if row.get("samples"):
        least, greatest = min(numbers), max(numbers)
        text = f"{number(worst(row, numbers))}, worst of {len(numbers)} samples at {', '.join(corners)}"
        if least != greatest:
            text += f" ({number(least)} to {number(greatest)})"
        return text, len(numbers) >= row["samples"]

    parts, complete = [], True
    for corner in corners:
        at_corner = [entry["value"] for entry in found if entry["where"].split()[0] == corner]
        if at_corner:
            parts.append(number(worst(row, at_corner)))
        else:
            parts.append("not measured")
            complete = False
    # a command with no corners is run once, under the first corner's name
    bench = config["benches"].get(row["figure"].split(".")[0], {})
    if list(corners) == list(config["corners"]) or (bench.get("no_corners") and len(parts) == 1):
        return " / ".join(parts), complete
    return " / ".join(parts) + f" at {', '.join(corners)}", complete


def kind_of(row, found, config):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES or row["figure"] in MODEL_FIGURES:
        return "model"
    if bench == WHOLE_MODULATOR_BENCH:
        return "transistors, extracted core"
    if bench in LOGIC_KINDS:
        return LOGIC_KINDS[bench]
    netlists = {entry["netlist"] for entry in found}
    if netlists & {"layout", "extracted"} or bench in DRAWN_CORE_BENCHES:
        kind = "extracted"
    else:
        kind = "schematic"
    if ".noise" in row.get("about", ""):
        kind += ", .noise estimate"
    return kind


def status_text(row, found, complete):
    met = bool(found) and complete and all(margin(row, entry["value"]) >= 0 for entry in found)
    word = "met" if met else "open"
    return f"{word} (stretch)" if row.get("stretch") else word


KIND_WORDS = re.compile(r",\s*(model|transistors|schematic( \.noise)?|extracted)$")


def characteristics(config, values):
    table = []
    for row in config["spec"]:
        found = values.get(row["name"], [])
        figure, complete = figure_text(row, found, config)
        about = KIND_WORDS.sub("", row.get("about", row["name"]))
        table.append({
            "name": row["name"],
            "about": about[:1].upper() + about[1:],
            "limit": limit_text(row),
            "figure": figure,
            "status": status_text(row, found, complete),
            "kind": kind_of(row, found, config),
            "source_file": row["source_file"],
            "configuration": row.get("configuration", 0),
        })
    return table


# ============================================================================
# Open items
# ============================================================================

def load_pending(path, root):
    items = []
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{shown(path, root)}: can't be read ({error})")
    for number_, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not re.fullmatch(r"[\w*.+-]+(:[\w*.+/-]+)*", fields[0]):
            raise InputError(f"{shown(path, root)}, line {number_}: expected a key and its reason")
        items.append((fields[0], fields[1].strip()))
    return items


# ============================================================================
# reStructuredText
# ============================================================================

def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)
    if re.match(r"([-+]\s|\d+[.)]\s|#\.)", text):
        text = "\\" + text
    return text


def banner(name, description, sources, run):
    rule = ".. " + "-" * 76
    lines = [rule, f".. {name}  {description}", rule,
             ".. Generated by tools/datasheet.py, do not edit. Inputs:"]
    lines += [f"..   {source}" for source in sources]
    lines += [f"..   from {run}", ""]
    return "\n".join(lines) + "\n"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def characteristics_rst(table, config, runs, sources):
    (run, facts), corners = runs[0], " / ".join(config["corners"])
    text = banner("datasheet_characteristics.rst", "electrical characteristics, generated", sources, run_names(runs))
    groups = {}
    for entry in table:
        groups.setdefault(entry["source_file"], []).append(entry)
    header = ["Row", "Parameter", "Limit", "Figure", "Status", "Kind"]
    for index, (file, entries) in enumerate(groups.items()):
        if index == 0:
            text += (f"\nThe figures below are those of {run} ({', '.join(facts)}). "
                     f"A figure is the worst value at {corners}, or at the corners that the row names, "
                     "or the worst over the mismatch samples with their range. "
                     "The rows of the specification are listed first.\n\n")
        elif entries[0]["configuration"] == 0:
            text += "\nThe project adds the rows below for function, stability, start-up and the logic.\n\n"
        else:
            other, other_facts = runs[entries[0]["configuration"]]
            text += (f"\nThe project rows below have a configuration of their own, {config['names'][entries[0]['configuration']]}, "
                     f"and hold the figures of {other} ({', '.join(other_facts)}).\n\n")
        rows = [[f"``{entry['name']}``", rst_text(entry["about"]), rst_text(entry["limit"]),
                 rst_text(entry["figure"]), entry["status"], entry["kind"]] for entry in entries]
        text += "\n" + list_table(header, rows, [14, 34, 12, 18, 8, 14])
    return text


README_START = "<!-- results table: generated by tools/datasheet.py, do not edit -->"
README_END = "<!-- end of results table -->"


def markdown_text(text):
    return text.replace("|", "\\|")


def readme_text(readme, path, table, runs, config, root):
    """The README with its results table replaced by the datasheet's rows."""
    if readme.count(README_START) != 1 or readme.count(README_END) != 1:
        raise InputError(f"{shown(path, root)}: needs one results-table marker pair")
    head, rest = readme.split(README_START)
    _, tail = rest.split(README_END)
    (run, facts), others = runs[0], runs[1:]
    intro = f"The table below holds the figures of {run} ({', '.join(facts)})"
    for index, (other, other_facts) in enumerate(others, start=1):
        intro += f", and for the rows of {config['names'][index]} those of {other} ({', '.join(other_facts)})"
    lines = [README_START, "",
             f"{intro}, the same rows as section 5 of the datasheet.",
             "", "| Row | Limit | Figure | Status | Kind |", "|---|---|---|---|---|"]
    lines += [f"| {markdown_text(entry['about'])} | {markdown_text(entry['limit'])} | "
              f"{markdown_text(entry['figure'])} | {entry['status']} | {entry['kind']} |" for entry in table]
    return head + "\n".join(lines) + "\n\n" + README_END + tail


def sentence(text):
    return text[:1].upper() + text[1:] if re.match(r"[a-z]+\s", text) else text


def open_items_rst(items, run, sources, names):
    prefixes = tuple(f"{name}:spec:" for name in names)
    rows = [(key.split(":", 2)[2], reason) for key, reason in items if key.startswith(prefixes)]
    parts = [(key, reason) for key, reason in items if not key.startswith(prefixes)]
    text = banner("datasheet_open_items.rst", "open items, generated", sources, run)
    if rows:
        text += "\nThe rows below are not met yet, each with what was measured and tried.\n\n"
        text += list_table(["Row", "Open point"], [[f"``{row}``", rst_text(sentence(reason))] for row, reason in rows], [20, 80])
    if parts:
        text += "\nThe parts below are not built or not run yet.\n\n"
        text += list_table(["Item", "Open point"], [[f"``{key}``", rst_text(sentence(reason))] for key, reason in parts], [20, 80])
    if not items:
        text += "\nNo item is open.\n"
    return text


# ============================================================================
# Figures
# ============================================================================

def read_png(path, root):
    import matplotlib.image

    try:
        data = path.read_bytes()
    except OSError as error:
        raise InputError(f"{shown(path, root)}: can't be read ({error.strerror})")
    if not data.startswith(PNG_SIGNATURE):
        raise InputError(f"{shown(path, root)}: not a PNG file")
    try:
        return matplotlib.image.imread(io.BytesIO(data), format="png")
    except Exception as error:
        raise InputError(f"{shown(path, root)}: PNG can't be decoded ({error})")


def png_bytes(image, description):
    import matplotlib.image

    stream = io.BytesIO()
    matplotlib.image.imsave(stream, image, format="png", metadata={"Description": description, "Software": "tools/datasheet.py"})
    return stream.getvalue()


def read_loop_gain(path, root):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{shown(path, root)}: can't be read ({error})")
    data = []
    for number_, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or line.lstrip().startswith(("#", "*")):
            continue
        if not data and tuple(fields) == LOOP_GAIN_COLUMNS:
            continue
        try:
            point = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{shown(path, root)}, line {number_}: not three numbers")
        if len(point) != 3 or not all(map(math.isfinite, point)) or point[0] <= 0:
            raise InputError(f"{shown(path, root)}, line {number_}: expected a positive frequency, a magnitude and a phase")
        if data and point[0] <= data[-1][0]:
            raise InputError(f"{shown(path, root)}, line {number_}: frequency does not increase")
        data.append(point)
    if len(data) < 5:
        raise InputError(f"{shown(path, root)}: {len(data)} points, at least 5 are needed")
    return data


def loop_gain_png(data, description):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, magnitude, phase = zip(*data)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=100)
    upper.semilogx(frequency, magnitude, color="C0")
    upper.axhline(0, color="0.6", linewidth=0.8)
    upper.set_ylabel("Gain (dB)")
    upper.grid(True, which="both", linewidth=0.3)
    lower.semilogx(frequency, phase, color="C1")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    lower.grid(True, which="both", linewidth=0.3)

    # unity-gain crossing, interpolated on log frequency
    for (f0, m0, _), (f1, m1, _) in zip(data, data[1:]):
        if m0 >= 0 > m1:
            crossing = 10 ** (math.log10(f0) + (math.log10(f1) - math.log10(f0)) * m0 / (m0 - m1))
            for axes in (upper, lower):
                axes.axvline(crossing, color="0.4", linestyle="--", linewidth=0.8)
            break

    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png", metadata={"Description": description, "Software": "tools/datasheet.py"})
    plt.close(figure)
    return stream.getvalue()


def figures_rst(files, runs, sources):
    text = banner("datasheet_figures.rst", "main curves, generated", sources, runs["values"])
    captions = {
        "sqndr_osr": f"SQNDR against OSR with and without the noise-coupling branches, from the model bench at tt in {runs['plots']} (model).",
        "spectrum": f"Output spectrum of a 0.5 Vpp differential tone near 500 Hz, from the model bench at tt in {runs['plots']} (model).",
        "loop_gain": (f"Loop gain of the shared OTA in its summing feedback, from the int2_loop bench at tt in {runs['loop_gain']} "
                      "(extracted core, other blocks schematic). The dashed line marks the unity-gain frequency."),
    }
    for key, name in files.items():
        text += f"\n.. figure:: {name}\n   :width: 90%\n\n   {rst_text(captions[key])}\n"
    return text


def run_of(path, run_folder, run, root):
    """The run for a caption, or the file's own folder and date where it lies outside that run."""
    if path.resolve().is_relative_to(run_folder.resolve()):
        return run
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"the files of {shown(path.parent, root)} dated {date}"


# ============================================================================
# Output
# ============================================================================

def write_all(outputs, root):
    """Every file to a temporary beside it first, then all moved into place."""
    temporaries = []
    umask = os.umask(0)
    os.umask(umask)
    try:
        for path, content in outputs.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            temporaries.append((name, path))
            with os.fdopen(handle, "wb") as stream:
                stream.write(content.encode() if isinstance(content, str) else content)
            os.chmod(name, 0o666 & ~umask)
        for name, path in temporaries:
            os.replace(name, path)
            print(f"datasheet: wrote {shown(path, root)}")
    finally:
        for name, _ in temporaries:
            if os.path.exists(name):
                os.unlink(name)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Writes the generated parts of the datasheet.")
    parser.add_argument("--root", type=pathlib.Path, default=ROOT, help="project root (default: this tree)")
    parser.add_argument("--config", action="append",
                        help=f"once for each configuration (default: {', '.join(CONFIGS)})")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--values", action="append",
                        help="once for each --config (default: spec/values.csv of each one's last run)")
    parser.add_argument("--plots", default=f"{RUN}/spec/model/tt", help="folder with sqndr_osr.png and spectrum.png")
    parser.add_argument("--loop-gain", default=f"{RUN}/spec/int2_loop/tt/loop_gain.txt")
    parser.add_argument("--out", default="doc", help="folder of the generated files")
    parser.add_argument("--readme", default="README.md", help="file whose results table is replaced")
    args = parser.parse_args(argv)

    root = args.root.resolve()
    config_paths = [root / name for name in args.config or CONFIGS]
    values_paths = [root / name for name in args.values or
                    [f"build/signoff/{path.stem}/spec/values.csv" for path in config_paths]]
    pending_path = root / args.pending
    run_folders = [path.parent.parent if path.parent.name == "spec" else path.parent for path in values_paths]
    report_paths = [folder / "report.json" for folder in run_folders]
    run_folder = run_folders[0]
    plots, loop_path, out = root / args.plots, root / args.loop_gain, root / args.out

    try:
        if len(values_paths) != len(config_paths):
            raise InputError(f"{len(config_paths)} configurations but {len(values_paths)} values files")
        config = {"files": [], "spec": [], "corners": [], "benches": {}, "names": []}
        values, reports = {}, []
        for index, (config_path, path, report_path) in enumerate(zip(config_paths, values_paths, report_paths)):
            part = check_config(load_config(config_path, root), config_path, root)
            part_values = load_values(path, part, root)
            rows = [dict(row, configuration=index) for row in part["spec"] if row["source_file"] not in config["files"]]
            twice = sorted({row["name"] for row in rows} & {row["name"] for row in config["spec"]})
            if twice:
                raise InputError(f"{shown(config_path, root)}: row {twice[0]} is in an earlier configuration too")
            config["files"] += [file for file in part["files"] if file not in config["files"]]
            config["spec"] += rows
            config["corners"] += [corner for corner in part["corners"] if corner not in config["corners"]]
            config["benches"] |= part["benches"]
            config["names"].append(shown(config_path, root))
            values |= part_values
            reports.append(load_report(report_path, root))
        pending = load_pending(pending_path, root)
        sqndr_image = read_png(plots / "sqndr_osr.png", root)
        spectrum_image = read_png(plots / "spectrum.png", root)
        loop_gain = read_loop_gain(loop_path, root)
        readme_path = root / args.readme
        readme = readme_path.read_text()
    except OSError as error:
        print(f"datasheet: error: README.md can't be read ({error}); nothing was written", file=sys.stderr)
        return 1
    except InputError as error:
        print(f"datasheet: error: {error}; nothing was written", file=sys.stderr)
        return 1

    read_runs = [file for path, report_path, report in zip(values_paths, report_paths, reports)
                 for file in [path, *([report_path] if report else [])]]
    read = [*config["files"], *read_runs, pending_path, plots / "sqndr_osr.png", plots / "spectrum.png", loop_path]
    for path in read:
        print(f"datasheet: read {shown(path, root)}")

    runs = [describe_run(path, report_path, report, root)
            for path, report_path, report in zip(values_paths, report_paths, reports)]
    run = runs[0][0]
    value_sources = [shown(path, root) for path in [*read_runs, *config["files"]]]
    figure_files = {"sqndr_osr": "datasheet_sqndr_osr.png", "spectrum": "datasheet_spectrum.png",
                    "loop_gain": "datasheet_int2_loop_gain.png"}
    figure_runs = {"values": run, "plots": run_of(plots / "sqndr_osr.png", run_folder, run, root),
                   "loop_gain": run_of(loop_path, run_folder, run, root)}
    generated = "Generated by tools/datasheet.py from {}"

    table = characteristics(config, values)
    try:
        readme = readme_text(readme, readme_path, table, runs, config, root)
    except InputError as error:
        print(f"datasheet: error: {error}; nothing was written", file=sys.stderr)
        return 1
    outputs = {
        out / "datasheet_characteristics.rst": characteristics_rst(table, config, runs, value_sources),
        readme_path: readme,
        out / "datasheet_open_items.rst": open_items_rst(pending, run_names(runs), [shown(pending_path, root)],
                                                         [path.stem for path in config_paths]),
        out / "datasheet_figures.rst": figures_rst(figure_files, figure_runs, [shown(path, root) for path in read[-3:]]),
        out / figure_files["sqndr_osr"]: png_bytes(sqndr_image, generated.format(shown(plots / "sqndr_osr.png", root))),
        out / figure_files["spectrum"]: png_bytes(spectrum_image, generated.format(shown(plots / "spectrum.png", root))),
        out / figure_files["loop_gain"]: loop_gain_png(loop_gain, generated.format(shown(loop_path, root))),
    }
    write_all(outputs, root)
    return 0


if __name__ == "__main__":
    sys.exit(main())
