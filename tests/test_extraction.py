"""Extracted netlist reduction tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_units import NetlistError, main, parse_value, read_lines, reduce, schematic_instances  # noqa: E402

SCHEMATIC = """* mirror
.subckt mirror out in g vdd
XM1 out g in vdd sg13_hv_pmos w={width} l=2u ng=1 m={multiplier}
XM2 g g vdd vdd sg13_hv_pmos w=1u l=2u ng=1 m=1
.ends mirror
"""

# Four units with unequal junctions, a shorted dummy between them and a lone device
EXTRACTED = """* mirror, extracted by Magic
.subckt mirror out in g vdd
X0 out g in vdd sg13_hv_pmos ad=0.1p pd=1u as=0.5p ps=2u w=1u l=2u pre_layout=0
X1 out g in vdd sg13_hv_pmos ad=0.2p pd=2u as=0.5p ps=2u w=1u l=2u pre_layout=0
X2 vdd vdd vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=1.81719n ps=0.01288 w=1u l=2u pre_layout=0
X3 out g in vdd sg13_hv_pmos ad=0.3p pd=3u as=0.5p ps=2u w=1u l=2u pre_layout=0
X4 out g in vdd sg13_hv_pmos ad=0.4p pd=4u
+ as=0.5p ps=2u w=1u l=2u pre_layout=0
X5 g g vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
C0 out vdd 1.5f
.ends
"""


def write_pair(folder, extracted=EXTRACTED, width="4u", multiplier=1):
    schematic = folder / "mirror.sp"
    schematic.write_text(SCHEMATIC.format(width=width, multiplier=multiplier))
    path = folder / "mirror.spice"
    path.write_text(extracted)
    return path, schematic


def device(line):
    """Return (name, nodes, model, parameters) of an instance line."""
    words = line.split()
    return words[0], words[1:5], words[5], dict(word.split("=", 1) for word in words[6:])


# Numbers

def test_parse_value_scales():
    assert parse_value("0.34p") * 1e12 == pytest.approx(0.34)
    assert parse_value("4.68u") * 1e6 == pytest.approx(4.68)
    assert parse_value("1.5MEG") == pytest.approx(1.5e6)
    assert parse_value("2M") == pytest.approx(2e-3)
    assert parse_value("0.01288") == pytest.approx(0.01288)
    with pytest.raises(NetlistError):
        parse_value("1x")


# Merging

@pytest.mark.parametrize("width, multiplier", [("4u", 1), ("1u", 4)])
def test_units_merge_into_schematic_instance(tmp_path, width, multiplier):
    extracted, schematic = write_pair(tmp_path, width=width, multiplier=multiplier)
    lines, done = reduce(read_lines(extracted), schematic_instances(schematic, "mirror"))
    assert done == {"dummies_dropped": 1, "units_merged": 3, "devices": 2}

    # Take the schematic's size
    assert lines[0].startswith(".subckt mirror")
    name, nodes, model, parameters = device(lines[1])
    assert (name, nodes, model) == ("X0_merged", ["out", "g", "in", "vdd"], "sg13_hv_pmos")
    assert (parameters["w"], parameters["l"], parameters["m"]) == (width, "2u", str(multiplier))

    # Share the four units' junctions, without the dummy's, among the m copies
    assert float(parameters["ad"]) * 1e12 == pytest.approx(1.0 / multiplier, rel=1e-5)
    assert float(parameters["as"]) * 1e12 == pytest.approx(2.0 / multiplier, rel=1e-5)
    assert float(parameters["pd"]) * 1e6 == pytest.approx(10 / multiplier, rel=1e-5)
    assert float(parameters["ps"]) * 1e6 == pytest.approx(8 / multiplier, rel=1e-5)

    # Keep the lone device as drawn, then the parasitics
    assert lines[2] == "X5 g g vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0"
    assert lines[3:] == ["C0 out vdd 1.5f", ".ends"]


def test_units_below_a_schematic_subcircuit(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "leg.sp").write_text(".subckt leg out bias vdd\n"
                                               "XM1 mid bias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1\n"
                                               "XM2 out bias mid vdd sg13_hv_pmos w=1u l=1u ng=1 m=1\n.ends leg\n")
    (tmp_path / "cell.sp").write_text(".include parts/leg.sp\n.subckt cell a g vdd\nXleg a g vdd leg\n.ends cell\n")

    # Name the leg's inner net as Magic does, after the instance
    (tmp_path / "cell.spice").write_text(".subckt cell a g vdd\n"
                                         "X0 xleg_mid g vdd vdd sg13_hv_pmos ad=1p pd=1u as=3p ps=3u w=1u l=2u\n"
                                         "X1 xleg_mid g vdd vdd sg13_hv_pmos ad=1p pd=1u as=3p ps=3u w=1u l=2u\n"
                                         "X2 a g xleg_mid vdd sg13_hv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n.ends\n")
    lines, done = reduce(read_lines(tmp_path / "cell.spice"), schematic_instances(tmp_path / "cell.sp", "cell"))
    assert done == {"dummies_dropped": 0, "units_merged": 1, "devices": 2}
    name, nodes, _, parameters = device(lines[1])
    assert (name, nodes, parameters["w"]) == ("X0_merged", ["xleg_mid", "g", "vdd", "vdd"], "2u")
    assert lines[2].startswith("X2 a g xleg_mid vdd ")


def test_merged_device_keeps_the_schematic_fingers(tmp_path):
    extracted, schematic = write_pair(tmp_path)
    schematic.write_text(SCHEMATIC.format(width="4u", multiplier=1).replace("w=4u l=2u ng=1", "w=4u l=2u ng=2"))
    lines, _ = reduce(read_lines(extracted), schematic_instances(schematic, "mirror"))
    parameters = device(lines[1])[3]
    assert (parameters["w"], parameters["ng"], parameters["m"]) == ("4u", "2", "1")


def test_units_with_swapped_drain_and_source_still_merge(tmp_path):
    extracted = EXTRACTED.replace("X1 out g in vdd", "X1 in g out vdd")
    path, schematic = write_pair(tmp_path, extracted)
    lines, done = reduce(read_lines(path), schematic_instances(schematic, "mirror"))
    assert done["units_merged"] == 3
    assert device(lines[1])[3]["w"] == "4u"


def test_swapped_unit_junctions_follow_their_nodes(tmp_path):
    extracted = EXTRACTED.replace("X1 out g in vdd sg13_hv_pmos ad=0.2p pd=2u as=0.5p ps=2u",
                                  "X1 in g out vdd sg13_hv_pmos ad=0.5p pd=2u as=0.2p ps=2u")
    path, schematic = write_pair(tmp_path, extracted)
    lines, _ = reduce(read_lines(path), schematic_instances(schematic, "mirror"))
    parameters = device(lines[1])[3]
    assert float(parameters["ad"]) * 1e12 == pytest.approx(1.0, rel=1e-5)
    assert float(parameters["as"]) * 1e12 == pytest.approx(2.0, rel=1e-5)


def test_units_of_several_schematic_instances_stay(tmp_path):
    schematic = tmp_path / "mirror.sp"
    schematic.write_text(SCHEMATIC.format(width="2u", multiplier=1).replace(
        "XM2", "XM3 out g in vdd sg13_hv_pmos w=2u l=2u ng=1 m=1\nXM2"))
    path = tmp_path / "mirror.spice"
    path.write_text(EXTRACTED)
    lines, done = reduce(read_lines(path), schematic_instances(schematic, "mirror"))
    assert done == {"dummies_dropped": 1, "units_merged": 0, "devices": 5}
    assert [line.split()[0] for line in lines[1:6]] == ["X0", "X1", "X3", "X4", "X5"]


# Command line

def test_main_writes_reduced_netlist(tmp_path, capsys):
    extracted, schematic = write_pair(tmp_path)
    output = tmp_path / "mirror_reduced.spice"
    assert main([str(extracted), str(schematic), "MIRROR", str(output)]) == 0
    assert "1 shorted dummies dropped, 3 units merged, 2 devices left" in capsys.readouterr().out

    # Read the written file back as the benches would
    lines = read_lines(output)
    merged = [line for line in lines if "_merged" in line]
    assert len(merged) == 1 and device(merged[0])[3]["w"] == "4u"
    assert not any(line.startswith("X2 ") for line in lines)
    assert output.read_text().startswith("* MIRROR, extracted by Magic")


def test_main_fails_when_widths_do_not_add_up(tmp_path):
    wider = EXTRACTED.replace("+ as=0.5p ps=2u w=1u", "+ as=0.5p ps=2u w=2u")
    assert wider != EXTRACTED
    extracted, schematic = write_pair(tmp_path, wider)
    output = tmp_path / "mirror_reduced.spice"
    assert main([str(extracted), str(schematic), "mirror", str(output)]) != 0
    assert not output.exists()


def test_widths_that_do_not_add_up_never_merge(tmp_path):
    extracted, schematic = write_pair(tmp_path, width="3u")

    # Accept a failure here too, which the test above asks for
    try:
        lines, done = reduce(read_lines(extracted), schematic_instances(schematic, "mirror"))
    except NetlistError:
        return
    assert done["units_merged"] == 0
    assert not any("_merged" in line for line in lines)


@pytest.mark.parametrize("fault", ["extracted", "schematic", "cell", "number", "length", "word"])
def test_main_fails_on_missing_or_garbled_input(tmp_path, capsys, fault):
    extracted, schematic = write_pair(tmp_path)
    cell = "mirror"
    if fault == "extracted":
        extracted.unlink()
    elif fault == "schematic":
        schematic.unlink()
    elif fault == "cell":
        cell = "amplifier"
    elif fault == "number":
        extracted.write_text(EXTRACTED.replace("ad=0.3p", "ad=0.3q"))
    elif fault == "length":
        extracted.write_text(EXTRACTED.replace("ad=0.3p pd=3u as=0.5p ps=2u w=1u l=2u", "ad=0.3p pd=3u as=0.5p ps=2u w=1u"))
    else:
        extracted.write_text(EXTRACTED.replace("X5 g g vdd vdd sg13_hv_pmos", "X5 g g vdd vdd sg13_hv_pmos garbled"))
    output = tmp_path / "mirror_reduced.spice"
    assert main([str(extracted), str(schematic), cell, str(output)]) == 1
    assert capsys.readouterr().err.startswith("merge_units: ")
    assert not output.exists()


def test_extracted_netlist_without_subcircuit_fails(tmp_path):
    extracted, schematic = write_pair(tmp_path, "\n".join(line for line in EXTRACTED.splitlines()
                                                          if not line.startswith(".subckt")))
    output = tmp_path / "mirror_reduced.spice"

    # Count an exception as a failure, as the shell would see it
    try:
        code = main([str(extracted), str(schematic), "mirror", str(output)])
    except Exception:
        code = None
    assert code != 0
    assert not output.exists()
