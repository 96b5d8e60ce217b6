* supply multiplexer
.subckt supply_mux vs1 vs2 sel vddl vdda vwell vss

* well selection pair
XM5 vwell vs2 vs1 vwell sg13_hv_pmos w=4u l=0.45u ng=1 m=1 $ carries only the well's charge, kept small
XM6 vwell vs1 vs2 vwell sg13_hv_pmos w=4u l=0.45u ng=1 m=1 $ carries only the well's charge, kept small

* pass devices
XM7 vdda gate1 vs1 vwell sg13_hv_pmos w=10u l=0.45u ng=2 m=8 $ 80 um, about 10 mV at 100 uA at the slow corner
XM8 vdda gate2 vs2 vwell sg13_hv_pmos w=10u l=0.45u ng=2 m=8 $ 80 um, about 10 mV at 100 uA at the slow corner

* select inverters on vddl
XMI1P selb sel vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ minimum length, a few-ns edge at 1.08 V
XMI1N selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ half the PMOS width for a mid-rail threshold
XMI2P selp selb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ same as the first inverter
XMI2N selp selb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 $ same as the first inverter

* cross-coupled shifter on vwell, want2 high selects vs2
XM1 want2 selb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, wins against XM3 with 1.08 V of gate drive at ss, -40 C
XM2 want1 selp vss vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1 $ wide, wins against XM4 with 1.08 V of gate drive at ss, -40 C
XM3 want2 want1 vwell vwell sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V
XM4 want1 want2 vwell vwell sg13_hv_pmos w=0.3u l=2u ng=1 m=1 $ narrow and long, weak against the pull-down at 3.6 V

* Drive each pass gate low only once the other gate is high, so the
* pass devices break before they make, and hold both high without vddl.
XMD1PA gate1 want1 vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD1PB gate1 gate2 vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD1PC gate1 good vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD1NA gate1 want1 d1a vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series
XMD1NB d1a late2 d1b vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series
XMD1NC d1b good vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series
XMD2PA gate2 want2 vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD2PB gate2 gate1 vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD2PC gate2 good vwell vwell sg13_hv_pmos w=2u l=0.45u ng=1 m=1 $ drives the 80 um pass gate in about 1 ns
XMD2NA gate2 want2 d2a vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series
XMD2NB d2a late1 d2b vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series
XMD2NC d2b good vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ twice the PMOS, three in series

* Delay each gate's rise on its way to the other gate's pull-down, so that
* the other pass device makes a few ns after this one breaks at any corner.
XMB1P high1n gate1 vwell vwell sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ strong, puts the threshold near the top
XMB1N high1n gate1 vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 $ weak, puts the threshold near the top
XMB2P late1 high1n vwell vwell sg13_hv_pmos w=0.3u l=4u ng=1 m=1 $ weak, a slow rise delays the make
XMB2N late1 high1n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ strong, a fast fall releases the pull-down at once
XMB3P high2n gate2 vwell vwell sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ strong, puts the threshold near the top
XMB3N high2n gate2 vss vss sg13_hv_nmos w=0.3u l=4u ng=1 m=1 $ weak, puts the threshold near the top
XMB4P late2 high2n vwell vwell sg13_hv_pmos w=0.3u l=4u ng=1 m=1 $ weak, a slow rise delays the make
XMB4N late2 high2n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ strong, a fast fall releases the pull-down at once

* vddl detector, a level detector
* The pull-up chain has its gates on vddl, so it is fully on while vddl is
* absent, at any well voltage, and the pull-down wins against it while vddl
* is present. Both pass devices stay off from a well of about 0.25 V.
XMG1A goodn vddl sink1 vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1 $ two in series leak about 0.3 pA at 85 C without vddl
XMG1B sink1 vddl vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1 $ two in series leak about 0.3 pA at 85 C without vddl
XMG2A goodn vddl pull1 vwell sg13_hv_pmos w=0.3u l=50u ng=1 m=1 $ 200 um of chain, at most 92 nA with vddl at 1.08 V and the well at 3.6 V
XMG2B pull1 vddl pull2 vwell sg13_hv_pmos w=0.3u l=50u ng=1 m=1 $ 200 um of chain, at most 92 nA with vddl at 1.08 V and the well at 3.6 V
XMG2C pull2 vddl pull3 vwell sg13_hv_pmos w=0.3u l=50u ng=1 m=1 $ 200 um of chain, at most 92 nA with vddl at 1.08 V and the well at 3.6 V
XMG2D pull3 vddl vwell vwell sg13_hv_pmos w=0.3u l=50u ng=1 m=1 $ 200 um of chain, at most 92 nA with vddl at 1.08 V and the well at 3.6 V
XMG3 good goodn vwell vwell sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1 $ weak, puts the threshold low
XMG4 good goodn vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ strong, good falls once goodn is a threshold up

