"""Model bench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .system import NOMINAL, calibrated, code_at, done_time, final_window
from .waves import MeasureError, column, print_figures, read_table, window_mean

ROOT = Path.cwd()
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Code sweep timing
# Give the reference 30 us to start, then hold each code for 2 us, which
# settles the copy and the outputs to 0.01 LSB while the gate filter is bypassed.
SWEEP_START = 30e-6
SWEEP_STEP = 2e-6
SWEEP_SAMPLE = 0.1e-6
CODES = 64

# Mid-scale runs
# Code 31 with the round cell on sits at mid-scale, the mean of codes 31 and 32.
HOLD_STOP = 34e-6
HOLD_FROM = 32e-6
TEMPERATURES = (-40.0, 85.0)
MISMATCH_SEEDS = (11, 12, 13, 14, 15, 16)
MISMATCH_LIBRARIES = ("cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")

# Drift after calibration at 27 C, from the model
DRIFT_CALIBRATION = 27.0
DRIFT_FROM, DRIFT_TO, DRIFT_STEP = -40.0, 85.0, 5.0

OUTPUTS = 6


class SimulationError(Exception):
    """An ngspice run stopped or left no result."""


def corner_from_environment():
    """Return the corner that signoff gives the bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "temperature": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise MeasureError(f"signoff sets no {missing.args[0]}; run this bench through signoff") from None


def header_at(text, temperature=None, seed=None):
    """Return the corner's header at another temperature, or with mismatch under a fixed seed."""
    lines = []
    for line in text.splitlines():
        if temperature is not None and line.startswith(".temp"):
            line = f".temp {temperature:g}"
        if seed is not None:
            if line.startswith(".option seed"):
                line = f".option seed={seed}"
            words = line.split()
            if len(words) == 3 and words[0] == ".lib" and Path(words[1]).stem in MISMATCH_LIBRARIES:
                if not words[2].endswith("_mismatch"):
                    line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        lines.append(line)
    if seed is not None and not any(line.startswith(".option seed") for line in lines):
        lines.append(f".option seed={seed}")

    # Refuse a header that would leave the run at another temperature or without mismatch
    if temperature is not None and f".temp {temperature:g}" not in lines:
        raise MeasureError("the corner's header sets no .temp line to change")
    if seed is not None and not any(line.split()[-1:] and line.split()[-1].endswith("_mismatch")
                                    for line in lines if line.startswith(".lib")):
        raise MeasureError("the corner's header holds no library with a mismatch section")
    return "\n".join(lines) + "\n"


def flatten(path, substitutions=None, seen=None):
    """Return a deck with its .include lines inlined, each relative to its own file."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(flatten(path.parent / match.group(1), substitutions, seen | {path}))
            continue
        for old, new in (substitutions or {}).items():
            line = line.replace(old, new)
        lines.append(line)
    return "\n".join(lines)


def replace_parameter(text, name, value):
    """Set one .param line of a deck, failing when the deck has none of that name."""
    pattern = re.compile(rf"^(\.param\b.*?\s){name}=(\{{[^}}]*\}}|\S+)", re.MULTILINE)
    if not pattern.search(text):
        raise MeasureError(f"the deck sets no parameter {name}")
    return pattern.sub(lambda match: f"{match.group(1)}{name}={value}", text)


def run_ngspice(folder, name, deck):
    """Run one deck in batch mode and fail on any error that ngspice logs."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    print(f"model: running {name}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)

    text = log_path.read_text(errors="replace")
    troubles = [line for line in text.splitlines()
                if line.lower().startswith("error") or "aborted" in line.lower() or "too small" in line.lower()]
    if result.returncode != 0 or troubles:
        shown = troubles[0] if troubles else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: {shown} (log {log_path})")


def bit_sources(code, round_on, vddl):
    """Return the code pins' sources holding one code."""
    lines = [f"Vcode{index} code{index}_source 0 {vddl if code >> index & 1 else 0}" for index in range(6)]
    lines.append(f"Vround round_source 0 {vddl if round_on else 0}")
    return "\n".join(lines)


