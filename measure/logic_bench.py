"""Trim logic bench around the model"""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .waves import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "logic_model.sp"
WAVES = "logic_model.txt"

# Target of the calibration network
VREF = 0.6
EXTERNAL_OHMS = 60e3
TARGET = VREF / EXTERNAL_OHMS
TRIM_STEP = 0.0146

# Place each target this far from a code boundary, in code steps
# It is the settling left at a decision in the accuracy budget, so a search
# whose slots leave more than that on ical can end on the wrong side of a boundary.
MARGIN = 0.1

# Stimulus times, against the bench's clock with rising edges at 2.5 us + n us
START = 3.13e-6
CYCLE = 1e-6
NEVER = 1.0

# Target of the reference search, code 42 (101010), whose six decisions all move the code
REFERENCE_POSITION = 42.5


@dataclass
class Case:
    name: str
    position: float
    searches: list = field(default_factory=list)
    stimulus: dict = field(default_factory=dict)
    stop: float = START + (logic.PLAN_CYCLES + 2) * CYCLE
    problems: list = field(default_factory=list)
    cycles: int = None

    # Set the target through the model's mid-scale current, so vref stays at 0.6 V
    @property
    def mid_current(self):
        return logic.mid_current_for(self.position, TARGET, TRIM_STEP)

    def code_for(self, vref=VREF):
        return logic.expected_code(vref / EXTERNAL_OHMS, self.mid_current, TRIM_STEP)

    def folder_name(self):
        return self.name.replace(" ", "_").replace(",", "")


def undisturbed(name, position):
    case = Case(name, position)
    case.searches = [logic.Search(START, case.code_for())]
    return case


def boundary_cases():
    """Return targets just below and just above the boundary of every code, and beyond both ends."""
    cases = []
    for code in range(logic.CODES):
        cases.append(undisturbed(f"boundary {code} below", code - MARGIN))
        cases.append(undisturbed(f"boundary {code} above", code + MARGIN))
    cases.append(undisturbed("below the range", -3.5))
    cases.append(undisturbed("above the range", 66.5))
    return cases


def sel_case(name, position, first, second=None, initial=0):
    """Return a search whose sel moves at first, and back at second for a pulse."""
    case = Case(name, position)
    last = first if second is None else second
    case.searches = [logic.Search(last, case.code_for(), restarted=True)]
    case.stimulus = {"sel_initial": initial, "sel_first": first, "sel_second": NEVER if second is None else second}
    case.stop = last + (logic.PLAN_CYCLES + 2) * CYCLE
    return case


def restart_cases(decisions, done):
    """Return the cases that disturb a search, placed against the reference search's decisions and done."""
    cases = []
    directions = (("rise", 0), ("fall", 1))

    # Move sel in the settling wait
    for offset in (5.2e-6, 20.2e-6):
        for word, initial in directions:
            name = f"sel {word} {offset * 1e6:.1f} us into the settling wait"
            cases.append(sel_case(name, 21.5, START + offset, initial=initial))

    # Move sel just before each decision
    for bit, edge in zip(range(5, -1, -1), decisions):
        for word, initial in directions:
            cases.append(sel_case(f"sel {word} before the bit {bit} decision", 13.5 + 6 * bit, edge - 0.2e-6, initial=initial))

    # Move sel early in the last bit's slot
    for word, initial in directions:
        cases.append(sel_case(f"sel {word} early in the bit 0 slot", 50.5, decisions[4] + 0.3e-6, initial=initial))

    # Pulse sel between two clock edges
    pulses = (("settling wait", START + 12.0e-6), ("bit 3 slot", decisions[2] - 0.8e-6), ("bit 0 slot", decisions[5] - 0.8e-6))
    for place, instant in pulses:
        for word, initial in (("high", 0), ("low", 1)):
            cases.append(sel_case(f"300 ns {word} sel pulse in the {place}", 33.5, instant, instant + 0.3e-6, initial))
    for word, initial in (("high", 0), ("low", 1)):
        instant = decisions[5] - 0.6e-6
        cases.append(sel_case(f"50 ns {word} sel pulse in the bit 0 slot", 7.5, instant, instant + 0.05e-6, initial))

    # Move sel after done
    after = done + 2.3e-6
    for name, first, second, initial in (("sel rise after done", after, None, 0), ("sel fall after done", after, None, 1),
                                         ("300 ns high sel pulse after done", after, after + 0.3e-6, 0),
                                         ("300 ns low sel pulse after done", after, after + 0.3e-6, 1)):
        case = undisturbed(name, 44.5)
        case.stimulus = {"sel_initial": initial, "sel_first": first, "sel_second": NEVER if second is None else second}
        case.stop = after + 6 * CYCLE
        cases.append(case)

    # Start a second search after done, on a new target
    again = done + 3.3e-6
    case = Case("second start after done", 21.5)
    vref_again = VREF * (1 + TRIM_STEP * (40.5 - logic.MIDDLE)) / (1 + TRIM_STEP * (21.5 - logic.MIDDLE))
    case.searches = [logic.Search(START, case.code_for()), logic.Search(again, case.code_for(vref_again))]
    case.stimulus = {"start_fall": done + 1.3e-6, "start_again": again, "vref_time": done + 1.3e-6, "vref_again": vref_again}
    case.stop = again + (logic.PLAN_CYCLES + 2) * CYCLE
    cases.append(case)

    # Start again during the search
    again = decisions[2] - 0.2e-6
    case = Case("second start before the bit 3 decision", 27.5)
    case.searches = [logic.Search(again, case.code_for(), restarted=True)]
    case.stimulus = {"start_fall": START + 10.2e-6, "start_again": again}
    case.stop = again + (logic.PLAN_CYCLES + 2) * CYCLE
    cases.append(case)
    return cases


