* cascoded beta multiplier reference
.subckt reference vdda pbias pcasc vss

* Branch current 1.35 uA at tt, 1.19 uA at slow (-40 C) and 1.56 uA at fast (85 C),
* with about 4 uA drawn in all at tt by the two branches and the two cascode bias
* branches. M1 runs at gm/Id 23 /V, 83% of its weak-inversion value (inversion
* coefficient about 0.25), and each M2 copy at 28 /V (about 0.03), so the current
* follows the thermal voltage over the degeneration's resistance.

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

* degeneration, 32 segments of rsil in series, 6390 squares and 64 contact heads
* rsil rises 3100 ppm/K, about as fast as the thermal voltage across it, so the
* branch current falls only about 250 ppm/K from -40 to 85 C, where rppd would rise 3000.
XR1 degen r1 vss rsil w=0.5u l=101.8u b=0 $ 45.3 kOhm in all sets 1.35 uA at tt
XR2 r1 r2 vss rsil w=0.5u l=101.8u b=0
XR3 r2 r3 vss rsil w=0.5u l=101.8u b=0
XR4 r3 r4 vss rsil w=0.5u l=101.8u b=0
XR5 r4 r5 vss rsil w=0.5u l=101.8u b=0
XR6 r5 r6 vss rsil w=0.5u l=101.8u b=0
XR7 r6 r7 vss rsil w=0.5u l=101.8u b=0
XR8 r7 r8 vss rsil w=0.5u l=101.8u b=0
XR9 r8 r9 vss rsil w=0.5u l=101.8u b=0
XR10 r9 r10 vss rsil w=0.5u l=101.8u b=0
XR11 r10 r11 vss rsil w=0.5u l=101.8u b=0
XR12 r11 r12 vss rsil w=0.5u l=101.8u b=0
XR13 r12 r13 vss rsil w=0.5u l=101.8u b=0
XR14 r13 r14 vss rsil w=0.5u l=101.8u b=0
XR15 r14 r15 vss rsil w=0.5u l=101.8u b=0
XR16 r15 r16 vss rsil w=0.5u l=101.8u b=0
XR17 r16 r17 vss rsil w=0.5u l=101.8u b=0
XR18 r17 r18 vss rsil w=0.5u l=101.8u b=0
XR19 r18 r19 vss rsil w=0.5u l=101.8u b=0
XR20 r19 r20 vss rsil w=0.5u l=101.8u b=0
XR21 r20 r21 vss rsil w=0.5u l=101.8u b=0
XR22 r21 r22 vss rsil w=0.5u l=101.8u b=0
XR23 r22 r23 vss rsil w=0.5u l=101.8u b=0
XR24 r23 r24 vss rsil w=0.5u l=101.8u b=0
XR25 r24 r25 vss rsil w=0.5u l=101.8u b=0
XR26 r25 r26 vss rsil w=0.5u l=101.8u b=0
XR27 r26 r27 vss rsil w=0.5u l=101.8u b=0
XR28 r27 r28 vss rsil w=0.5u l=101.8u b=0
XR29 r28 r29 vss rsil w=0.5u l=101.8u b=0
XR30 r29 r30 vss rsil w=0.5u l=101.8u b=0
XR31 r30 r31 vss rsil w=0.5u l=101.8u b=0
XR32 r31 vss vss rsil w=0.5u l=101.8u b=0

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
