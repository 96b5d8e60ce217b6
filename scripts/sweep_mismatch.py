"""Mismatch sweep of the model"""

import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

import model_runs

DRAWS = model_runs.OUTPUTS + 2


def calibration_deck(folder, corner, index, seed):
    """Writes one calibration with its own draws and returns its job."""
    # Seed each calibration by its index alone, so that calibration n
    # carries the same draws, the same die, at every corner.
    draws = np.random.default_rng([seed, index]).standard_normal(DRAWS)
    offset_sigma = corner.get("offset_sigma", model_runs.OFFSET_SIGMA)
    offset = offset_sigma * draws[-1]

    deck = folder / "decks" / f"{corner['corner']}_{index:03d}.sp"
    lines = [
        f".temp {corner['temperature_c']}",
        f".param vdd={corner['vdd']} vddl={corner['vddl']} offset_v={offset:.9g}",
        model_runs.model_line(corner, draws),
    ]
    title = f"originbias model calibration {index} at {corner['corner']}, seed {seed}"
    model_runs.write_deck(deck, title, lines, model_runs.CALIBRATION_BENCH)
    return {"corner": corner["corner"], "run": index, "deck": deck, "draws": draws, "offset_v": offset}


def calibrate(job, folder):
    """Runs one calibration and reads its code and currents."""
    status, output = model_runs.run_deck(job["deck"], folder)
    values, unparsed = model_runs.printed_values(output)
    result = dict(job, status="ok", code=None, round=None, currents=None)

    # Check the run before reading it
    names = ["model_code", "model_round", "model_cal_en", "model_done"]
    names += [f"model_iout{index}" for index in range(model_runs.OUTPUTS)]
    missing = [name for name in names if len(values.get(name, [])) != 1]
    if status != 0:
        result["status"] = f"ngspice exit {status}"
    elif unparsed:
        result["status"] = f"unparsed line {unparsed[0]!r}"
    elif missing:
        result["status"] = f"no {missing[0]} in the log"
    elif values["model_done"][0] < 0.5 or values["model_cal_en"][0] > 0.5:
        result["status"] = "search not done at the end of the run"
    if result["status"] != "ok":
        return result

    result["code"] = int(round(values["model_code"][0]))
    result["round"] = int(round(values["model_round"][0]))
    result["currents"] = np.array([values[f"model_iout{index}"][0] for index in range(model_runs.OUTPUTS)])
    return result


def corner_figures(results):
    """Returns the error and code figures of one corner's calibrations."""
    errors = np.concatenate([np.abs(result["currents"] - model_runs.TARGET_CURRENT) for result in results])
    errors /= model_runs.TARGET_CURRENT
    codes = np.array([result["code"] for result in results])
    return {
        "worst_error_pct": 100 * errors.max(),
        "mean_error_pct": 100 * errors.mean(),
        "sigma_error_pct": 100 * errors.std(ddof=1),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "code_mean": codes.mean(),
        "code_sigma": codes.std(ddof=1),
    }


