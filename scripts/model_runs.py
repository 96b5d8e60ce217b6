"""Model runs in ngspice"""

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL_LIBRARY = ROOT / "build/model/originbias.osdi"
LOGIC_LIBRARY = ROOT / "build/verilator/trim_sar_vectors.so"
CALIBRATION_BENCH = ROOT / "benches/model_calibration_verilator.sp"
HOLD_BENCH = ROOT / "benches/model_hold_temperature.sp"

PARAMETER_FILE = "model_parameters.json"
TARGET_CURRENT = 10e-6
OUTPUTS = 6
CORNER_ORDER = ["tt", "slow", "fast"]
PARAMETER_KEYS = ["corner", "temperature_c", "vdd", "vddl", "mid_current", "trim_step",
                  "temperature_slope", "fit_temperature", "copy_gain", "output_sigma", "copy_sigma"]
MODEL_KEYS = ["mid_current", "trim_step", "temperature_slope", "fit_temperature",
              "copy_gain", "output_sigma", "copy_sigma"]

# Comparator offset sigma, 0.12 % of the 0.6 V reference
OFFSET_SIGMA = 0.0012 * 0.6

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\n"
PRINTED = re.compile(r"^(model_\w+) = (\S+)\s*$")


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def load_corners(folder):
    """Reads every corner's model parameters from the parameter files under folder."""
    folder = Path(folder)
    if not folder.is_dir():
        fail(f"no parameter folder {folder}")
    files = sorted(folder.rglob(PARAMETER_FILE))
    if not files:
        fail(f"no {PARAMETER_FILE} under {folder}")

    corners = {}
    for path in files:
        try:
            content = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            fail(f"{path} is not JSON: {error}")
        entries = content if isinstance(content, list) else [content]
        for entry in entries:
            missing = [key for key in PARAMETER_KEYS if key not in entry]
            if missing:
                fail(f"{path} lacks {', '.join(missing)}")
            if entry["corner"] in corners:
                fail(f"corner {entry['corner']} is given twice, the second time in {path}")
            corners[entry["corner"]] = dict(entry, source=str(path))

    # Order the kit's corners first
    ordered = [name for name in CORNER_ORDER if name in corners]
    ordered += sorted(name for name in corners if name not in CORNER_ORDER)
    return [corners[name] for name in ordered]


def check_builds():
    """Stops when the compiled model or the Verilator library is missing."""
    if not MODEL_LIBRARY.exists():
        fail(f"no {MODEL_LIBRARY.relative_to(ROOT)}, build it with openvaf model/originbias.va")
    if not LOGIC_LIBRARY.exists():
        fail(f"no {LOGIC_LIBRARY.relative_to(ROOT)}, build it with make verilator")


def fresh_folder(folder):
    """Empties a run folder and gives it a one-thread ngspice start-up file."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return folder


def write_record(folder, name, parameters, corners, **settings):
    """Records what a run read, for the plots that name it."""
    record = {"run": name, "parameters": str(parameters),
              "corner_files": {corner["corner"]: corner["source"] for corner in corners}, **settings}
    (Path(folder) / "run.json").write_text(json.dumps(record, indent=2) + "\n")


def model_line(parameters, draws=None):
    """Returns the .model line of originbias_model with its draws."""
    values = [f"{key}={parameters[key]:.9g}" for key in MODEL_KEYS]
    if draws is not None:
        values += [f"draw{index}={draws[index]:.9g}" for index in range(OUTPUTS)]
        values.append(f"copy_draw={draws[OUTPUTS]:.9g}")
    return ".model bias_model originbias_model " + " ".join(values)


def write_deck(path, title, lines, bench):
    """Writes a deck that puts its lines and the compiled model ahead of a bench."""
    text = [f"* {title}", *lines, ".control", f"pre_osdi {MODEL_LIBRARY}", ".endc",
            f".include {bench}", ""]
    Path(path).write_text("\n".join(text))


def run_deck(deck, folder):
    """Runs one deck from the project's root and keeps its log beside it."""
    deck = Path(deck)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    return result.returncode, output


def printed_values(output):
    """Collects every printed model_ line, in order, by name.

    Returns the values and the lines that named a figure but held no number.
    """
    values = {}
    unparsed = []
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                unparsed.append(line.strip())
        elif line.strip().startswith("model_"):
            unparsed.append(line.strip())
    return values, unparsed


def run_all(jobs, work, workers, label, every):
    """Runs work on every job with a few workers and reports the count done."""
    results = [None] * len(jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(work, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            if done % every == 0 or done == len(jobs):
                print(f"{label}: {done} of {len(jobs)} done", flush=True)
    return results