def sweep_sources(vddl):
    """Return the code pins' sources stepping through codes 0 to 63, round off."""
    lines = []
    for index in range(6):
        width = SWEEP_STEP * 2 ** index
        lines.append(f"Vcode{index} code{index}_source 0 pulse(0 {vddl} {SWEEP_START + width:g} 2n 2n "
                     f"{width - 2e-9:g} {2 * width:g})")
    lines.append("Vround round_source 0 0")
    return "\n".join(lines)


def blocks_deck(header, netlist, stimulus, stop, table="blocks"):
    """Return a deck of the core and the fan-out under a code stimulus, writing its currents to table.txt."""
    blocks = flatten(ROOT / "benches/model_blocks.inc")
    probes = " ".join([f"i(vout{index})" for index in range(OUTPUTS)] + ["i(vical)"])
    return (f"* originbias blocks for the model\n{header}\n.include {netlist}\n{blocks}\n{stimulus}\n"
            f".options method=gear reltol=1e-4 gmin=1e-12\n"
            f".tran 0.1u {stop:g} 0 50n\n"
            f".control\nset wr_vecnames\nset wr_singlescale\nsave {probes}\nrun\n"
            f"wrdata {table}.txt {probes}\n.endc\n.end\n")


def block_currents(folder, name, deck, instants):
    """Run a block deck and return the mean output and the copy at each instant."""
    run_ngspice(folder, name, deck)
    table = read_table(folder / f"{name}.txt")
    time = column(table, "time")
    outputs = np.array([np.abs(column(table, f"i(vout{index})")) for index in range(OUTPUTS)])
    copy = np.abs(column(table, "i(vical)"))
    each = np.array([[window_mean(time, current, instant - SWEEP_SAMPLE, instant) for current in outputs]
                     for instant in instants])
    copies = np.array([window_mean(time, copy, instant - SWEEP_SAMPLE, instant) for instant in instants])
    return each, copies


