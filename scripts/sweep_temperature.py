"""Temperature sweep of the model"""

import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

import model_runs

CALIBRATION_TEMPERATURE = 27
SPAN = 125
TEMPERATURES = np.arange(-40, 86, 5)

# Held currents at 27 C must match the calibration's to this share
REFERENCE_MATCH = 1e-6


def calibrate(folder, corner):
    """Calibrates one corner's nominal model at 27 C and returns the code or a failure."""
    deck = folder / "decks" / f"{corner['corner']}_calibration.sp"
    lines = [
        f".temp {CALIBRATION_TEMPERATURE}",
        f".param vdd={corner['vdd']} vddl={corner['vddl']} offset_v=0",
        model_runs.model_line(corner),
    ]
    title = f"originbias model calibration at {CALIBRATION_TEMPERATURE} C, {corner['corner']} parameters"
    model_runs.write_deck(deck, title, lines, model_runs.CALIBRATION_BENCH)
    status, output = model_runs.run_deck(deck, folder)
    values, unparsed = model_runs.printed_values(output)

    names = ["model_code", "model_round", "model_cal_en", "model_done"]
    names += [f"model_iout{index}" for index in range(model_runs.OUTPUTS)]
    missing = [name for name in names if len(values.get(name, [])) != 1]
    if status != 0:
        return f"calibration: ngspice exit {status}"
    if unparsed:
        return f"calibration: unparsed line {unparsed[0]!r}"
    if missing:
        return f"calibration: no {missing[0]} in the log"
    if values["model_done"][0] < 0.5 or values["model_cal_en"][0] > 0.5:
        return "calibration: search not done at the end of the run"
    return {
        "code": int(round(values["model_code"][0])),
        "round": int(round(values["model_round"][0])),
        "currents": np.array([values[f"model_iout{index}"][0] for index in range(model_runs.OUTPUTS)]),
    }


