* cascoded beta multiplier reference
.subckt reference vdda pbias pcasc vss

* Branch current 1.35 uA at tt, 0.97 uA at slow and 1.77 uA at fast, with 4.0 uA drawn in
* all at tt (5.3 uA at fast) by the two branches and the two cascode bias branches.
* M1 runs at gm/Id 23 /V, 83% of its weak-inversion value (inversion coefficient about
* 0.25), and each M2 copy at 28 /V (about 0.03), so the current stays close to PTAT over rppd.

* PMOS mirror, eight units a branch
XM3 top_left pbias vdda vdda sg13_hv_pmos w=1u l=10u m=8       $ same unit as the DAC, 0.168 uA each
XM3C ngate pcasc top_left vdda sg13_hv_pmos w=2u l=2u m=8     $ same cascode unit as the DAC
XM4 top_right pbias vdda vdda sg13_hv_pmos w=1u l=10u m=8      $ same unit as the DAC, 0.168 uA each
XM4C pbias pcasc top_right vdda sg13_hv_pmos w=2u l=2u m=8    $ same cascode unit as the DAC

* NMOS pair, ratio 8
XM1 ngate ngate vss vss sg13_hv_nmos w=40u l=2u ng=4           $ wide for weak inversion, long against DIBL
XM21 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4  $ eight copies of M1, one each for matching
XM22 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM23 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM24 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM25 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM26 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM27 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM28 bottom_right ngate degen vss sg13_hv_nmos w=40u l=2u ng=4
XM2C pbias ncasc bottom_right vss sg13_hv_nmos w=10u l=1u ng=2 m=8   $ weak inversion, holds the M2 drain near ngate

* degeneration, 172 squares in five segments
XR1 degen r12 vss rppd w=1u l=34.3u b=0     $ 44.6 kOhm sets 1.35 uA at tt
XR2 r12 r23 vss rppd w=1u l=34.3u b=0
XR3 r23 r34 vss rppd w=1u l=34.3u b=0
XR4 r34 r45 vss rppd w=1u l=34.3u b=0
XR5 r45 vss vss rppd w=1u l=34.3u b=0

* NMOS cascode bias, M1 plus M2C in a stack
XM7 ncasc pbias vdda vdda sg13_hv_pmos w=1u l=10u m=4          $ four units, 0.67 uA
XM8B ncasc ncasc stack vss sg13_hv_nmos w=10u l=1u ng=2 m=4    $ M2C density, so the M2 drain sits near ngate
XM8A stack stack vss vss sg13_hv_nmos w=20u l=2u ng=2          $ half of M1 at half its current

* PMOS cascode bias
XM9B pcasc ncasc sink vss sg13_hv_nmos w=10u l=1u ng=2 m=4    $ as M8B
XM9A sink ngate vss vss sg13_hv_nmos w=20u l=2u ng=2           $ half of M1, 0.67 uA
XM6 pcasc pcasc vdda vdda sg13_hv_pmos w=1u l=10u               $ one unit at four times its current leaves 0.32 to 0.54 V on the units

* Start the core from a latch that draws no current once running. While the core is off,
* release is low, so sense sits at vdda and MINJ and MINJC pull both PMOS gates down.
* Once M1 carries current, MSD pulls sense low, MRP lifts release and MSU turns off.
XMSU sense release vdda vdda sg13_hv_pmos w=0.5u l=50u          $ weaker than MSD at the running current
XMSD sense ngate vss vss sg13_hv_nmos w=40u l=2u ng=4 m=2       $ twice M1
XMR release sense vss vss sg13_hv_nmos w=1u l=1u               $ holds release low against MRP
XMRP release pbias vdda vdda sg13_hv_pmos w=1u l=10u            $ one unit
XMINJ pbias sense vss vss sg13_hv_nmos w=1u l=5u                $ a few uA at vdda 1.5 V, starts the core near 1.7 V
XMINJC pcasc sense vss vss sg13_hv_nmos w=1u l=5u               $ as MINJ

* Drain release while the core is off, because MRP then leaks it upwards.
XMRD release vss vss vss sg13_hv_nmos w=2u l=0.5u               $ leaks more than MRP, draws pA once running

* Steer the latch during a supply ramp, so that sense follows vdda and release stays low.
XCS sense vdda cap_cmim w=8u l=8u                               $ 0.1 pF
XCR release vss cap_cmim w=12u l=12u                            $ 0.2 pF, above the gate coupling of MSU

* gate biases ride on vdda
* 7.36 pF each against the gate charge of the PMOS units, which holds a
* 1.4 V changeover step to about 20 mV on the gate-source voltage
XCP pbias vdda cap_cmim w=28.6u l=28.6u m=6   $ six of the kit's largest MIM units, 4908 um2
XCC pcasc vdda cap_cmim w=28.6u l=28.6u m=6   $ as XCP
.ends reference
