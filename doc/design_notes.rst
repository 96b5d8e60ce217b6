Design notes
============

Each entry is a failure met while designing originbias, with its cause and
the fix that the design now carries.

Every figure in these notes comes from the schematic, with estimated wire
loads, in ngspice runs of the bench that the note names. No layout or model
exists yet. A "local run" is a run on this machine outside CI, either of the
bench deck alone or of ``signoff run``.

Supply multiplexer
------------------

Well droop without an assist
   The first cut was the plain well pair of the reference paper. With nearly
   equal sources both well devices are off, and gmin and junction leakage
   pulled vwell 650 to 740 mV below the higher source in the DC sweep. A
   co-rising pair of sources bridged 150 to 320 uA through the deselected pass
   device. A well assist was added: a common-gate comparator with about 20 mV
   of hysteresis that compares vs1 and vs2 at their own potentials and drives
   two switches beside M5 and M6. The cross-coupled pair stays.

Make before break at sel edges
   In the plain cross-coupled shifter the falling gate leads, so the new pass
   device turned on before the old one turned off. Each pass gate is now driven
   by a three-input NAND on vwell whose inputs are its shifter node, the other
   pass gate and a vddl detector, so a gate can only fall once the other gate
   is high. The gap is 0.5 to 1.1 ns.

Random shifter state without vddl
   With vddl at 0 V both pull-downs are off and the shifter latch kept its
   power-up state, so a pass device could conduct. A small latch on vwell now
   detects vddl. vddl sets it, capacitive coupling clears it at power-up, and
   its output forces both pass gates high through the NANDs. A loss of vddl
   after it was present is not detected, so the last selected pass device then
   stays on.

Assist bias starved during the ramp
   The first assist bias came from vddl, and the well lagged 0.4 V with vddl
   absent. A second version used a PMOS chain that had to charge its own gates
   while the sources rose, so the assist picked the lower source and the well
   drooped 176 mV. The bias is now an hv NMOS chain with its gates on vwell,
   about 70 nA at 3 V, and the assist decides correctly from about 1.5 V.

DC sweeps that started from a transient
   A ``dc`` sweep run after a ``tran`` in the same deck started from the stored
   transient state and showed the well above both sources. Sweeps that began
   at equal sources found the comparator's metastable point. The well bench
   now resets before its sweeps, gives every source a DC value and starts
   each sweep from the end far from the other source.

Well assist on the wrong source during an unequal ramp
   With vs1 on a 10 us ramp and vs2 on 100 us, 77 pC flowed back into vs2
   between 3.2 and 5.4 us at the typical corner, 68 uA at the peak (ramp
   bench, order 1). A local run that saved the multiplexer's nodes showed
   the assist's decision, higher1 low and higher2 high, naming vs2 while
   vs1 was at 1.0 to 1.6 V and vs2 at 0.1 V. The assist switch beside vs2
   then tied the well to vs2, and vwell fell 0.2 V below vs1. The assist's
   comparator draws its bias from vwell, and near 1 V it has too little to
   decide. The fix is not made yet. The case is on the pending list as
   ramp_backflow, and a row will judge it once the assist waits for its
   bias.

Reference and trim DAC
----------------------

Start-up latch woke in the wrong state
   After the supply ramp the start-up latch's sense and release nodes both
   sat at 0 V with no current flowing, because gate and junction capacitance
   pulled release up with vdda. Capacitors of 0.1 pF from sense to vdda and
   0.2 pF from release to vss, and a leaker that makes the off state the DC
   state, fixed it.

Late start at the fast corner
   Only pbias was pulled down at start-up, so pcasc stayed at vdda and the
   cascodes stayed off until vdda reached about 2.5 V. A second injector on
   pcasc now starts the core near 1.7 V.

Hidden zero-current state
   With M1's gate taken from the drain of its cascode, ngate could stay
   charged with no current and hold the start-up latch in its running state.
   M1 is now a plain diode and the NMOS cascode bias comes from a stack of M1
   and M2C. Line sensitivity fell from 0.12 to 0.04 %/V.

Trim logic
----------

Flip-flops racing a slow clock edge
   In the first transistor-level run of ``trim_sar`` the counter skipped
   values. The bench's clock reached the 21 flip-flops with a 2 ns edge, and
   data launched early in that edge reached the next flip-flop before it had
   closed. The gate-level netlist passed the same sequence in Icarus. The top
   level now buffers the clock pin with a kit buffer before the logic and the
   latch, which gives the flip-flops a sharp edge whatever the pin's edge is.

Logic at transistor level is slow
   About 1,000 PSP transistors of standard cells take 2 to 3 CPU seconds for
   each microsecond of a run with a running clock. The system benches
   therefore stop the calibration clock a few cycles after done, as the
   radio may, so that the supply changeover and the crossing sweep run with
   static logic.

Two ports on one net
   Synthesis found that round and done always carry the same value and left
   both ports on one net. The SPICE subcircuit then named only one of them,
   so the other floated in the system bench. The synthesis script now
   buffers every port that shares a net with another, and the netlist
   converter refuses a netlist in which two ports share a net.

