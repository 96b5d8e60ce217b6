* cascoded fan-out mirror with a held gate
.subckt fanout vdda itrim pbias pcasc cal_en cal_enn track iout0 iout1 iout2 iout3 iout4 iout5 ical vss

* cascode gate bias
* Mirror about 3 uA from pbias without a cascode, because a pcasc cascode leaves no headroom above vcasn at 2.15 V.
XMBP vcasn pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=3
* sets the leg drains near 0.3 V, one saturation voltage plus margin
XMBN vcasn vcasn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1

* master diode
* Thick oxide, because a thin-oxide gate leaks about 3.5 pA/um2 at ff and 85 C into the held gate.
* The copy path's mismatch, one sigma of dI/I = gm/Id * sqrt(2) * A / sqrt(W L) a mirror pair:
* hv NMOS pair 30 x 12 um, 7.0 mV um / 19.0 um = 0.37 mV a device, gm/Id 6.3, 6.9 and 5.8 at 10 uA
* (tt, slow, fast): 0.33%, 0.36%, 0.30%. PMOS copy pair 36 x 9 um, 4.5 mV um / 18 um = 0.25 mV,
* gm/Id 4.5, 5.0 and 4.1: 0.16%, 0.18%, 0.14%. Together 0.37%, 0.40% and 0.33%, within 0.45%.
* W = 2.5 L keeps itrim at 0.99 V at the slow corner's 12 uA, below the DAC's 1.05 V.
XMM master itrim vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
* long for a high output resistance at the copy leg's 2.5 V drain, wide for a saturation voltage near 0.15 V
XMMC itrim master_cascode master vss sg13_hv_nmos w=40u l=4u ng=1 m=1

* master cascode gate filter
* Feed the master's cascode from vcasn through 52 kOhm and 1 pF, about 50 ns. When vdda rises 1.4 V,
* the core's itrim wiring kicks itrim up 0.3 V and the master node up 1.2 V for a few ns. With the
* gate on vcasn that kick reached every output cascode and pulled the outputs about 7% low for 2 ns.
XRMC vcasn master_cascode vss rppd w=0.5u l=100u b=0
XCMC master_cascode vss cap_cmim w=26u l=26u

* hold switch
* Open while track is low, so that the legs' gate floats on its capacitance through a changeover,
* bypass closed or not. 1 um wide, about 5 kOhm at the slow corner, which leaves the master pole
* at 165 to 190 ns while calibrating. Its pedestal is 0.07 to 0.08% with the bypass open and up to
* 0.27% with it closed, where the gate's 9 pF takes a larger share of the channel charge.
XHOLD itrim holdgate held vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* hold switch driver
XTI1P trackb track vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XTI1N trackb track vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XTI2P holddrive trackb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XTI2N holddrive trackb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* Slow the switch's gate to about 8 ns with 130 kOhm and 54 fF, so that most of its channel charge
* returns to itrim. The level shifter's edge straight on the gate doubled the pedestal at the fast
* corner. Keep the driver off vcasn, because a pull-down current taken from vcasn kicked the
* outputs 15% low for a nanosecond.
XRH holddrive holdgate vss rppd w=0.5u l=250u b=0
XCH holdgate vss cap_cmim w=6u l=6u

* gate filter
* 213 kOhm with about 8.5 pF of leg gates gives 1.7 to 2.0 us
XRF held gate vss rppd w=0.5u l=410u b=0
* bypass while calibrating, 2 um wide for the master pole
XMSW held bypass gate vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1

* bypass gate
* Close the bypass at once but open it slowly after calibration. The seventh leg's drain falls
* 0.36 V when its switch opens, and through the leg's gate capacitance that pulls the gate node
* 12 mV low for 10 us unless the master still holds the node.
XBU bypass cal_enn vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XBD1 bypass cal_enn bypassmid vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* A ten times longer copy of the cascode bias diode lets the gate fall at 0.4 to 0.9 V/us,
* so the bypass opens 3 to 6 us after cal_en falls. A faster fall injects more of the
* switch's charge, and at the fast corner 0.9 us left the outputs 0.12% lower.
XBD2 bypasslow bypassbias vss vss sg13_hv_nmos w=1u l=40u ng=1 m=1
* Take that device's gate from vcasn through 260 kOhm, so that the freeze switch's kick
* reaches vcasn and the output cascodes over about 50 ns rather than at once.
XRBB vcasn bypassbias vss rppd w=0.5u l=500u b=0
* Freeze the bypass gate while the hold is engaged. A bypass that opened inside a hold left
* its channel charge on the floating gate, 1.0% at the slow corner, and 0.5% when frozen.
XBDH bypassmid track bypasslow vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
* 0.38 pF sets that fall
XCB bypass vss cap_cmim w=16u l=16u

* output legs
* the master's size, for the mismatch figures above
XML0 leg0 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC0 iout0 vcasn leg0 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
XML1 leg1 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC1 iout1 vcasn leg1 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
XML2 leg2 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC2 iout2 vcasn leg2 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
XML3 leg3 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC3 iout3 vcasn leg3 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
XML4 leg4 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC4 iout4 vcasn leg4 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
XML5 leg5 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC5 iout5 vcasn leg5 vss sg13_hv_nmos w=40u l=4u ng=1 m=1

* calibration leg
XML6 leg6 gate vss vss sg13_hv_nmos w=30u l=12u ng=1 m=1
XMC6 copy vcasn leg6 vss sg13_hv_nmos w=40u l=4u ng=1 m=1
* Hold the cascode's drain at the output level with a second cascode, because the PMOS diode
* above it sits near vdda and the first cascode alone leaves 0.2% of ratio error.
XMR6 copytop replica copy vss sg13_hv_nmos w=40u l=4u ng=1 m=1
* series switch, its drop sits above both cascodes and does not reach the leg
XMS6 diode cal_en copytop vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1

* replica bias of the second cascode
* one unit of pbias, about 1 uA, switched off with the copy
XPR1 replicasource pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 m=1
XPR2 replica cal_enn replicasource vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* a tenth of XMR6 at a tenth of its current, so the copy node sits at the lower diode's level
XNR2 replica replica replicamid vss sg13_hv_nmos w=4u l=4u ng=1 m=1
* sets the copy node at 0.60 to 0.71 V over the corners, inside the output range, and leaves
* the second cascode 0.29 V at the slow corner on 2.2 V
XNR1 replicamid replicamid vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1

* PMOS copy into ical
* Cascode the diode and the copy from pcasc, so that both mirror devices see the same
* drain voltage whatever vdda and ical are. The diode takes its gate from its cascode's drain.
* 324 um2 mirror devices for the copy mismatch budget
XPD1 diodemid diode vdda vdda sg13_hv_pmos w=36u l=9u ng=1 m=1
XPD2 diode pcasc diodemid vdda sg13_hv_pmos w=36u l=2u ng=1 m=1
XPC1 copymid diode vdda vdda sg13_hv_pmos w=36u l=9u ng=1 m=1
XPC2 ical pcasc copymid vdda sg13_hv_pmos w=36u l=2u ng=1 m=1
* turn the copy off once calibration is done
XPU diode cal_en vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 m=1

* wire loads
XCP1 itrim vss cparasitic c=20f
XCP2 gate vss cparasitic c=30f
XCP7 held vss cparasitic c=5f
XCP8 track vss cparasitic c=5f
XCP3 vcasn vss cparasitic c=10f
XCP4 diode vss cparasitic c=10f
XCP5 replica vss cparasitic c=5f
XCP6 copy vss cparasitic c=5f
.ends fanout
