* six-bit trim current DAC
* Typed out by scripts/write_trim_dac.py; edit the script, not this file.
.subckt trim_dac vdda pbias pcasc b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n round roundn itrim vss

* Every unit is the reference mirror unit, 0.168 uA at tt, and has an instance of its own
* so that the units mismatch independently. Each group shares one cascode at the unit
* current density, so every unit sees the same drain voltage. A bit is steered to itrim
* or dumped to vss, and never stops, so the reference sees a constant load.

* fixed units, 37 of them
XF1 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u   $ long for matching, 0.25 V overdrive at tt
XF2 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF3 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF4 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF5 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF6 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF7 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF8 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF9 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF10 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF11 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF12 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF13 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF14 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF15 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF16 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF17 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF18 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF19 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF20 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF21 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF22 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF23 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF24 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF25 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF26 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF27 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF28 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF29 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF30 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF31 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF32 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF33 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF34 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF35 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF36 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XF37 fixed_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XFC itrim pcasc fixed_top vdda sg13_hv_pmos w=2u l=2u m=37   $ one cascode unit per unit, 0.13 V saturation voltage

* bit 0, 1 unit
XB0U1 bit0_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB0C bit0_out pcasc bit0_top vdda sg13_hv_pmos w=2u l=2u
XB0ON bit0_out b0n itrim vdda sg13_hv_pmos w=1u l=0.5u   $ short, wide enough for a few units
XB0OFF bit0_out b0 vss vdda sg13_hv_pmos w=1u l=0.5u

* bit 1, 2 units
XB1U1 bit1_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB1U2 bit1_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB1C bit1_out pcasc bit1_top vdda sg13_hv_pmos w=2u l=2u m=2
XB1ON bit1_out b1n itrim vdda sg13_hv_pmos w=1u l=0.5u
XB1OFF bit1_out b1 vss vdda sg13_hv_pmos w=1u l=0.5u

* bit 2, 4 units
XB2U1 bit2_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB2U2 bit2_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB2U3 bit2_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB2U4 bit2_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB2C bit2_out pcasc bit2_top vdda sg13_hv_pmos w=2u l=2u m=4
XB2ON bit2_out b2n itrim vdda sg13_hv_pmos w=1u l=0.5u
XB2OFF bit2_out b2 vss vdda sg13_hv_pmos w=1u l=0.5u

* bit 3, 8 units
XB3U1 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U2 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U3 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U4 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U5 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U6 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U7 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3U8 bit3_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB3C bit3_out pcasc bit3_top vdda sg13_hv_pmos w=2u l=2u m=8
XB3ON bit3_out b3n itrim vdda sg13_hv_pmos w=2u l=0.5u   $ width grows with the bit current
XB3OFF bit3_out b3 vss vdda sg13_hv_pmos w=2u l=0.5u

* bit 4, 16 units
XB4U1 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U2 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U3 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U4 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U5 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U6 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U7 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U8 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U9 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U10 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U11 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U12 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U13 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U14 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U15 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4U16 bit4_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB4C bit4_out pcasc bit4_top vdda sg13_hv_pmos w=2u l=2u m=16
XB4ON bit4_out b4n itrim vdda sg13_hv_pmos w=4u l=0.5u
XB4OFF bit4_out b4 vss vdda sg13_hv_pmos w=4u l=0.5u

* bit 5, 32 units
XB5U1 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U2 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U3 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U4 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U5 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U6 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U7 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U8 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U9 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U10 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U11 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U12 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U13 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U14 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U15 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U16 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U17 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U18 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U19 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U20 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U21 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U22 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U23 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U24 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U25 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U26 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U27 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U28 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U29 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U30 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U31 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5U32 bit5_top pbias vdda vdda sg13_hv_pmos w=1u l=10u
XB5C bit5_out pcasc bit5_top vdda sg13_hv_pmos w=2u l=2u m=32
XB5ON bit5_out b5n itrim vdda sg13_hv_pmos w=8u l=0.5u   $ wide, so its drop leaves headroom at itrim 1.05 V
XB5OFF bit5_out b5 vss vdda sg13_hv_pmos w=8u l=0.5u

* half unit for round
XH1 half_mid pbias vdda vdda sg13_hv_pmos w=1u l=10u   $ two units in series make half a unit
XH2 half_top pbias half_mid vdda sg13_hv_pmos w=1u l=10u
XHC half_out pcasc half_top vdda sg13_hv_pmos w=2u l=2u   $ cascode unit
XHON half_out roundn itrim vdda sg13_hv_pmos w=1u l=0.5u   $ as bit 0
XHOFF half_out round vss vdda sg13_hv_pmos w=1u l=0.5u
.ends trim_dac
