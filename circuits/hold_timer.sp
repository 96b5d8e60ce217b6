* changeover hold timer
.subckt hold_timer sel vddl vdda vss sel_late track

* input buffer
XIN1P selb sel vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIN1N selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIN2P selbuf selb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIN2N selbuf selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* sel delay
* 100 kOhm and 0.86 pF, so that sel_late crosses 54 to 83 ns after sel and the hold
* switch is open 36 to 62 ns before it
XRD selbuf delayed vss rppd w=0.5u l=192u b=0
XCD delayed vss cap_cmim w=24u l=24u
XDL1P delayedb delayed vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XDL1N delayedb delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* twice the input buffer, to drive the multiplexer's select input
XDL2P sel_late delayedb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XDL2N sel_late delayedb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* edge detector
* high from each edge of sel until sel_late follows, and for as long as a short pulse lasts
XXP1 edge selb xpa vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XXP2 xpa sel_late vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XXP3 edge selbuf xpb vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XXP4 xpb delayedb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XXN1 edge selbuf xna vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XXN2 xna sel_late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XXN3 edge selb xnb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XXN4 xnb delayedb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* pulse stretcher
* Stretch every edge pulse by 70 to 110 ns, so that a pulse of sel shorter than the
* delay still empties the timing capacitor. The weak pull-up sets the stretch.
XSN stretch edge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XSP stretch vss vddl vddl sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XCS stretch vss cap_cmim w=7u l=7u
XSIP reset stretch vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSIN reset stretch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* timing capacitor
* 1.2 MOhm and 8 pF from vddl, which stays put through a changeover. The threshold below
* crosses at about 0.42 vddl, 0.55 RC, and the rppd and cmim corners give 4.2 to 6.7 us,
* twice the 2 us over which the reference recovers from a 1.4 V step.
XRT vddl timing vss rppd w=0.5u l=2300u b=0
* Split the 8 pF between vss and vddl, so that the timing node comes up at 0.6 vddl with vddl
* and the hold starts released. A release during power-up flipped the level shifter at an
* instant that no source edge marks, and ngspice stopped there.
XCT timing vss cap_cmim w=44u l=44u
XCC vddl timing cap_cmim w=57u l=57u
* empties 8 pF in about 20 ns at the slow corner
XMR timing reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* threshold
* long and narrow, so that the slow ramp of the timing node draws little crowbar current
XTH1P expired1 timing vddl vddl sg13_lv_pmos w=0.6u l=2u ng=1 m=1
XTH1N expired1 timing vss vss sg13_lv_nmos w=0.3u l=2u ng=1 m=1
XTH2P expired2 expired1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XTH2N expired2 expired1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XTH3P running expired2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XTH3N running expired2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* track in the vddl domain
* Hold from the reset pulse on, so that the hold does not wait for the capacitor to empty.
XNRP1 nora running vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNRP2 track_vddl reset nora vddl sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XNRN1 track_vddl running vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XNRN2 track_vddl reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* level shift to vdda
* A plain cross-coupled shifter without the code shifters' keepers, because the hold releases
* at an instant that no source edge marks, and ngspice stopped at the keepers' faster snap.
XLI1P track_vddlb track_vddl vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLI1N track_vddlb track_vddl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLN1 trackn track_vddl vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, to overpower the PMOS with 1.08 V of gate drive at ss, -40 C
XLN2 track track_vddlb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, to overpower the PMOS with 1.08 V of gate drive at ss, -40 C
XLP1 trackn track vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V
XLP2 track trackn vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V

* wire loads
XCP1 timing vss cparasitic c=10f
XCP2 track vss cparasitic c=20f
XCP3 sel_late vss cparasitic c=10f
.ends hold_timer
