"""Trim DAC netlist writer

Types out circuits/trim_dac.sp, whose 101 unit devices are too regular to
write by hand. The sizes and their reasons are kept here.
"""

import sys
from pathlib import Path

UNIT = "sg13_hv_pmos w=1u l=10u"
CASCODE = "sg13_hv_pmos w=2u l=2u"

HEADER = """\
* six-bit trim current DAC
* Typed out by scripts/write_trim_dac.py; edit the script, not this file.
.subckt trim_dac vdda pbias pcasc b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n round roundn itrim vss

* Every unit is the reference mirror unit, 0.168 uA at tt, and has an instance of its own
* so that the units mismatch independently. Each group shares one cascode at the unit
* current density, so every unit sees the same drain voltage. A bit is steered to itrim
* or dumped to vss, and never stops, so the reference sees a constant load.
"""

# switch widths by bit, grown with the bit current
SWITCH_WIDTH = {0: "1u", 1: "1u", 2: "1u", 3: "2u", 4: "4u", 5: "8u"}
SWITCH_NOTE = {0: "short, wide enough for a few units", 3: "width grows with the bit current",
               5: "wide, so its drop leaves headroom at itrim 1.05 V"}

FOOTER = """\
* half unit for round
XH1 half_mid pbias vdda vdda {unit}   $ two units in series make half a unit
XH2 half_top pbias half_mid vdda {unit}
XHC half_out pcasc half_top vdda {cascode}   $ cascode unit
XHON half_out roundn itrim vdda sg13_hv_pmos w=1u l=0.5u   $ as bit 0
XHOFF half_out round vss vdda sg13_hv_pmos w=1u l=0.5u
"""


def fixed_units():
    lines = ["* fixed units, 37 of them"]
    for index in range(1, 38):
        note = "   $ long for matching, 0.25 V overdrive at tt" if index == 1 else ""
        lines.append(f"XF{index} fixed_top pbias vdda vdda {UNIT}{note}")
    lines.append(f"XFC itrim pcasc fixed_top vdda {CASCODE} m=37   $ one cascode unit per unit, 0.13 V saturation voltage")
    return lines


def bit_units(bit):
    units = 1 << bit
    lines = [f"* bit {bit}, {units} unit{'s' * (units > 1)}"]
    lines += [f"XB{bit}U{index} bit{bit}_top pbias vdda vdda {UNIT}" for index in range(1, units + 1)]
    multiple = f" m={units}" if units > 1 else ""
    lines.append(f"XB{bit}C bit{bit}_out pcasc bit{bit}_top vdda {CASCODE}{multiple}")
    note = f"   $ {SWITCH_NOTE[bit]}" if bit in SWITCH_NOTE else ""
    width = SWITCH_WIDTH[bit]
    lines.append(f"XB{bit}ON bit{bit}_out b{bit}n itrim vdda sg13_hv_pmos w={width} l=0.5u{note}")
    lines.append(f"XB{bit}OFF bit{bit}_out b{bit} vss vdda sg13_hv_pmos w={width} l=0.5u")
    return lines


def netlist():
    blocks = [HEADER.rstrip("\n"), "\n".join(fixed_units())]
    blocks += ["\n".join(bit_units(bit)) for bit in range(6)]
    blocks.append(FOOTER.format(unit=UNIT, cascode=CASCODE).rstrip("\n"))
    blocks[-1] += "\n.ends trim_dac"
    return "\n\n".join(blocks) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "circuits/trim_dac.sp")
    target.write_text(netlist())
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