def write_deck(case, folder, osdi, logic_model):
    """Write the case's deck, parameters ahead of the bench."""
    parameters = {"start_time": START, "start_fall": NEVER, "start_again": 2 * NEVER,
                  "sel_initial": 0, "sel_first": NEVER, "sel_second": 2 * NEVER,
                  "vref_v": VREF, "vref_time": NEVER, "vref_again": VREF}
    parameters.update(case.stimulus)
    parameters["stop_time"] = case.stop

    lines = [f"* logic bench case: {case.name}"]
    lines += [f".param {name}={value:.10g}" for name, value in parameters.items()]
    lines += [f".model bias_model originbias_model mid_current={case.mid_current:.10g} trim_step={TRIM_STEP}",
              f'.model trim_search d_cosim simulation="ivlng" sim_args=["{logic_model}"] delay=1e-12',
              ".control", f"pre_osdi {osdi}", ".endc", f".include {DECK}", ""]
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("\n".join(lines))


def simulate(case, folder, osdi, logic_model, init):
    """Run one case and return its outputs, or raise MeasureError."""
    write_deck(case, folder, osdi, logic_model)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, log in {folder / 'run.log'}")
    if "mismatched XSPICE/co-simulator" in (folder / "run.log").read_text():
        raise MeasureError(f"the logic's ports do not match the bench, log in {folder / 'run.log'}")
    run = logic.Run(read_table(folder / WAVES))
    if run.time[-1] < case.stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {run.time[-1] * 1e6:.3f} us")
    return run


def describe(case):
    if case.problems:
        return f"{len(case.problems)} failed checks"
    last = case.searches[-1]
    since = "the disturbance" if last.restarted else "start"
    return f"code {last.code}, done {case.cycles} cycles after {since}"


class Bench:
    def __init__(self, folder, osdi, logic_model, jobs):
        self.folder = folder
        self.osdi = osdi
        self.logic_model = logic_model
        self.jobs = jobs
        self.errors = []

    def simulate(self, case):
        """Run one case, or record why it did not run and return None."""
        try:
            return simulate(case, self.folder / case.folder_name(), self.osdi, self.logic_model, self.folder)
        except (MeasureError, OSError) as error:
            self.errors.append(f"ERROR {case.name}: {error}")
            return None

    def run_one(self, case, search_cycles):
        """Simulate and judge one case."""
        run = self.simulate(case)
        if run is None:
            return False
        case.problems = logic.judge(run, case.searches, search_cycles)
        rises = run.done_rises()
        if rises:
            case.cycles = run.cycles(case.searches[-1].origin, rises[-1])
        return True

    def run_all(self, cases, search_cycles):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self.run_one, case, search_cycles): case for case in cases}
            for number, future in enumerate(as_completed(futures), start=1):
                case = futures[future]
                outcome = describe(case) if future.result() else "not run"
                print(f"[{number:3d}/{len(cases)}] {case.name}: {outcome}", flush=True)