def write_runs(path, results):
    columns = ["corner", "run", "status", "offset_v"]
    columns += [f"draw{index}" for index in range(model_runs.OUTPUTS)] + ["copy_draw", "offset_draw"]
    columns += ["code", "round"] + [f"iout{index}_a" for index in range(model_runs.OUTPUTS)] + ["worst_error"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for result in results:
            row = [result["corner"], result["run"], result["status"], f"{result['offset_v']:.6g}"]
            row += [f"{draw:.6g}" for draw in result["draws"]]
            if result["status"] == "ok":
                worst = np.abs(result["currents"] - model_runs.TARGET_CURRENT).max() / model_runs.TARGET_CURRENT
                row += [result["code"], result["round"]] + [f"{current:.10g}" for current in result["currents"]]
                row.append(f"{worst:.6g}")
            else:
                row += [""] * (3 + model_runs.OUTPUTS)
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrates the model with mismatch draws at each corner.")
    parser.add_argument("parameters", help="folder searched for model_parameters.json files, one corner each")
    parser.add_argument("--runs", type=int, default=200, help="calibrations at each corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default=str(model_runs.ROOT / "build/sweeps"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)

    corners = model_runs.load_corners(arguments.parameters)
    model_runs.check_builds()
    name = f"mismatch_seed{arguments.seed}_runs{arguments.runs}"
    folder = model_runs.fresh_folder(Path(arguments.out) / name)
    (folder / "decks").mkdir()
    model_runs.write_record(folder, name, arguments.parameters, corners, runs=arguments.runs, seed=arguments.seed)
    print(f"mismatch run {name} in {folder}")
    print(f"corners {', '.join(corner['corner'] for corner in corners)} from {arguments.parameters}")

    # Calibrate each corner
    started = time.monotonic()
    results = []
    summary = []
    failed_total = 0
    for corner in corners:
        print(f"{corner['corner']}: {arguments.runs} calibrations at {corner['temperature_c']} C, "
              f"vdd {corner['vdd']} V, vddl {corner['vddl']} V", flush=True)
        jobs = [calibration_deck(folder, corner, index, arguments.seed) for index in range(arguments.runs)]
        corner_results = model_runs.run_all(
            jobs, lambda job: calibrate(job, folder), arguments.jobs, corner["corner"], every=25)
        results += corner_results

        # Report failed calibrations by name
        failed = [result for result in corner_results if result["status"] != "ok"]
        failed_total += len(failed)
        for result in failed:
            print(f"{corner['corner']}: calibration {result['run']} failed, {result['status']}, "
                  f"deck {result['deck'].relative_to(folder)}")

        row = {"corner": corner["corner"], "temperature_c": corner["temperature_c"], "vdd": corner["vdd"],
               "vddl": corner["vddl"], "calibrations": len(corner_results), "failed": len(failed)}
        if not failed:
            row.update(corner_figures(corner_results))
        summary.append(row)
    elapsed = time.monotonic() - started

    # Write the results
    write_runs(folder / "runs.csv", results)
    columns = ["corner", "temperature_c", "vdd", "vddl", "calibrations", "failed", "worst_error_pct",
               "mean_error_pct", "sigma_error_pct", "code_min", "code_max", "code_mean", "code_sigma"]
    with open(folder / "summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="")
        writer.writeheader()
        for row in summary:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})

    # Print the summary
    lines = [
        f"Mismatch run {name}",
        "These figures come from the behavioural model originbias_model with the trim logic in Verilator,",
        f"with the model's parameters from {arguments.parameters}, not from transistor-level runs.",
        f"Each calibration draws its six outputs, its copy and its comparator offset from seed {arguments.seed}.",
        "The error is |I - 10 uA| / 10 uA over all six outputs of every calibration.",
        "",
        f"{'corner':8} {'runs':>5} {'failed':>6} {'worst %':>8} {'mean %':>8} {'sigma %':>8} "
        f"{'code min':>8} {'code max':>8} {'code sigma':>10}",
    ]
    for row in summary:
        if row["failed"]:
            lines.append(f"{row['corner']:8} {row['calibrations']:5d} {row['failed']:6d}")
            continue
        lines.append(f"{row['corner']:8} {row['calibrations']:5d} {row['failed']:6d} "
                     f"{row['worst_error_pct']:8.3f} {row['mean_error_pct']:8.3f} {row['sigma_error_pct']:8.3f} "
                     f"{row['code_min']:8d} {row['code_max']:8d} {row['code_sigma']:10.2f}")
    lines += ["", f"{len(results)} calibrations, {failed_total} failed, in {elapsed:.1f} s with {arguments.jobs} at a time",
              f"results in {folder / 'summary.csv'} and {folder / 'runs.csv'}"]
    text = "\n".join(lines) + "\n"
    (folder / "summary.txt").write_text(text)
    print()
    print(text, end="")

    if failed_total:
        print(f"error: {failed_total} calibrations failed, so their corners have no figures")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