def hold(folder, corner, calibration):
    """Holds the calibrated code over temperature and returns the curve or a failure."""
    deck = folder / "decks" / f"{corner['corner']}_hold.sp"
    lines = [
        f".param vdd={corner['vdd']} vddl={corner['vddl']}",
        f".param held_code={calibration['code']} held_round={calibration['round']}",
        model_runs.model_line(corner),
    ]
    title = f"originbias model holding code {calibration['code']} over temperature, {corner['corner']} parameters"
    model_runs.write_deck(deck, title, lines, model_runs.HOLD_BENCH)
    status, output = model_runs.run_deck(deck, folder)
    values, unparsed = model_runs.printed_values(output)

    # Check the run before reading it
    if status != 0:
        return f"hold: ngspice exit {status}"
    if unparsed:
        return f"hold: unparsed line {unparsed[0]!r}"
    if values.get("model_held_code") != [calibration["code"]] or values.get("model_held_round") != [calibration["round"]]:
        return "hold: the model does not read the held code"
    if not np.array_equal(values.get("model_temperature", []), TEMPERATURES):
        return f"hold: temperatures {values.get('model_temperature', [])} instead of -40 to 85 C"
    curve = []
    reference = []
    for index in range(model_runs.OUTPUTS):
        points = values.get(f"model_iout{index}", [])
        if len(points) != len(TEMPERATURES):
            return f"hold: {len(points)} points of output {index} instead of {len(TEMPERATURES)}"
        curve.append(points)
        reference += values.get(f"model_reference_iout{index}", [])
    if len(reference) != model_runs.OUTPUTS:
        return "hold: no reference currents at 27 C in the log"

    # Check that holding the code keeps the calibrated currents
    reference = np.array(reference)
    mismatch = np.abs(reference / calibration["currents"] - 1).max()
    if mismatch > REFERENCE_MATCH:
        return f"hold: currents at 27 C differ from the calibration's by {mismatch:.2g}"
    return {"curve": np.array(curve).T, "reference": reference}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrates the model at 27 C and sweeps temperature with the code held.")
    parser.add_argument("parameters", help="folder searched for model_parameters.json files, one corner each")
    parser.add_argument("--out", default=str(model_runs.ROOT / "build/sweeps"))
    arguments = parser.parse_args(argv)

    corners = model_runs.load_corners(arguments.parameters)
    model_runs.check_builds()
    name = "temperature"
    folder = model_runs.fresh_folder(Path(arguments.out) / name)
    (folder / "decks").mkdir()
    model_runs.write_record(folder, name, arguments.parameters, corners)
    print(f"temperature run {name} in {folder}")
    print(f"corners {', '.join(corner['corner'] for corner in corners)} from {arguments.parameters}")

    # Calibrate and hold each corner
    started = time.monotonic()
    summary = []
    curves = []
    failed = 0
    for corner in corners:
        print(f"{corner['corner']}: calibrating at {CALIBRATION_TEMPERATURE} C, vdd {corner['vdd']} V, "
              f"vddl {corner['vddl']} V", flush=True)
        row = {"corner": corner["corner"], "vdd": corner["vdd"], "vddl": corner["vddl"], "status": "ok"}
        summary.append(row)
        calibration = calibrate(folder, corner)
        if isinstance(calibration, str):
            row["status"] = calibration
            failed += 1
            print(f"{corner['corner']}: failed, {calibration}")
            continue

        print(f"{corner['corner']}: code {calibration['code']} round {calibration['round']}, "
              f"holding it from -40 to 85 C", flush=True)
        held = hold(folder, corner, calibration)
        row.update(code=calibration["code"], round=calibration["round"])
        if isinstance(held, str):
            row["status"] = held
            failed += 1
            print(f"{corner['corner']}: failed, {held}")
            continue

        # Drift, the largest change over the range per 27 C current and 125 C
        curve = held["curve"]
        drifts = (curve.max(axis=0) - curve.min(axis=0)) / held["reference"] / SPAN
        row.update(current_27c_ua=1e6 * held["reference"].mean(), current_min_ua=1e6 * curve.min(),
                   current_max_ua=1e6 * curve.max(), drift_ppm_per_c=1e6 * drifts.max())
        for temperature, currents in zip(TEMPERATURES, curve):
            curves.append([corner["corner"], int(temperature)] + [f"{current:.10g}" for current in currents])
    elapsed = time.monotonic() - started

    # Write the curve and the results
    with open(folder / "curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "temperature_c"] + [f"iout{index}_a" for index in range(model_runs.OUTPUTS)])
        writer.writerows(curves)
    columns = ["corner", "vdd", "vddl", "status", "code", "round", "current_27c_ua", "current_min_ua",
               "current_max_ua", "drift_ppm_per_c"]
    with open(folder / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        for row in summary:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})

    # Print the summary
    lines = [
        f"Temperature run {name}",
        "These figures come from the behavioural model originbias_model with the trim logic in Verilator,",
        f"with the model's parameters from {arguments.parameters}, not from transistor-level runs.",
        f"Each corner's nominal model calibrates at {CALIBRATION_TEMPERATURE} C, then holds its code from -40 to 85 C.",
        "The drift is the largest change over the range per the 27 C current and per 125 C, worst of six outputs.",
        "",
        f"{'corner':8} {'vdd V':>6} {'code':>5} {'round':>5} {'27 C uA':>8} {'min uA':>8} {'max uA':>8} {'ppm/C':>7}",
    ]
    for row in summary:
        if row["status"] != "ok":
            lines.append(f"{row['corner']:8} {row['vdd']:6.2f} {row['status']}")
            continue
        lines.append(f"{row['corner']:8} {row['vdd']:6.2f} {row['code']:5d} {row['round']:5d} "
                     f"{row['current_27c_ua']:8.4f} {row['current_min_ua']:8.4f} {row['current_max_ua']:8.4f} "
                     f"{row['drift_ppm_per_c']:7.0f}")
    lines += ["", f"{len(corners)} corners, {failed} failed, in {elapsed:.1f} s",
              f"results in {folder / 'summary.csv'} and {folder / 'curve.csv'}"]
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print()
    print(text, end="")

    if failed:
        print(f"error: {failed} corners failed, so they have no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