def reference_schedule(run):
    """Return the decisions and done of the reference search, and its length in cycles."""
    rises = run.done_rises()
    decisions = logic.decision_edges(run, START)
    if len(rises) != 1 or len(decisions) != logic.BITS:
        raise MeasureError(f"the reference search shows {len(decisions)} code moves and {len(rises)} rises of done")
    return decisions, rises[0], run.cycles(START, rises[0])


def add_icarus(paths):
    """Print the Icarus benches' failed checks, and return their failures and unknown outputs, or None."""
    failures = 0
    unknown_outputs = 0
    read = True
    for path in paths:
        try:
            found, unknown, failed = logic.icarus_figures(path)
        except MeasureError as error:
            print(f"ERROR Icarus bench: {error}")
            read = False
            continue
        for line in failed:
            print(f"FAIL Icarus bench {path.name}: {line[len('FAIL'):].strip()}")
        print(f"Icarus bench {path.name}: {found} failed checks, {unknown} unknown outputs")
        failures += found
        unknown_outputs += unknown
    return (failures, unknown_outputs) if read else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the trim logic against the model and counts failed checks.")
    parser.add_argument("folder", nargs="?", default="build/logic", type=Path)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at a time")
    parser.add_argument("--logic", type=Path, default=ROOT / "build" / "cosim" / "trim_sar.vvp")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "originbias.osdi")
    parser.add_argument("--icarus", type=Path, nargs="*", default=[], help="Icarus bench logs to add in")
    arguments = parser.parse_args(argv)
    began = time.monotonic()

    # Check the inputs
    missing = [str(path) for path in (DECK, arguments.logic, arguments.osdi) if not path.is_file()]
    missing += [tool for tool in ("ngspice", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"error: missing {', '.join(missing)}")
        return 1

    # Load the logic in Icarus alone
    # d_cosim can hang on a logic file that Icarus cannot read, so check the
    # file before any ngspice run.
    loaded = subprocess.run(["vvp", "-n", str(arguments.logic)], capture_output=True, text=True, check=False)
    if loaded.returncode != 0:
        print(f"error: {arguments.logic} does not load in Icarus: {loaded.stderr.strip() or loaded.stdout.strip()}")
        return 1

    # Start from an empty run folder
    folder = (arguments.folder / "model").resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    bench = Bench(folder, arguments.osdi.resolve(), arguments.logic.resolve(), max(1, arguments.jobs))
    print(f"logic bench around the model, decks in {folder}", flush=True)

    # Run the reference search
    reference = undisturbed("reference search", REFERENCE_POSITION)
    cases = boundary_cases()
    search_cycles = None
    run = bench.simulate(reference)
    if run is not None:
        try:
            decisions, done, search_cycles = reference_schedule(run)
            edges = " ".join(str(run.cycles(START, edge)) for edge in decisions)
            print(f"reference search: decisions at cycles {edges}, done after {search_cycles} cycles", flush=True)
            cases += restart_cases(decisions, done)
        except MeasureError as error:
            reference.problems.append(f"no schedule for the restart cases, {error}")
        reference.problems += logic.judge(run, reference.searches, search_cycles)

    # Run the boundaries and the restarts
    print(f"running {len(cases)} cases, {bench.jobs} at a time", flush=True)
    bench.run_all(cases, search_cycles)

    # Report every failed check
    failures = 0
    for case in [reference] + cases:
        for problem in case.problems:
            print(f"FAIL {case.name}: {problem}")
        failures += len(case.problems)
    total = len(cases) + 1
    ran = total - len(bench.errors)
    print(f"model bench: {failures} failed checks in {ran} of {total} cases, {time.monotonic() - began:.0f} s")
    for line in bench.errors:
        print(line)

    # Add the Icarus benches
    icarus = add_icarus(arguments.icarus)
    if icarus is not None and not bench.errors:
        print(f"failures = {failures + icarus[0]}")
    if icarus is not None and arguments.icarus:
        print(f"unknown_outputs = {icarus[1]}")
    return 1 if bench.errors or icarus is None else 0


if __name__ == "__main__":
    sys.exit(main())