def fit_transfer(codes, outputs, copies, target=NOMINAL):
    """Fit the trimmed current's line over the codes and the copy's gain near the target."""
    codes = np.asarray(codes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    copies = np.asarray(copies, dtype=float)
    if len(codes) < 2 or outputs.shape != codes.shape or copies.shape != codes.shape:
        raise MeasureError("the sweep needs one output and one copy current at each of two codes or more")
    if np.any(outputs <= 0) or np.any(copies <= 0):
        raise MeasureError("a swept current is not positive")
    if np.any(np.diff(copies) <= 0):
        raise MeasureError("the copy current does not rise with the code")

    slope, intercept = np.polyfit(codes, outputs, 1)
    middle = intercept + slope * 31.5
    ratio = copies / outputs
    gain = float(np.interp(target, copies, ratio)) - 1
    return {"mid_current": float(middle), "trim_step": float(slope / middle), "copy_gain": gain}


def fit_temperature(temperatures, currents, reference):
    """Return the slope per kelvin of the mid-scale current against the corner's value."""
    if len(temperatures) != 2 or len(currents) != 2 or temperatures[0] == temperatures[1] or reference <= 0:
        raise MeasureError("the slope needs the mid-scale current at two temperatures and a positive reference")
    return (currents[1] - currents[0]) / (temperatures[1] - temperatures[0]) / reference


def fit_spread(samples):
    """Return the sigma of an output against the mean of six, and of the copy against that mean.

    samples holds one row a mismatch sample: the six outputs, then the copy.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != OUTPUTS + 1 or samples.shape[0] < 3:
        raise MeasureError("the spread needs three samples or more of six outputs and a copy")
    means = samples[:, :OUTPUTS].mean(axis=1)
    outputs = samples[:, :OUTPUTS] / means[:, None] - 1
    copies = samples[:, OUTPUTS] / means - 1
    output_sigma = float(np.sqrt(np.sum(outputs ** 2) / (outputs.size - samples.shape[0])))
    copy_sigma = float(np.std(copies, ddof=1))
    return output_sigma, copy_sigma


def model_header(corner, parameters, temperature):
    """Return the lines that set the corner and load the fitted model."""
    values = " ".join(f"{name}={parameters[name]:.9g}" for name in
                      ("mid_current", "trim_step", "temperature_slope", "fit_temperature", "copy_gain"))
    return (f".temp {temperature:g}\n.param vdd={corner['vdd']:g}\n.param vddl={corner['vddl']:g}\n"
            f".model bias_model originbias_model {values}\n"
            f".control\npre_osdi {ROOT}/build/model/originbias.osdi\n.endc\n")


def model_calibration(corner, parameters, temperature, folder, name):
    """Calibrate the model with the trim logic co-simulated and return its code and currents."""
    deck = (ROOT / "benches/model_calibration.sp").read_text()
    deck = deck.replace('sim_args=["build/', f'sim_args=["{ROOT}/build/')
    run_ngspice(folder, name, f"* originbias model calibration\n{model_header(corner, parameters, temperature)}{deck}")
    return calibration_result(folder / "model_calibration.txt")


def calibration_result(path):
    """Return the code and the six calibrated currents of a calibration's table."""
    table = read_table(path)
    done = done_time(table)
    if done is None:
        raise MeasureError(f"{path}: done never rises")
    window = final_window(table, done)
    if window is None:
        raise MeasureError(f"{path}: the run ends before the outputs settle after done")
    return code_at(table, window[1]), np.array(calibrated(table, *window))


def transistor_calibration(corner, folder):
    """Calibrate the whole IP on transistors on vs1, as the model's calibration does, without the changeover."""
    deck = flatten(ROOT / "benches/system.sp", {"$ROOT": str(ROOT)})
    deck = deck.replace(".end\n", "\n")
    deck = replace_parameter(deck, "sel_first", "0")
    deck = replace_parameter(deck, "sel_last", "0")
    deck = replace_parameter(deck, "tstop", "{tstart + 68u}")
    deck = replace_parameter(deck, "clock_cycles", "{ceil(tstop / 1u)}")
    header = corner["header"].read_text()
    stdcell = Path(os.environ.get("PDK_ROOT", "")) / STDCELL
    run_ngspice(folder, "transistors", f"* originbias calibration on transistors\n{header}\n"
                f".include {corner['netlist']}\n.include {stdcell}\n{deck}\n.end\n")
    return calibration_result(folder / "system.txt")


def drift_deck(corner, parameters, code):
    """Return a deck that holds a code and sweeps the model over temperature."""
    pins = " ".join(f"c{index}" for index in range(6))
    sources = "\n".join(f"Vc{index} c{index} 0 {corner['vddl'] if code >> index & 1 else 0}" for index in range(6))
    return (f"* originbias model drift\n{model_header(corner, parameters, DRIFT_CALIBRATION)}"
            f"Vvs1 vs1 0 {corner['vdd']}\nVvs2 vs2 0 2.9\nVvddl vddl 0 {corner['vddl']}\nVcal cal 0 0\n"
            f"Vround round 0 {corner['vddl']}\n{sources}\nVout0 out0 0 0.75\n"
            f"Nbias vs1 vs2 vddl cal {pins} round out0 out0 out0 out0 out0 out0 ical 0 bias_model\n"
            f"Rext ical 0 60k\n"
            f".dc temp {DRIFT_FROM:g} {DRIFT_TO:g} {DRIFT_STEP:g}\n"
            f".control\nset wr_vecnames\nset wr_singlescale\nrun\nwrdata drift.txt i(vout0)\n.endc\n.end\n")


def drift_ppm_per_c(temperatures, currents, reference_temperature=DRIFT_CALIBRATION):
    """Return the largest change over the range per degree, against the current at the reference."""
    temperatures = np.asarray(temperatures, dtype=float)
    currents = np.abs(np.asarray(currents, dtype=float))
    if len(temperatures) < 2 or temperatures.shape != currents.shape:
        raise MeasureError("the drift needs currents at two temperatures or more")
    if not temperatures[0] <= reference_temperature <= temperatures[-1]:
        raise MeasureError(f"the sweep does not reach {reference_temperature:g} C")
    reference = float(np.interp(reference_temperature, temperatures, currents))
    span = temperatures[-1] - temperatures[0]
    return float((currents.max() - currents.min()) / reference / span * 1e6)


def worst_output(currents, target=NOMINAL):
    """Return the output current furthest from the target."""
    currents = np.asarray(currents, dtype=float)
    return float(currents[np.argmax(np.abs(currents - target))])


def agreement_pct(model_currents, transistor_currents):
    """Return the worst |model - transistors| / transistors over the outputs, in %."""
    model_currents = np.asarray(model_currents, dtype=float)
    transistor_currents = np.asarray(transistor_currents, dtype=float)
    if model_currents.shape != transistor_currents.shape or model_currents.size == 0:
        raise MeasureError("the model and the transistors must give the same outputs")
    if np.any(transistor_currents <= 0):
        raise MeasureError("a transistor output is not positive")
    return float(np.max(np.abs(model_currents - transistor_currents) / transistor_currents) * 100)


def main():
    corner = corner_from_environment()
    folder = corner["folder"]
    header = corner["header"].read_text()
    vddl = corner["vddl"]
    print(f"model: corner {corner['name']}, {corner['temperature']:g} C", flush=True)

    # Sweep the code on the blocks
    instants = [SWEEP_START + (code + 1) * SWEEP_STEP for code in range(CODES)]
    outputs, copies = block_currents(folder, "sweep", blocks_deck(header, corner["netlist"], sweep_sources(vddl),
                                                                instants[-1] + 0.2e-6, "sweep"), instants)
    parameters = fit_transfer(range(CODES), outputs.mean(axis=1), copies)

    # Read mid-scale at both ends of the temperature range
    middles = []
    for temperature in TEMPERATURES:
        name = f"midscale_{temperature:+.0f}c"
        deck = blocks_deck(header_at(header, temperature=temperature), corner["netlist"],
                           bit_sources(31, True, vddl), HOLD_STOP, name)
        each, _ = block_currents(folder, name, deck, [HOLD_STOP])
        middles.append(float(each.mean()))
    parameters["temperature_slope"] = fit_temperature(TEMPERATURES, middles, parameters["mid_current"])
    parameters["fit_temperature"] = corner["temperature"]

    # Draw a short mismatch run at mid-scale
    samples = []
    for seed in MISMATCH_SEEDS:
        name = f"mismatch_{seed}"
        deck = blocks_deck(header_at(header, seed=seed), corner["netlist"], bit_sources(31, True, vddl), HOLD_STOP, name)
        each, copy = block_currents(folder, name, deck, [HOLD_STOP])
        samples.append(list(each[0]) + [copy[0]])
    parameters["output_sigma"], parameters["copy_sigma"] = fit_spread(samples)

    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": corner["name"], "temperature_c": corner["temperature"], "vdd": corner["vdd"], "vddl": vddl,
         **parameters}, indent=2) + "\n")

    # Calibrate the model and the transistors
    model_code, model_currents = model_calibration(corner, parameters, corner["temperature"], folder, "model")
    transistor_code, transistor_currents = transistor_calibration(corner, folder)

    # Hold the code of a calibration at 27 C and sweep temperature
    drift_code, _ = model_calibration(corner, parameters, DRIFT_CALIBRATION, folder, "model_27c")
    run_ngspice(folder, "drift", drift_deck(corner, parameters, drift_code))
    drift = read_table(folder / "drift.txt")
    temperatures = column(drift, "temp-sweep") if "temp-sweep" in drift else column(drift, "temp")

    print_figures({
        "transistor_midscale_ua": parameters["mid_current"] * 1e6,
        "transistor_trim_step_pct": parameters["trim_step"] * 100,
        "transistor_temperature_slope_ppm_per_c": parameters["temperature_slope"] * 1e6,
        "transistor_copy_gain_pct": parameters["copy_gain"] * 100,
        "transistor_output_sigma_pct": parameters["output_sigma"] * 100,
        "transistor_copy_sigma_pct": parameters["copy_sigma"] * 100,
        "transistor_code": transistor_code,
        "transistor_calibrated_ua": worst_output(transistor_currents) * 1e6,
        "model_code": model_code,
        "model_calibrated_ua": float(np.mean(model_currents)) * 1e6,
        "error_pct": agreement_pct(model_currents, transistor_currents),
        "drift_ppm_per_c": drift_ppm_per_c(temperatures, column(drift, "i(vout0)")),
    })


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, SimulationError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
