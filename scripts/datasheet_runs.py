"""Datasheet run folders"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waves import MeasureError  # noqa: E402

SIZE_LIMIT = 80_000
SOURCES = {"schematic": "schematic core", "extracted": "extracted core"}


class PlotError(Exception):
    """A run folder holds nothing that can be plotted."""


def run_name(folder):
    """Return a folder's path from the project's root, or its whole path outside it."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def case_folder(run, bench, pattern):
    """Return the one case folder of a bench that holds files matching pattern.

    run is either that case folder or the folder that signoff sim wrote with
    --out, which holds it under spec/BENCH/CASE.
    """
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    if any(run.glob(pattern)):
        return run

    cases = sorted({path.parent for path in (run / "spec" / bench).glob(f"*/{pattern}")})
    if not cases:
        raise PlotError(f"{run_name(run)} holds no {pattern} of the {bench} bench")
    if len(cases) > 1:
        names = ", ".join(case.name for case in cases)
        raise PlotError(f"{run_name(run)} holds {len(cases)} cases of the {bench} bench ({names}); name one")
    return cases[0]


def core_source(deck):
    """Return whether a deck simulated the core's schematic or its extracted layout.

    signoff writes the cells of a run into cells.spice, where the core's
    heading line reads "* core" for the schematic and "* core, extracted by
    ..." for the layout.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")

    # Find the cells that the deck includes
    cells = None
    for line in deck.read_text(errors="replace").splitlines():
        match = re.match(r"^\.include\s+(\S*cells\.spice)\s*$", line, re.IGNORECASE)
        if match:
            cells = deck.parent / match.group(1)
    if cells is None:
        raise PlotError(f"{deck} includes no cells.spice, so it does not tell which core it simulated")
    if not cells.is_file():
        raise PlotError(f"{cells}: no such file, so {deck.name} does not tell which core it simulated")

    # Read the core's heading
    for line in cells.read_text(errors="replace").splitlines():
        match = re.match(r"^\* core\b(.*)$", line)
        if match:
            rest = match.group(1).strip()
            if not rest:
                return SOURCES["schematic"]
            if "extracted" in rest:
                return SOURCES["extracted"]
            raise PlotError(f"{cells}: the core's heading '{line}' names neither schematic nor layout")
    raise PlotError(f"{cells} holds no core")


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="grey")


def save_figure(figure, out):
    """Write a small picture, and remove it again when it is over the size limit."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)
    size = out.stat().st_size
    if size > SIZE_LIMIT:
        out.unlink()
        raise PlotError(f"{out} came to {size} bytes, over the limit of {SIZE_LIMIT}, and was removed")
    return size


def guarded(main, argv=None):
    """Run a plot's main and turn a plain failure into a message and exit code 1."""
    try:
        return main(argv)
    except (PlotError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