* Couple goodn to vwell and good to vss so that the detector starts
* without vddl when the sources rise faster than the chain pulls up.
XCG1 vwell goodn cap_cmim w=6u l=6u $ 54 fF, several times the gate load of goodn
XCG2 good vss cap_cmim w=6u l=6u $ 54 fF, several times the coupling of good to vwell

* Bias the well assist from the well itself, so that it also holds the
* well while vddl is absent. The chain sets about 70 nA at 3 V and 16 nA
* at 2.1 V, and each sink takes half of it. Its gates sit on vwell, because gates on vss
* would have to be charged through the chain itself while the sources
* rise and leave the assist without bias for microseconds.
XMAB1 chain1 vwell vwell vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB2 chain2 vwell chain1 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB3 chain3 vwell chain2 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB4 chain4 vwell chain3 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB5 chain5 vwell chain4 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB6 chain6 vwell chain5 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB7 chain7 vwell chain6 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB8 bias vwell chain7 vss sg13_hv_nmos w=0.3u l=50u ng=1 m=1 $ 400 um of chain in all
XMAB9 bias bias vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1 $ mirror master, twice each sink

* Compare the sources at their own potentials through a common-gate pair,
* so that the comparison works with both inputs at the top rail.
XMAC1 sense1 sense1 vs1 vwell sg13_hv_pmos w=1u l=1u ng=1 m=1 $ small gate area so that the shared gate follows a 0.3 V/us ramp
XMAC2 sense2 sense1 vs2 vwell sg13_hv_pmos w=1u l=1u ng=1 m=1 $ matched to XMAC1, about 6 mV of pair offset at one sigma
XMAC3 sense1 bias vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1 $ half the master, about 35 nA at 3 V
XMAC4 sense2 bias vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1 $ half the master, about 35 nA at 3 V

* hysteresis, 0.8 of the sensing device while vs2 is chosen
XMAH1 hyst sense1 vs2 vwell sg13_hv_pmos w=0.8u l=1u ng=1 m=1 $ 0.8 of XMAC2, about 20 mV of hysteresis
XMAH2 sense2 higher1 hyst vwell sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ switch only, short

* decision buffers on vwell, higher2 high while vs2 is the higher source
XMAI1P higher1 sense2 vwell vwell sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 $ small inverter
XMAI1N higher1 sense2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1 $ small inverter
* Put the second inverter's threshold near the top, so that the switch
* beside vs1 makes only once higher1 has broken the switch beside vs2,
* and breaks as soon as higher1 starts to fall.
XMAI2P higher2 higher1 vwell vwell sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ strong, puts the threshold near the top
XMAI2N higher2 higher1 vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1 $ weak, a slow fall delays the make

* Hold the switch beside the lower source off whenever the sources are a
* threshold apart, which is where M5 or M6 carries the well. Below about
* 1.5 V the comparator has too little bias to decide, and its guess must
* not tie the well to a source far below the other.
XMAO1 higher2 vs1 vs2 vwell sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 $ as the buffer's pull-up, wins with the full source difference as drive
XMAO2 higher1 vs2 vs1 vwell sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1 $ as the buffer's pull-up, wins with the full source difference as drive

* assist switches beside M5 and M6
XMAS1 vwell higher2 vs1 vwell sg13_hv_pmos w=4u l=0.45u ng=1 m=1 $ holds the well within a few mV at microamps of well current
XMAS2 vwell higher1 vs2 vwell sg13_hv_pmos w=4u l=0.45u ng=1 m=1 $ holds the well within a few mV at microamps of well current

* decoupling
XCW vwell vss cap_cmim w=25u l=25u $ 0.94 pF, keeps the well within tens of mV while the gate drivers switch
XCD1 vdda vss cap_cmim w=30u l=30u $ 1.35 pF, with XCD2 it holds vdda through the break before make
XCD2 vdda vss cap_cmim w=30u l=30u $ 1.35 pF, with XCD1 it holds vdda through the break before make
.ends supply_mux