The kit's flip-flops stop ngspice
   Every whole-IP run with ``trim_sar`` as kit cells stopped with "timestep
   too small" at a clock or reset edge, a few microseconds into the run. A
   20-stage shift register of sg13g2_dfrbpq_1 shows the same stop, and so do
   the other flip-flops of the library. A copy of the PSP103 source, compiled
   here with a probe for diagnosis, showed the cause. The model has no
   voltage limiting, so a Newton step at a fast edge can carry a node to
   thousands of volts. Past about 1e6 V the junction model takes the square
   root of a negative number and returns NaN. ngspice then retries the
   shorter step from the diverged iterate rather than from the last accepted
   point, so every retry fails. No tolerance, integration method, gmin,
   rshunt, cshunt, step limit or solver setting made the logic run
   reliably. The whole-IP benches now run the trim logic as its RTL in
   Icarus through d_cosim (``benches/logic_cosim.inc``), and kit buffers
   drive the analog blocks from it. The transistor-level run stays in the
   configuration as the row function_cells_tt, on the pending list.

The same stop in the analog blocks
   With the logic co-simulated, the whole-IP runs still stopped at times,
   in two places. Probe runs with the PSP103 copy named the first diverging
   devices. While the sources and vddl ramp, the multiplexer's loops run in
   weak inversion, and with steps of 0.2 us a Newton step carried their
   nodes to tens of volts. At the clock edges the comparator's output latch
   and the level shifters regenerate in tens of picoseconds, while ngspice
   took much longer steps. A Newton step then crossed a point where the
   regenerative gain cancels the capacitive term, and the next iterate was
   hundreds of volts away. The whole-IP benches now run at reltol 1e-4 with
   the step capped at 20 ns. The strongarm's output latch is 0.5 um long,
   and its outputs and the latch outputs carry 10 fF, so that they
   regenerate in nanoseconds, which the time step resolves. The decision
   slot is 1.5 us, so the slower output latch costs nothing. Eight runs
   that had stopped (system at slow, five mismatch samples, a crossing run
   and the search changeover run) all completed with the tolerance and the
   step cap in local runs, and so did the slow runs that still stopped at a
   latch decision once the output latch was longer. The step cap alone,
   the loads alone, a 50 ns cap, reltol 2e-4, chgtol 1e-16, rshunt and a
   shorter bias chain each moved the stops rather than removing them. The
   tighter tolerance costs run time, so the benches use the KLU solver and
   the system bench ends 10 us after its changeover.

A slow regenerative pair that lost the decision
   Making the strongarm's regenerative pair 1 um long, to slow it for the
   same reason, broke the comparator bench at typical and one more corner.
   With the slow pair, the input pair discharged both internal nodes to
   ground before regeneration began, so the input's sign was lost and the
   latch resolved the wrong way. The pair went back to 0.13 um, and only
   the output latch is longer.

Co-simulated reset never seen
   The RTL's asynchronous reset acts on a falling edge, and the reset pin is
   already low when a run begins. At the fast corner, where start comes
   before the first clock edge, the search never began. The co-simulation
   wrapper now presents one falling reset edge at 1 ns, as the flip-flops'
   level-sensitive reset would see at power-up.

Time reversal in the co-simulation
   With a 1 ps time precision the Icarus shim reported "time reversal" when
   ngspice rejected a step a few picoseconds after a logic event. A 1 ns
   precision keeps the logic's time behind ngspice's, and the clock period
   of 1 us needs no finer step.

Clock running before vddl
   The first co-simulated runs clocked the latch while vddl was still
   ramping, and undefined logic outputs reached the shifters. The benches now
   start the clock at 6.5 us, once vddl and reset are settled, as the radio's
   oscillator does.

Changeover
----------

Wide changeover at the slow corner
   Moving sel between 3.6 V and 2.2 V and back moved the outputs by 7.5% at
   the slow corner and 5.5% at typical, against the 5% limit (system bench,
   row changeover_wide). The excursion was not the 2 us fan-out filter
   passing a fast spike. It peaked 1.5 us after the step and took 8 us to
   recover, and a probe run showed why. The gate charge of the PMOS units
   on pbias and pcasc pulled both gates away from vdda by 40 mV and 90 mV
   at the step, and the reference loop restored them only over
   microseconds. The bypass capacitors from pbias and pcasc to vdda grew
   from 1.35 pF to 7.35 pF each. This cuts the pull to 19 mV and 26 mV.
   The typical run now moves 3.9% and the fast run 3.2%, but the slow run
   still moves 5.07% (local sign-off run). Three attempts are recorded.

   1. Bypass capacitors of 7.35 pF, kept: 7.5% to 5.07% at the slow corner.
   2. A four times longer fan-out filter, dropped: the calibrated error
      rose to 4.4%, as the filter had not settled when the calibration
      window opened.
   3. Bypass capacitors of 10.8 pF, dropped: 4.99% at the slow corner, but
      the reference's start from zero took 18.9 us of its 20 us at the slow
      corner, and the start-up 16.1 us.

   The rest of the excursion is the slow recovery of pcasc and of the
   fan-out's cascode bias. The row stays on the pending list with its
   figure.
