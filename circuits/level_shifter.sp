* level shifter
.subckt level_shifter in out outn vdda vddl vss

* input buffer
XMI1P inb in vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum length, sized for a few-ns edge at 1.08 V
XMI1N inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ half the PMOS width for a mid-rail threshold
XMI2P inp inb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ same as the first inverter
XMI2N inp inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ same as the first inverter

* pull-downs
XMN1 outn inp vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, to overpower the PMOS with 1.08 V of gate drive at ss, -40 C
XMN2 out inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, to overpower the PMOS with 1.08 V of gate drive at ss, -40 C

* cross-coupled loads
XMP1 outn out vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V
XMP2 out outn vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V

* keepers
* Hold the low output low through a fast step of vdda while vddl is absent and
* both pull-downs are off. The off PMOS couples about three quarters of the step into it.
XMK1 outn out vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 $ small, its gate falls to 0 V before the PMOS must pull up
XMK2 out outn vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 $ small, its gate falls to 0 V before the PMOS must pull up
.ends level_shifter
