"""Extracted netlist reduction"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DEVICE_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION_KEYS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    """A netlist is missing or cannot be read."""


def read_lines(path):
    """Return a SPICE file's lines with continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    return lines


def read_subcircuits(path, subcircuits=None):
    """Return {name: (ports, instance lines)} of a file and the files it includes."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for line in read_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(Path(path).parent / words[1], subcircuits)
        elif keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            current = None
        elif current and words[0][0].upper() == "X":
            subcircuits[current][1].append(words)
    return subcircuits


def split_instance(words):
    """Return (nodes, cell, parameters) of an instance line."""
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return [node.lower() for node in positional[:-1]], positional[-1].lower(), parameters


def flatten(subcircuits, cell, mapping=None, prefix=""):
    """Yield (nodes, model, parameters) of every MOS device below a cell, with Magic's net names."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell} in the schematic")
    ports, instances = subcircuits[cell]
    mapping = {port: port for port in ports} if mapping is None else mapping

    def net(name):
        return mapping.get(name, f"{prefix}{name}")

    for words in instances:
        nodes, child, parameters = split_instance(words)
        if child in DEVICE_MODELS:
            yield [net(node) for node in nodes], child, parameters
        elif child in subcircuits:
            child_ports = subcircuits[child][0]
            if len(child_ports) != len(nodes):
                raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {child}, which has {len(child_ports)}")
            child_map = {port: net(node) for port, node in zip(child_ports, nodes)}
            yield from flatten(subcircuits, child, child_map, f"{prefix}{words[0].lower()}_")


def group_key(nodes, model, parameters):
    """Key a MOS device by its nets, model and length, with drain and source interchangeable."""
    drain, gate, source, bulk = nodes
    return (tuple(sorted((drain, source))), gate, bulk, model, parse_value(parameters["l"]))


def schematic_instances(schematic, cell):
    """Return {key: [parameters of each instance]} of the schematic's MOS devices."""
    instances = defaultdict(list)
    for nodes, model, parameters in flatten(read_subcircuits(schematic), cell):
        instances[group_key(nodes, model, parameters)].append(dict(parameters))
    return instances


def swapped(nodes, first):
    """Tell whether a unit's drain sits on the first unit's source."""
    return nodes[0] != first[0]


def reduce(extracted_lines, schematic_counts):
    """Drop shorted dummies and merge parallel units that the schematic holds as one instance with m.

    Return the new lines and a count of what was done.
    """
    kept, groups, order = [], defaultdict(list), []
    dropped = 0
    for line in extracted_lines:
        words = line.split()
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] not in DEVICE_MODELS:
            kept.append(line)
            continue
        nodes = [node.lower() for node in words[1:5]]
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[6:])
        key = group_key(nodes, words[5], parameters)
        if key not in groups:
            order.append(key)
        groups[key].append((words, parameters))

    merged = 0
    devices = []
    for key in order:
        units = groups[key]
        instances = schematic_counts.get(key, [])
        drawn_width = sum(parse_value(parameters["w"]) for _, parameters in units)
        if len(units) == 1 or len(instances) != 1:
            devices.extend(" ".join(words) for words, _ in units)
            continue
        schematic = instances[0]
        multiplier = int(float(schematic.get("m", "1")))
        schematic_width = parse_value(schematic["w"]) * multiplier
        if abs(schematic_width - drawn_width) > 0.01 * drawn_width:
            raise NetlistError(f"{len(units)} drawn units of {units[0][0][0]} add up to w={drawn_width * 1e6:.4g}u "
                               f"where the schematic has {schematic_width * 1e6:.4g}u")

        # Add up the junctions, each on the node of the first unit that it sits on
        first = [node.lower() for node in units[0][0][1:5]]
        totals = dict.fromkeys(JUNCTION_KEYS, 0.0)
        for words, parameters in units:
            nodes = [node.lower() for node in words[1:5]]
            flip = swapped(nodes, first)
            for name in JUNCTION_KEYS:
                source = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name] if flip else name
                totals[name] += parse_value(parameters[source])

        # Take the schematic's instance, fingers included, with the drawn junctions shared among its m copies
        words = units[0][0]
        sizes = " ".join(f"{name}={totals[name] / multiplier:.6g}" for name in JUNCTION_KEYS)
        schematic_sizes = " ".join(f"{name}={value}" for name, value in schematic.items()
                                   if name not in JUNCTION_KEYS and name != "pre_layout")
        devices.append(f"{words[0]}_merged {' '.join(words[1:6])} {sizes} {schematic_sizes} pre_layout=0")
        merged += len(units) - 1

    # Put the devices ahead of the parasitics, after the subcircuit line
    opening = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt"))
    lines = kept[:opening + 1] + devices + kept[opening + 1:]
    return lines, {"dummies_dropped": dropped, "units_merged": merged, "devices": len(devices)}


def parse_value(text):
    """Return a SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reduces Magic's extracted netlist to the schematic's instances.")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    try:
        counts = schematic_instances(arguments.schematic, arguments.cell.lower())
        lines, done = reduce(read_lines(arguments.extracted), counts)
    except (NetlistError, KeyError, ValueError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1

    header = (f"* {arguments.cell}, extracted by Magic and reduced by scripts/merge_units.py\n"
              "* Generated file: shorted dummies dropped, parallel units merged where the schematic has one instance.\n")
    Path(arguments.output).write_text(header + "\n".join(lines) + "\n")
    print(f"merge_units: {done['dummies_dropped']} shorted dummies dropped, {done['units_merged']} units "
          f"merged, {done['devices']} devices left, wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
