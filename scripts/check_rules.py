"""Latch-up tie distance and wide-line spacing"""

import argparse
import re
import sys

import klayout.db as db

# layers, GDS number and datatype
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# largest distance from N+ outside a well to a substrate tie
TIE_DISTANCE_UM = 20.0

# wide-line spacing: layer, width above, run above, least space
SPACING_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]

# Search the tie distance to this resolution and up to this bound
DISTANCE_STEP_UM = 0.05
DISTANCE_BOUND_UM = 2000.0


class RuleError(Exception):
    pass


def load(path, top_name=None):
    """Return the flattened top cell's layout and the cell."""
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def tie_distance(layout, top):
    """Return the farthest distance of N+ outside a well from a tie, and the pieces beyond the limit."""
    activ = region(layout, top, ACTIV)
    well = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    cont = region(layout, top, CONT)

    # Take N+ as active area outside pSD, and a tie as contacted p+ outside a well
    nplus = (activ - psd) - well
    ties = ((activ & psd) - well).interacting(cont)
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        print("no substrate tie in the layout", file=sys.stderr)
        return DISTANCE_BOUND_UM, nplus.count()

    # Count pieces beyond the limit
    beyond = nplus - ties.sized(to_dbu(layout, TIE_DISTANCE_UM))
    violations = beyond.count()

    # Bisect the tie sizing that first covers every N+ piece
    low, high = 0.0, DISTANCE_BOUND_UM
    if not (nplus - ties.sized(to_dbu(layout, high))).is_empty():
        return DISTANCE_BOUND_UM, violations
    while high - low > DISTANCE_STEP_UM:
        middle = 0.5 * (low + high)
        if (nplus - ties.sized(to_dbu(layout, middle))).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_space_violations(layout, top):
    """Return the number of places where a wide line is closer to a neighbour than its rule allows."""
    total = 0
    for name, width, run, space in SPACING_RULES:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts wider than the rule's width
        half = to_dbu(layout, width / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = metal.edges() & wide.edges()

        # Check space over runs above the rule's length, beside a wide part
        pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection, None, to_dbu(layout, run) + 1, None)
        found = 0
        for pair in pairs.each():
            sides = db.Edges([pair.first, pair.second])
            if not (sides & wide_edges).is_empty():
                found += 1
        if found:
            print(f"{name}: {found} places closer than {space} um beside lines wider than {width} um", file=sys.stderr)
        total += found
    return total


def check_netlist(path, name):
    """Fail unless the netlist defines a subcircuit of the top cell's name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}") from error
    if not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", text):
        raise RuleError(f"{path} defines no subcircuit {name}, so it is not the netlist of this layout")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures the tie distance and wide-line spacing rules on a layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the file has several")
    parser.add_argument("--netlist", help="a netlist that must define the top cell, such as the extraction of this layout")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.gds}", file=sys.stderr)
        layout, top = load(arguments.gds, arguments.top)
        if arguments.netlist:
            print(f"checking that {arguments.netlist} defines {top.name}", file=sys.stderr)
            check_netlist(arguments.netlist, top.name)
        if region(layout, top, ACTIV).is_empty():
            raise RuleError(f"{arguments.gds} has no active area in {top.name}")

        print("measuring the tie distance", file=sys.stderr)
        worst, beyond = tie_distance(layout, top)
        print("measuring the wide-line spacing", file=sys.stderr)
        spacing = wide_space_violations(layout, top)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_worst_um = {worst:.2f}")
    print(f"lu_b_violations = {beyond}")
    print(f"wide_space_violations = {spacing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
