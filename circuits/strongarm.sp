* StrongARM latch with SR output
.subckt strongarm vddl clk inp inn comp vss

* clock inverter
* The latch evaluates while clk is low, so its tail and reset devices take the inverted clock.
XPCK clock clk vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XNCK clock clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* tail
XNT tail clock vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* input pair
* 2 um2 a device keeps the latch offset near 4 mV, a third of a millivolt behind the preamp
XN1 left inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XN2 right inn tail vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* regenerative pair
XN3 outleft outright left vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XN4 outright outleft right vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP3 outleft outright vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XP4 outright outleft vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* reset to vddl while clk is high
XPR1 outleft clock vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPR2 outright clock vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPR3 left clock vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XPR4 right clock vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* output latch
* NAND pair, so comp holds while both latch outputs sit high during reset
* 0.5 um long, so that it regenerates in nanoseconds, which ngspice's time
* step resolves (design notes). The decision slot is 1.5 us.
XPA1 comp outleft vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPA2 comp compn vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNA1 comp outleft nandleft vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XNA2 nandleft compn vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XPB1 compn outright vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XPB2 compn comp vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XNB1 compn outright nandright vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XNB2 nandright comp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* wire loads
XCP1 clock vss cparasitic c=5f

* Load the latch outputs and the output latch with 10 fF each, which
* slows their regeneration for the same reason.
XCP2 outleft vss cparasitic c=10f
XCP3 outright vss cparasitic c=10f
XCP4 comp vss cparasitic c=10f
XCP5 compn vss cparasitic c=10f
.ends strongarm
