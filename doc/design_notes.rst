Design notes
============

Each entry is a failure met while designing originbias, with its cause and
the fix that the design now carries.

Every figure in these notes comes from the schematic in ngspice runs of the
bench that the note names, unless the note says that it comes from the
extracted core or from the model. The figures before the core was drawn
include the blocks' estimated wire loads. A "local run" is a run on this
machine outside CI, either of the bench deck alone or of ``signoff sim`` or
``signoff run``.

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
   is high. The gap was 0.5 to 1.1 ns.

Make before break at slow and cold with 3.6 V sources
   At ss, -40 C with the sources at 3.6 V and 2.9 V and vddl at 1.08 V
   (corner slow_high of the corner crossings), the pass devices made before
   they broke by 60 ps (muxramp bench, mux_bbm_order at -0.06 ns). The NAND's
   NMOS on the other gate conducts from about 0.7 V, long before that gate
   turns its pass device off near the top, so the order was a race. That
   input now comes through two inverters on vwell. The first has its
   threshold near the top of the swing, and the second rises slowly, so the
   pull-down waits until the other pass device is off and a few ns more. The
   fall of the input is fast, so the other edge is not delayed. The shortest
   gap is now 1.69 ns at slow_high and 2.54 to 2.61 ns at tt, slow and fast,
   and the longest 3.6 ns at fast_low, against 20 ns (muxramp bench, local
   runs).

Random shifter state without vddl
   With vddl at 0 V both pull-downs are off and the shifter latch kept its
   power-up state, so a pass device could conduct. A small latch on vwell
   then detected vddl. vddl set it and capacitive coupling cleared it at
   power-up, so a loss of vddl after it had been present was not detected.
   With vddl removed after power-up a pass device stayed on at every
   corner, 36 uA at tt, 49 uA at slow and 30 uA at fast into a vdd/30 uA
   load 10 us later (muxpower bench, local runs of the same deck with the
   latch), and at fast a 10 ms ramp without vddl passed 18.2 uA.

   The detector is now a level detector. A chain of four long PMOS (0.3 by
   50 um each) with their gates on vddl pulls goodn up to the well whenever
   vddl is absent, at any well voltage, and two series NMOS on vddl pull it
   down when vddl is present. The chain draws 32 to 58 nA in the quiescent
   case and at most 92 nA with vddl at 1.08 V and the well at 3.6 V. vdda
   falls below 0.5 V within 1.85, 2.52 and 1.73 us of vddl falling in
   100 ns at tt, slow and fast, and with vddl falling over 1 ms the
   detector trips at 0.62 to 0.70 V (local runs). The rows mux_off_lost and
   mux_off_slow_ramp read 7.5e-5 uA and 0.005 uA at tt (muxpower bench,
   ``signoff sim``, local runs). At the slow corner the 10 ms ramp stops in
   ngspice at 2.95 ms, where the starved assist oscillates (see "Back-flow
   in every power-up order"), with vdda below 5 mV up to the stop. The
   four PMOS stand in two new rows of the well, which grew to 5621 um2 with
   366 um of edge, and ``circuits/mux_well.sp`` carries the new junction
   (is = 1.3e-15 A, cjo = 745 fF). One row of four gave 5839 um2 and a
   place above XM8 5941 um2.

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
   decide. The slow corner showed 116 uA and the fast corner 30 uA in the
   same order.

   A small PMOS beside each assist buffer now holds the switch beside the
   lower source off whenever the sources are a threshold apart. Its gate
   sits on the higher source and its source on the lower, so it needs no
   bias and wins against the buffer with the whole source difference as
   drive. Within a threshold of each other a wrong guess costs little,
   because the well's junctions then pass little current. In order 1 the
   current into either source is now 0.13 uA at typical, 0.09 uA at slow
   and 0.24 uA at fast. No run of the ramp bench exceeds 1.10 uA, which
   the typical corner reaches with both sources on 10 us ramps, as before
   the change (local runs, rows ramp_backflow and unequal_ramps_backflow).

Back-flow in every power-up order
   The muxpower bench powers the multiplexer alone up in every order that
   the ranges allow, each source at 2.2 or 3.6 V on 10 or 100 us ramps,
   together, one after the other in both orders and one alone, with vddl
   present, sel on the higher source and the IP's load on vdda. Up to
   11.4 uA at tt, 38.2 uA at slow and 11.6 uA at fast flow into the lower
   source, against 2 uA, and some runs stop in ngspice on the well's
   junction (``signoff sim``, local runs). The latch detector gave the same
   figures within 0.3 uA, so the cause is the well assist. With both
   sources on 10 us ramps to 3.6 and 2.2 V, the comparator has too little
   bias to decide at 1.6 V, its switch beside vs2 conducts, and the well,
   fed from vs1, drains into vs2 (10.7 uA at tt). XMAO2 sees only 0.64 V of
   drive there and loses to the buffer. Where one source overtakes the
   other, the assist's switches break before they make in one direction
   only, and for about 2 ns both conduct. Once both sources are up the
   current into the lower source is 0.005 nA at tt and 0.8 nA at fast
   against 10 nA, and a source that rises alone sends at most 0.12 uA
   back. Three attempts are recorded (local runs).

   1. XMAO1 and XMAO2 four times wider: the co-rising case fell from 10.4
      to 2.03 uA at tt, 37.6 to 7.43 uA at slow and 3.66 to 0.79 uA at
      fast, and the crossing cases did not move. The well bench's droop at
      slow rose from 15.3 to 79.8 mV, and more slow runs stopped. Dropped.
   2. A buffer on the gate of the switch beside vs2 that breaks fast and
      makes slowly: 93.0 uA at slow and 80.3 uA at fast, because the late
      make leaves the well 0.5 V behind the rising source and the
      deselected pass device then conducts from vdda. Dropped.
   3. The first attempt with twice the well capacitor: the slow crossing
      cases fell to 1.17 uA, but the fast crossing stayed at 10.9 uA and
      the co-rising case rose to 4.28 uA. Dropped.

   The row mux_backflow stays on the pending list. A fix needs a
   break-before-make of the two assist switches in both directions and an
   assist that waits for its own bias, which the hold-offs of "Assist held
   until its bias is ready" did not reach with robust dc operating points. The whole-IP ramp bench's
   back-flow rows, whose sources rise on the ramps of the specification's
   ramp row, stay met (1.41 and 1.27 uA at tt on the extracted core, local
   run).

Back-flow into vs2 on the drawn core
   With the extracted core in the ramp bench, both sources rising together
   on 10 us ramps drove 5.10 uA into vs2 at tt and 3.87 uA at fast, where
   the schematic gave 1.08 uA (``signoff sim`` of the ramp bench, local
   runs, 5.12 uA at tt with reltol 1e-4). A run of the same case that saved
   the multiplexer's nodes showed the cause. At 7.49 us, with vs1 at
   2.25 V and vs2 at 2.17 V, the assist's decision moved to vs1. higher2
   fell and turned the switch beside vs1 on while higher1 was still at
   about 1.15 V, so the switch beside vs2 still conducted, and for about
   20 ns the well, now pulled up to vs1, drove current through it into
   vs2. The second inverter of the decision had its threshold below
   mid-rail, so it made the new switch before the old one had broken.
   Three attempts are recorded.

   1. A second inverter with a 2 um PMOS and a 0.3 by 4 um NMOS, dropped:
      0.70 uA at tt, 0.74 uA at fast and 0.17 uA at slow, but the well
      bench's droop at the slow corner rose from 15.2 to 131.6 mV (sel on
      vs2 at 3.3 V), as the band in which neither switch conducts widened.
   2. The tracks of higher1 and higher2, side by side in the layout with
      26.8 fF between them, moved apart to 1.3 fF, with the first
      inverter, dropped: 6.97 uA at tt.
   3. A second inverter with a 1 um PMOS and a 0.3 by 2 um NMOS, kept:
      1.61 uA at tt, 1.44 uA at fast and 0.17 uA at slow, and the well
      bench unchanged at 24.6, 15.2 and 28.0 mV, with every row of the
      muxramp bench as before (local runs of the ramp, well and muxramp
      benches at the three corners).

Assist held until its bias is ready
   Three attempts and three later rounds of attempts tried to keep the
   assist switches off until the assist's bias is established. Each was
   judged by the well bench and by local decks of the multiplexer alone
   with 100 kOhm and 10 pF on vdda, with both sources on 10 us ramps, both
   on 100 us, and 10 against 100 us in both orders. With the present
   multiplexer that deck gives at most 0.50 uA into either source at tt,
   0.14 uA at slow and 0.29 uA at fast (local runs).

   Whenever the sources rise together, a wait for the bias leaves the well
   0.35 to 0.45 V low on its junctions. A hold-off that lets the pass
   devices work through that wait fails on the deselected pass device,
   which then conducts from vdda into the lower source. Starved assist
   buffers let 5.4 uA into vs2 at tt, a latched ready detector 34.1 uA, and
   ideal gates that held the switches off until the well passed 1.4 V let
   7.7, 12.0 and 16.3 uA at tt, slow and fast. A hold-off that also holds
   the pass devices off fails on the catch-up instead. When the assist
   switch made, the well stepped up about 0.36 V and coupled 5.71 uA into
   vs2 at tt, and when the held pass device turned on, vdda stepped up 0.8
   to 1.2 V and up to 6.6 uA flowed back into the higher source.

   The versions that kept the back-flow low failed the well bench. Clamps
   that pulled the deselected pass gate up while the assist was undecided
   kept the back-flow at 0.54 uA or less, but the well bench's dc operating
   points failed, and ngspice's fallback left the well 88 to 197 mV low. A
   hold-off built in transistors, with a nanoampere reference on the well,
   a ready signal, slowly made assist switches and pass devices held until
   vdda stood near the well, kept the back-flow at 0.79 uA or less and met
   every row of the muxramp bench, but the well bench's dc operating points
   failed at tt and slow. Every way to a robust operating point tried on it
   (other ready signals and start-ups, node sets, resets, more gmin or
   source steps) still failed at one corner or more, and which sweep failed
   changed with small changes of size. The added logic as a whole leaves
   the operating point ill-conditioned.

   The assist cannot take its bias from vddl alone either. With both assist
   switches held off for good, the muxramp bench at fast gave 3.96 uA into
   the load with vddl absent, against 0.1 uA in the row mux_off. The design
   therefore keeps the assist as it is. It acts from a well of about 0.7 V,
   before its bias is established, and the source-difference switches
   beside its buffers keep its guess from tying the well to a source far
   below the other, which keeps the back-flow rows met.

Well sweeps that fell back to a transient operating point
   After the assist change, the well bench at the crossing corner slow_bcs
   (ss, -40 C, bcs passives) reported 268.6 mV. The operating point at the
   start of one sweep failed its gmin and source stepping, ngspice fell back
   to a transient operating point, and the assist and the well stayed
   between states for every later sweep. The bench now allows 1000 Newton
   iterations for each operating point (itl1), where the default is 100.
   The same deck then reports 15.2 mV (local run).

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

Reference current against temperature
   With the degeneration on rppd, the calibrated outputs rose 3044 ppm/C
   from -40 to 85 C at tt and 3049 ppm/C at slow, against 1000 ppm/C in the
   stretch row drift (model bench, CI run of the earlier reference). M1 runs
   near weak inversion, so the branch current is about n Vt ln 8 over the
   degeneration's resistance. The thermal voltage rises 3300 ppm/K at 27 C
   and rppd only 170 ppm/K, so the current followed the thermal voltage.
   The degeneration is now 32 segments of rsil in series, whose 3100 ppm/K
   cancels nearly all of the thermal voltage's rise. rsil has 7 ohm/sq
   against 260, so the same 45 kOhm takes 6390 squares, in one row of
   101.8 um segments, and the core grew by 86 um in height, to 247 by
   986 um (``make layout``). A resistor of two materials was not needed,
   since rsil alone leaves the current falling slowly.

   In local runs of the reference alone (operating points at each corner's
   process and passives), the branch current at -40, 27 and 85 C is 1.376,
   1.345 and 1.334 uA at tt, 1.193, 1.171 and 1.163 uA at ss with wcs
   passives, and 1.625, 1.580 and 1.563 uA at ff with bcs passives, where
   rppd gave 1.072, 1.346 and 1.581 uA at tt. The model bench on the
   extracted core (``signoff sim`` of the bench model at the three corners,
   local run) gives a temperature slope at mid-scale of -232, -188 and
   -277 ppm/C and a drift of 232, 191 and 273 ppm/C at tt, slow and fast.
   The untrimmed corners also close in, since the slow corner sits at
   -40 C and the fast one at 85 C. Mid-scale is 11.538, 10.222 and
   13.463 uA, where it was 11.543, 8.294 and 15.212 uA, and the search ends
   on codes 22, 30 and 13 instead of 22, 45 and 7.

A code boundary at tt
   The first rsil degeneration had segments of 101 um, and its 1% lower
   resistance raised mid-scale at tt from 11.543 to 11.637 uA. The
   transistors then ended their search on code 22 at 10.108 uA and the
   model on code 21 at 9.940 uA, so model.error_pct was 1.66% against
   1.5% in the row model_agreement (model bench at tt, local run). 10 uA
   then lay near the boundary between codes 21 and 22, where the search on
   transistors and the model's search, whose comparator has no offset and
   whose outputs settle at once, can decide differently, and one code is
   1.46%. Segments of 101.8 um restore the former branch current, and the
   same run gives code 22 on both and 0.012%. The row stays sensitive to
   where 10 uA falls between two codes at each corner, since the model
   carries no term for the search's own error.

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

Runs that still stopped under the 20 ns cap
   With the 20 ns step cap, three of the eight typical mismatch samples of
   the system bench (2, 3 and 5) still stopped, each at a falling clock edge
   where the latch decides, and the log named the well's junction on vwell.
   With that junction taken out, sample 3 stopped at the same instant and
   named the vertical pnp instead, so the junctions only reported where the
   step failed. The same samples stopped under gear with and without KLU,
   under trap and under gear with maxord=2. With the cap at 10 ns, all eight
   typical samples and the three project cases completed in a local run of
   the system bench at tt, and the three slow ramp runs that had stopped at
   14.0 us completed too. The whole-IP options then sat once in
   ``benches/harness.inc`` (gear, reltol 1e-4, KLU and a 10 ns cap), and
   each deck now sets its own reltol (see "Run time of the whole-IP
   benches"). The
   cap costs run time, which the system bench recovers by ending soon after
   its changeover. A 12-run system bench at tt took about 137 CPU seconds a
   run on one thread (local run).

Runs that stopped at the slow corner's falling clock edges
   With the search's longer slots and the new multiplexer merged, a local
   run of the system bench put five of the eight slow mismatch samples to a
   stop (samples 2, 3, 4, 7 and 8, at 15.0, 57.0, 54.0, 56.0 and 58.0 us),
   and crossing and ramp runs at the slow corner stopped too. Every stop
   came 2.0 ns into a falling edge of the clock pin, the latch's decision
   edge, and every log named the well's junction in the multiplexer. The
   junction only reports a Newton iteration that had already run away
   elsewhere. Its convergence test fails once vwell moves by more than a
   volt between two iterations. The accepted steps before each stop grew
   from 50 ps to about 1 ns while the pin fell, so that the clock buffer
   switched inside a single step. Four attempts are recorded, each on the
   runs that had stopped. A 5 ns edge in place of 2 ns let the one slow
   sample that had stopped on the earlier netlist complete, but the merged
   netlist then stopped in the five samples above. itl4=100 and trtol=1
   stopped at the same instants to the picosecond. 20 fF on the strongarm's
   integrating nodes, or 66 fF of flip-flop clock pins on the clock net,
   moved two stops to other edges. The clock pin's edge is now built from
   ten stacked segments of 0.5 ns each. The edge is the same straight ramp,
   but its breakpoints hold the step near 50 ps while the buffer switches.
   Samples 2 and 4 then completed (local runs), at 14% more time points,
   and in a local sign-off run of the whole configuration every whole-IP
   run completed at every corner, sample and case.

The kit's flip-flops under the 10 ns cap
   The system bench with the trim logic as kit cells (``system_cells``)
   still stops at 14.50 us at tt under the 10 ns cap, at a rising clock
   edge, and the log names the junction on vwell. The shift-register deck
   ``tests/cases/flipflop_stop.sp`` reproduces the stop outside the IP
   (``make flipflop-stop``). In a local run it stopped at 20.0 us under the
   default options and at 5.5 us under gear. Under gear with reltol 1e-4
   and a 20 ns cap it ran the full 60 us, with and without KLU, in about
   111 s each. This differs from the kit notes, which record a stop under
   that set. A stop depends on the whole netlist, so the shift register
   that runs says nothing about the whole IP, which stops under the same
   options. Two more attempts on the whole IP moved the stop: 5 ns edges
   on the clock pin stopped it at 9.50 us, and a 5 ns step cap at 13.50 us
   (local runs of ``system_cells`` at tt). With the clock pin's edges built
   from stacked segments (above), the run completed, and the row
   function_cells_tt was met at 0.074% in a local sign-off run. It took
   about 21 minutes of one thread.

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

sel moves that the logic never saw
   sel was synchronised and compared over two flip-flops, so a move in the
   last cycles before the final decision was seen only once the search had
   ended, and a pulse between two clock edges was never sampled. Two
   toggles, one on each edge of sel, now record every move while the
   search listens, and a two-stage synchroniser with a third stage for the
   comparison brings the record to the clock. The search listens from the
   start of the settling wait to its last decision, and done rises three
   cycles after that decision, once no move can still be in the
   synchroniser. A move after the last decision no longer changes the code,
   so it does not restart the search. The logic bench moves sel 200 ns
   before each decision and early in each slot, and pulses it for 300 ns,
   100 ns and 50 ns between two clock edges. Each case restarts the search
   and ends on the right code, on the RTL and on the mapped netlist. In
   the system bench at the typical corner, with sel moving 0.3 us before
   the last decision and vdda stepping from 3.0 to 2.2 V, done rises at
   110.5 us against 60.5 us for an undisturbed search, and the outputs end
   at 0.10%.

Copy leg's kick at done
   Once the system bench judged the outputs from done onwards, they showed
   a dip of 6.4 to 8.9% for about 0.2 us at done (figure done_step_pct,
   local runs on the extracted core with the hold). At tt without the hold
   the outputs fell to 9.30 uA 0.08 us after done. cal_en fell with done
   and switched the copy leg off, and the switch-off kicked the legs' gate
   (see "Outputs low after calibration at the fast corner"). The trim logic
   now moves round and cal_en one cycle after the last decision, two cycles
   before done, so the kick is over by the time done rises. The dip at done
   is then 0.10 to 0.64% (the same runs).

Calibration accuracy
--------------------

Search slots too short for ical
   With two cycles a bit, each step had 1.5 us to settle before the latch
   decided. ical carries about 6.3 pF on 60 kOhm, and the first 0.5 us of a
   step is slower still, as the fan-out master and the DAC's switches
   follow. A 16-step at the fast corner had 0.43 LSB left after 1.5 us and
   an 8-step 0.27 LSB (system bench, fast corner, v(ical) at each falling
   clock edge). The slots of bits 5 to 0 are now 2, 3, 3, 3, 3 and 2
   cycles. The MSB trial starts from the settled mid-scale, and bit 0 steps
   a single LSB. The ``settle`` bench walks the code through the search's
   slots with the full ical load, all bits dropped and then all kept, and
   compares ical at each decision with the code's settled level. It finds at
   most 0.039 LSB left at the fast corner, 0.034 at typical and 0.033 at the
   slow corner. A first plan of 2, 4, 4, 3, 3 and 3 cycles left at most
   0.010 LSB and was shortened to keep the system run near its budget.

Outputs low after calibration at the fast corner
   With the longer slots the fast corner still ended on code 7 at 2.07%
   (system bench, fast corner). The search itself was right. During the
   search code 8 gave 10.03 uA and code 7 gave 9.81 uA at the copy. The
   error came after done. cal_en opened the calibration leg's switch, the
   leg's drain fell 0.36 V, and through the leg's gate capacitance the leg
   gates fell 12 mV. The bypass opened at the same edge, so the gates
   recovered only through the 2 us filter, and the outputs were still 1%
   low where the calibrated value is read, 5 to 7 us after done (block run
   of the ``copy`` bench's circuit with cal_en falling at 40 us). The
   bypass switch now takes its gate from a node that rises at once with
   cal_en and falls at 0.4 to 0.9 V/us, so the bypass opens 3 to 6 us
   after cal_en falls and the master absorbs the step. A faster fall, 0.9
   us to open at the fast corner, injected more of the switch's charge and
   read 1.49% there. The fast corner now reads 1.37%.

Outputs below the copy while they hold
   With the thin-oxide legs, the outputs sat below the current that the
   copy had at the same code after calibration, by 0.56% at the fast
   corner, 0.28% at typical and 0.12% at the slow corner. The seven lv NMOS
   leg gates leaked 3.9 nA at the fast corner, and the current flowed
   through the filter's 213 kOhm, 0.83 mV below the master's gate. Block
   runs that removed the filter capacitor, the bypass switch and the leg
   gates in turn found all the current in the leg gates. While calibrating
   the bypass shorts the resistor, so the copy did not see the offset. The
   offset is the filter's time constant times the gate leakage density over
   the gate capacitance density, so resizing the thin-oxide legs could not
   change it. The master and the legs are now thick-oxide (see "Thick-oxide
   legs and the DAC's headroom"), whose gates do not leak, and the offset
   went with the thin-oxide gates. The figures above are those of the
   thin-oxide legs. These notes give no figure of the offset with the
   thick-oxide legs.

Thick-oxide legs and the DAC's headroom
   The hold (see "Changeover hold") needs legs whose gates keep their
   charge, so the fan-out's master and its seven legs became thick-oxide
   NMOS. The DAC needs itrim, the master's gate, at or below 1.05 V at the
   slow corner's 12 uA, and square devices broke that headroom. With W = L
   = 12.6 um itrim sat at 1.05 V at tt and 1.16 V at slow, and with W = L =
   22.7 um at 1.15 V at slow. The master and the legs are now 30 by 12 um,
   W = 2.5 L, and itrim at slow on the real DAC runs from 0.955 V at code
   31 to 1.025 V at code 63 (local runs).

   By the kit's mismatch figures the copy path's one sigma is 0.37, 0.40
   and 0.33% at tt, slow and fast, within the 0.45% of the budget. The copy
   bench with 32 samples at tt reads 0.368%, against 0.339% with the
   thin-oxide legs. Eight samples gave 0.481%, which is good only to about
   27% of its value, so the check takes the 32 samples (local runs).

Master pole with thick-oxide legs
   While calibrating, the master's pole is budgeted at 200 ns. Legs of 32
   by 13 um with 1 um switches put it at 225, 285 and 235 ns at tt, slow
   and fast. The legs are now 30 by 12 um, and the filter's 1 pF capacitor
   is gone, since the legs' gates alone give the filter its 1.7 to 2.0 us
   on 213 kOhm. The pole is then 163, 187 and 174 ns at 10 uA with the
   bypass closed (local runs).

Calibration copy at the wrong drain voltage
   The seventh leg's cascode drain sat one PMOS diode below vdda, while the
   outputs sit at 0.5 to 1.0 V, and the PMOS diode and copy were
   self-cascoded pairs whose drains followed vdda and ical. The ``copy``
   bench holds each corner's calibrated code on a 3.6 V and then a 2.2 V
   source and compares the copy's current into ical with each output's. It
   read 0.21%, 0.27% and 0.20% at the typical, slow and fast corners. A
   second cascode on the seventh leg now takes its gate from a replica
   bias of about 1 uA that holds the copy node at 0.60 to 0.71 V, and the
   PMOS diode and copy are cascoded from pcasc. The bench reads 0.006%,
   0.037% and 0.014%, with the copy node at 0.60 to 0.71 V (block runs of
   the bench's circuit). Cascoding the PMOS pair from its own diode as
   before, with the second NMOS cascode kept, read 0.13% and left the wide
   changeover at the slow corner unchanged.

Preamplifier filter
   The preamplifier's output filter was set to about 100 ns to hold the
   latch's kick away from ical. It is now sized for the kickback alone.
   With 10 um square capacitors, about 45 ns, the kick is 0.52 mV at the
   fast corner against the 0.9 mV of a tenth of a code step (comparator
   bench). 8 um squares gave 0.64 mV and 12 um squares 0.43 mV.


Error budget with the real ical load
   The budget below is for one output at the fast corner, where the LSB is
   largest (2.19% of the target, ``settle`` bench). Measured terms name
   their bench. Drift and the random terms are the plan's figures, since
   the model and the mismatch runs of this design are not run yet.

   .. list-table::
      :header-rows: 1

      * - Term
        - Fast corner, %
        - Source
      * - Quantisation, half an LSB
        - 1.10
        - ``settle`` bench, one code step is 13.2 mV of ical
      * - Settling left at a decision, 0.039 LSB
        - 0.09
        - ``settle`` bench
      * - Copy to output, systematic
        - 0.01 (0.04 at the slow corner)
        - ``copy`` bench
      * - Outputs below the copy while they hold
        - gone with the thick-oxide legs (0.56 with the thin-oxide legs)
        - see above
      * - Drift during conversion
        - 0.20
        - plan
      * - Three sigma of copy mismatch (0.45%) and comparator offset
          (0.12%), root sum of squares
        - 1.40
        - plan
      * - Worst sum
        - 2.80 (3.36 with the thin-oxide legs)
        - against 4% in the specification

   Without mismatch the worst sum is 1.20%, within the 1.4% of the row
   calibrated_nominal. With the thin-oxide legs it was 1.76%, above the
   row, because the hold offset took 0.56% where the plan had no such term,
   and the fast corner read 1.37%, as its code with round landed 0.8% below
   the target rather than a full half LSB. With the hold and the
   thick-oxide legs the system bench reads 0.08, 0.80 and 0.84% at tt, slow
   and fast (local runs, see "Changeover hold").


Changeover
----------

Wide changeover before the hold
   Moving sel between 3.6 V and 2.2 V and back (row changeover_wide) moved
   the outputs by 7.5% at the slow corner on the schematic and by 11.14% at
   tt on the first extracted core, against 5%. Every bias of the core rides
   on vdda. About 0.3 pF of pbias's 16 pF sits on nets that stay near
   ground, so at the step pbias moves 26 mV less than vdda, and the
   reference restores it over about 2 us, which the 2 us fan-out filter
   passed to the outputs. itrim has 229 fF of wiring to vdda in the
   extraction. A rising vdda kicked it from 0.43 to 0.72 V for a few ns,
   which reached every output's cascode through the master's cascode and
   vcasn, and a falling vdda pulled it down and cost about 3.5% more (probe
   decks of the extracted core, local runs).

   Nine attempts are recorded, three on the schematic, one on the layout,
   four on the fan-out and the reference's nodes and one on itrim's track.
   Three were kept. Bias capacitors of 7.35 pF from pbias and pcasc to vdda
   took the slow corner from 7.5% to 5.07% on the schematic, pbias's and
   pcasc's tracks kept beside vdda and shielded took tt from 11.14% to
   9.56% on the drawn core, and a filter of about 50 ns on the gate of the
   master's cascode removed most of the spike at the rising edge. A four
   times longer fan-out filter had not settled when the calibrated value
   was read (4.4% calibrated error), larger bias capacitors slowed the
   reference's start to 18.9 us, 2 pF on vcasn took the spike only to
   -6.03% in the probe, 2 pF on itrim took 0.55% off at slow, capacitance
   on ncasc either kept the reference from starting or did little, and
   moving itrim's track put other sensitive nodes beside vdda. With the
   three kept, the outputs still moved by 8.48% at slow and 5.99% at fast
   (CI run of commit ee0bca1), and by 7.28% at tt (local run). The charge
   that the dip takes does not depend on the bias capacitors' size. The fix
   is the hold below.

Changeover hold
   The fan-out now holds its legs' gate through every move of sel. A hold
   switch, a thick-oxide NMOS 1 um wide, sits between itrim and the
   fan-out's filter and bypass. While the hold is engaged the switch is
   open, and the legs' gate floats on its own capacitance, whether the
   bypass is closed or open. The hold timer (``circuits/hold_timer.sp``)
   engages the hold on every edge of sel, a pulse shorter than its delay
   included, and releases it 4.2 to 6.7 us after the last edge, at least
   twice the 2 us over which the reference recovers. Its timing capacitor
   charges from vddl, which a changeover leaves alone. The multiplexer
   takes sel_late, a copy of sel delayed through 100 kOhm and 0.86 pF, so
   the hold is engaged 36 to 62 ns before vdda moves. The bypass gate is
   frozen while the hold is engaged. The master and the seven legs are
   thick-oxide, so the held gate does not leak away. The hold bench gives
   these figures (local runs).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
        - Row
      * - Pedestal at engagement or release
        - 0.073%
        - 0.082%
        - 0.068%
        - hold_pedestal, at most 0.3%
      * - Droop over a hold
        - 0.017%
        - 0.019%
        - 0.016%
        - hold_droop, at most 0.3%
      * - Release after the last edge of sel
        - 5.21 to 5.28 us
        - 6.60 to 6.68 us
        - 4.22 to 4.28 us
        - hold_duration_short and hold_duration_long, 4 to 8 us
      * - Hold engaged before sel_late moves
        - 45.8 ns
        - 62.2 ns
        - 35.8 ns
        - hold_lead, at least 10 ns
      * - Current of the timer at rest
        - 42 nA
        - 60 nA
        - 78 nA
        - hold_quiescent, at most 300 nA

   The system bench on the extracted core, with the level shifter before
   its keepers, gave the figures below in local ``signoff sim`` runs of its
   rows and of changeover_wide. Each cell gives tt, slow and fast. The
   first timer released 7.6 to 11.9 us after the last edge (see "Hold timer
   length"), and the earlier trim logic moved cal_en at done (see "Copy
   leg's kick at done").

   .. list-table::
      :header-rows: 1

      * - Run
        - changeover_wide, %
        - changeover, %
        - Calibrated error, %
      * - First timer, earlier trim logic, outputs read 12 us after the
          return
        - 0.94, 2.29, 0.95
        - 0.90, 0.91, 0.55
        - not recorded
      * - First timer, present trim logic, sel back 14 us after the move,
          outputs read 20 us after the return
        - 1.09, 2.25, 0.66
        - 0.46, 0.79, 0.38
        - 0.06, 0.67, 0.73
      * - Present timer and trim logic, sel back 10 us after the move,
          outputs read 13 us after the return
        - 1.49, 2.45, 1.31
        - 0.43, 0.91, 0.67
        - 0.08, 0.80, 0.84

   In the wide changeover the last runs read a calibrated error of 0.36,
   0.91 and 0.94%. Before the hold the same row read 8.48% at slow and
   5.99% at fast. These are local runs, and the design with the hold has no
   CI figure yet.

   A filter of tens of microseconds was the other way to keep the
   reference's recovery from the outputs. It would have to settle before
   the calibrated value is read, and a four times longer filter already
   raised the calibrated error to 4.4%. With the thin-oxide legs, the leak
   of their gates through the present 213 kOhm already offset the outputs
   by 0.56% at fast, and that offset grows with the filter's time constant
   (see "Outputs below the copy while they hold"). A probe of the design
   review, in its section "Review of the built specification", held the
   legs' gate and vcasn for 12 us with ideal switches and took the slow
   corner from 8.51% to 0.34%, while at fast the thin-oxide gates let the
   held outputs fall 0.28% a microsecond. The design therefore holds the
   gate, on thick-oxide legs.

A changeover budget for a 1.4 V step
   The plan budgeted the changeover disturbance at 2% for a 0.7 V step. The
   sources allow a 1.4 V step, and the disturbance is now budgeted at 2.5%
   for it, against the 5% of the row changeover_wide. The budget comes from
   these figures.

   .. list-table::
      :header-rows: 1

      * - Term
        - Figure
        - Source
      * - Pedestal of the hold, engaging or releasing
        - at most 0.08%
        - hold bench
      * - Droop over a hold
        - at most 0.02%
        - hold bench
      * - A hold with the bypass still closed
        - about 0.5%
        - hold bench and probe decks, see "Bypass opening inside a hold"
      * - Wide changeover of the whole IP
        - 1.49, 2.45 and 1.31% at tt, slow and fast
        - system bench with the present timer, local runs

   The slow corner's 2.45% sits at the budget, with no margin left. The
   row's limit is 5%.

Pedestal of the hold switch
   With its gate driven straight from the level shifter, the hold switch
   left much of its channel charge on the legs' gate. The pedestal was
   0.13, 0.08 and 0.15% at tt, slow and fast with a 1 um switch, 0.22, 0.16
   and 0.25% with 2 um, and 0.37, 0.30 and 0.40% with 4 um. The driver now
   slows the switch's gate to about 8 ns through 130 kOhm and 54 fF, so
   that most of the charge returns to itrim, and the 1 um switch gives 0.07
   to 0.08%. Two drivers were dropped on the way. A long pull-down in the
   driver coupled into the switch's gate, +5 V at engagement and -2.7 V at
   release, and the hold bench stopped on its time steps. A pull-down
   current taken from vcasn kicked vcasn by 2 mV in 0.1 ns and the outputs
   15% low for about 1 ns. The driver runs from vdda and vss alone (hold
   bench and probe decks, local runs).

Bypass opening inside a hold
   The bypass opens 3 to 6 us after cal_en falls, so a sel move in the
   first microseconds after done engages the hold while the bypass is still
   closed. When the bypass then opened inside the hold, its channel charge
   stayed on the floating gate and moved the outputs by -0.93, -1.02 and
   -0.88% at tt, slow and fast. A series device on track now freezes the
   bypass gate while the hold is engaged, and a hold with the bypass closed
   leaves -0.50, -0.49 and -0.47% (hold bench and probe decks, local runs).

vcasn left unheld
   The probe of the design review held vcasn as well as the legs' gate, but
   the design holds only the gate. A 50 mV fall of vcasn moves the outputs
   by -0.010% at slow, and an ideal-switch hold on vcasn cut the hold
   bench's excursion at slow only from 0.16 to 0.06%, while it added a kick
   of its own (local runs).

Hold timer length
   The first timer, 2.15 MOhm and 8 pF, released the hold 7.6 to 11.9 us
   after the last edge of sel (hold bench). The calibrated value must be
   read after the release, so the system bench had to move sel back 14 us
   after its first move and read the outputs 20 us after the return, and
   every system run went on 34 us past the first move. The timer is now
   1.2 MOhm and 8 pF, 4.2 to 6.7 us, still at least twice the reference's
   recovery (row hold_duration_short, at least 4 us) and inside the system
   bench's window (row hold_duration_long, at most 8 us). The bench now
   moves sel back 10 us after its first move and reads the outputs in the
   run's last 2 us, 14 us after the return and 24 us past the first move.
   The shorter timer and bench raised the wide changeover from 2.25 to
   2.45% at slow and from 0.66 to 1.31% at fast (see "Changeover hold").

Shifter outputs lifted by a fast step without vddl
   A changeover steps vdda by up to 1.4 V within 10 ns. With vddl absent
   both pull-downs of the level shifter are off, and the off PMOS couples
   about three quarters of such a step into the low output. A step from 1.6
   to 3.0 V at tt lifted the low node to 0.95 V, and it still sat at 0.90 V
   at 79 us, although the state did not flip. Two cross-coupled keeper NMOS
   now pull the low output down while the other output is high. The shifter
   bench steps vdda by 1.4 V within 10 ns and back, and gives these figures
   at tt, slow and fast (local runs).

   .. list-table::
      :header-rows: 1

      * - Keepers
        - shifter_hold, with vddl, mV
        - shifter_hold_lost, without vddl, mV
      * - none
        - 54.4, 32.3, 43.0
        - 946, 979, 1075
      * - 0.3 by 1 um
        - 82.5, 50.3, 66.8
        - 78.9, 49.0, 64.8
      * - 0.3 by 0.45 um, kept
        - 70.6, 42.4, 56.4
        - 67.7, 41.0, 54.6

   Both rows allow 100 mV. The 1 um keepers gave larger figures and slowed
   the rise at slow to 2.58 ns. The kept keepers give rise times of 1.68,
   2.37 and 1.45 ns and fall times of 0.39, 0.66 and 0.26 ns, against
   50 ns. They cost some of the figure with vddl present, 70.6 against
   54.4 mV at tt.

Drawn core
----------

The DRC and LVS results below are from ``signoff run signoff/core.toml``
and ``signoff extract signoff/core.toml core`` on this machine, and the
simulated figures from the ``signoff sim`` runs that each entry names.

Schematic elements that cannot be drawn
   signoff's LVS fails a schematic that holds ideal elements. The blocks'
   ``cparasitic`` wire loads and the multiplexer's n-well junction, a diode
   with a ``.model`` of the project's own, are such elements, and the
   vertical pnp of the pass devices' p+ areas is a kit device that no drawn
   shape makes. The wire loads of the four drawn blocks are gone, since the
   extraction now carries the wiring. The junction and the pnp moved to
   ``supply_mux_well`` in ``circuits/mux_well.sp``, which the level above
   and the multiplexer's own benches place beside ``supply_mux`` on the
   same nets.

Bias capacitors beyond the kit's largest MIM unit
   Magic's ``cap_cmim`` generator stops at 30 um a side, and the
   reference's bias capacitors were 70 um squares. Each is now six 28.6 um
   units (4908 um2, 7.36 pF against 7.35 pF), written in the schematic with
   ``m=6`` so that LVS merges the drawn units.

Generated cells that change after they are placed
   The first layouts matched nothing: every device had the size of the last
   one generated. ``magic::gencell`` given an instance name that already
   exists regenerates that instance's cell in place, so every earlier
   placement of the cell changed with it. Each generated device now gets an
   instance name of its own.

Pads 0.77 um away from their terminals
   Magic's ``getcell`` puts a cell's fixed box, not its drawn extent, at
   the box corner, and the kit's device cells carry a fixed box 0.77 um
   inside their extent. Every pad missed its terminal by 0.77 um in x and
   y, which left the bodies on their own nets. The script now places each
   cell by its ``FIXED_BBOX`` and keeps the extent for spacing.

Guard rings too tight for the thick-oxide rules
   With ``guard 1`` the kit's generator trims the pSD of a PMOS to clear
   its ring, which leaves 0.22 um of pSD beyond the gate where pSD.i1 asks
   0.40, and brings an NMOS's ring pSD too near its gate (pSD.j, pSD.j1).
   KLayout's deck flagged all 355 PMOS and 84 NMOS. Devices are now drawn
   without rings, and each row of transistors stands over a strip of ties,
   n-well ties under a PMOS row (with its well 0.8 um around them, for
   NW.e1's 0.62 um) and substrate ties under an NMOS row. A row therefore
   holds one kind of transistor with one body net, which the script checks.

Metal2 too close in the smallest devices
   In an lv NMOS of 0.5 um the generator's gate Metal2 lies 0.12 um from
   the drain and source Metal2 (M2.b asks 0.21). The devices are now
   generated with no via on drain and source, and the script lands its own
   via stack low on each drain and source strip, away from the gate.

Lone via landings below the minimum metal area
   A via stack whose landing joins nothing larger left 0.09 um2 of Metal2,
   Metal4 or Metal5 (M2.d, M4.d and M5.d ask 0.144). The script stretches
   each landing to 0.15 um2 and runs every track and trunk a wire's width
   past its last via.

Metal2 landings of the rsil segments
   The first drawing of the rsil degeneration failed DRC with 64 M2.d
   errors, one at each end of the 32 segments (``signoff run
   signoff/core.toml --only drawn``, local run). The 1 um wide rppd heads
   had carried enough Metal2 of their own, and the 0.5 um rsil heads do
   not. The script now stretches the Metal2 landing of each resistor
   terminal away from the body, as it does for the other lone landings, and
   the same run passes DRC and LVS.

vdda shorted to pcasc
   The Metal4 landing of a bias capacitor's top-plate tab reached into the
   lowest track of the channel above, the vdda track. A capacitor row now
   keeps 2.6 um above its plates for the tab.

Resistors that were no device
   Magic writes rppd without EXTBlock, and signoff takes a resistor body
   not covered by EXTBlock as no device. ``scripts/finish_layout.py`` adds
   it over the whole implant of each resistor cell after Magic has written
   the GDS. Since the degeneration became rsil (see "Reference current
   against temperature"), the core holds no rppd, Magic's rsil passes DRC
   and LVS as written, and the script is gone.

A DAC sweep that stopped once the blocks lost their wire loads
   With the wire loads gone from the reference and the DAC, the dac bench,
   which simulates both blocks from their schematics, stopped in ngspice at
   tt (202 us) and fast (42 us) with a time step too small at vdda. A 50 ns
   cap on the time step lets it complete at every corner, with the same
   figures as before to within 0.01% of a step (``signoff sim`` of the dac
   bench at each corner).

A planted fault that stopped the simulator
   The first run of the planted fault, an open in the reference's
   degeneration, stopped at the slow corner at 4.5 us with a time step too
   small at vs1, and signoff counts a stop as no catch. The clean core ran.
   A 20 ns cap on the mid-scale bench's time step lets both complete, and
   the fault reads 0.19 to 0.22 uA against the row's 7.6 uA.

Two figures from two transients
   The mid-scale bench measures codes 31 and 32 in two transients, and the
   second ``tran`` leaves the first measure in a plot that ngspice no
   longer reaches. The deck keeps the first current in a string variable,
   and prints ``midscale_ua`` only when both currents were measured.

A layout figure that signoff would not take
   signoff refuses the figures of a command bench that never reads the
   netlist of its cell. ``scripts/check_rules.py`` now takes the extracted
   netlist with ``--netlist`` and fails unless it defines the layout's top
   cell, which ties the rule figures to the circuit under sign-off.

A layout that stopped at the row check
   ``make layout`` stopped with "unit Xmux.XMB1P.1 stands in rows" once the
   multiplexer's schematic had gained ten devices, the four delay inverters
   of the gate drivers (XMB1P/N to XMB4P/N) and the two source-difference
   switches (XMAO1, XMAO2), since no row of the script held them. The four
   NMOS now stand in the row of the drivers' NMOS, on vss, and the PMOS
   stand in the two device rows of the well on vwell. The script draws 535
   units in 60 rows.

A well that grew past the pass devices
   The first placement put all four delay PMOS in the row of the drivers'
   PMOS. That row became 76 um wide, wider than the rows of the pass
   devices, and the well grew from 3243 um2 with 240 um of edge to 3759 um2
   with 256 um of edge. XMB3P and XMB4P now stand in the next row, beside
   XMAO1 and XMAO2, so both rows stay inside the width of the pass devices'
   rows. The well is 3684 um2 with 247 um of edge, and the junction model
   in ``circuits/mux_well.sp`` uses these figures (is = 8.5e-16 A, cjo =
   492 fF). The well bench gives the same droop with the old and the new
   junction (24.593 mV at tt, 15.247 mV at slow and 27.96 mV at fast,
   ``signoff sim`` of the well bench at each corner).

Run time of the system bench on the extracted core
   The first system run at tt on the extracted core took 341 s of wall time
   on one thread, and the run on the final layout 409 s with other work on
   the machine, against about 150 CPU s on the schematic. Magic's netlist
   holds each unit, finger and dummy of the matched arrays as a device of
   its own, 610 MOS devices where the schematic has 274, and ngspice spends
   its time evaluating PSP devices. ``scripts/merge_units.py`` now
   reduces the extraction before the benches read it. It drops the 99
   dummies whose four terminals sit on one net, and merges the units that
   the schematic holds as one instance with m, keeping Magic's wiring and
   capacitors. That leaves 298 devices, as many as the schematic's 274 MOS
   and 24 passives. The system run at tt on the reduced netlist took 245
   CPU s a case (``signoff sim`` of the system bench at tt without
   mismatch, five cases in 20.4 CPU minutes), as on the schematic, so every
   whole-IP bench in CI now simulates the extracted core.

Merged units that lost their fingers
   The first reduced netlist gave a mid-scale current of 11.768 uA where
   Magic's full netlist gives 11.527 uA (core bench at tt, local runs of
   ``signoff sim`` with each netlist), and the system run at tt ended on
   code 20 at 1.16% where the full netlist ends on code 22. The merge wrote
   the schematic's total width and m but dropped its ng, so a pass device
   drawn as 8 units of two 5 um fingers became 8 units of one 10 um finger,
   and the reference's 40 um NMOS of four fingers one finger of 40 um. PSP's
   narrow-width terms then moved every current. The merged device now takes
   every size parameter of the schematic's instance, ng included, and only
   its junctions from the drawing. The core bench then gives 11.527 uA with
   either netlist, and the system run at tt ends on code 22 at 0.19%, as on
   Magic's full netlist. The merge also fails now when the drawn units do
   not add up to the schematic's width, and it adds each unit's drain and
   source junctions to the node that they sit on where a unit is drawn
   with its drain and source swapped.

Benches and CI
--------------

Block benches that lost their blocks
   Once the multiplexer, the reference, the DAC and the shifters became the
   one leaf cell core, the copy and settle benches still placed the
   reference and the DAC by name, and ngspice stopped on an unknown
   subcircuit at every corner (local sign-off run). Both benches now
   include ``circuits/reference.sp`` and ``circuits/trim_dac.sp`` as the
   dac bench does, and copy_tracking and search_settling are met in the CI
   run.

A CI script that stopped at its first check
   The message of the PYTHON_EXE check in ``.ci/run`` held an apostrophe
   inside a parameter expansion, and bash read it as an open quote, so CI
   stopped with "unexpected EOF" before it ran anything. The message now
   has no apostrophe, and ``bash -n .ci/run`` reads the script.

Flow figures that signoff did not read
   The first CI run with the flow bench failed the rows flow_setup_slack,
   flow_hold_slack and flow_violations with no value, although the flow
   had run. ``flow/run.sh`` printed ``flow.setup_slack_ns = 98.6053``, and
   signoff adds the bench's name itself, so it looked for
   ``setup_slack_ns = number``. The script now prints the names without
   the prefix, and ``signoff sim`` of the flow bench reads all three.

Attempt records that signoff reads as files
   The same CI run stopped the row changeover_wide with an error, because
   its ``out_of_reach`` list held the three attempts as sentences, and
   signoff reads each entry as the path of a record. The list is gone. The
   attempts stay in these notes. The row left the pending list once the
   fan-out's hold met it (see "Changeover hold").

A typical run that failed on a row of other corners
   ``make typical`` ran ``signoff sim`` of the system bench with
   ``--corner tt`` on the IP's configuration. That option moves every row
   to tt, so the project's row changeover_wide, written for slow and fast,
   was judged at tt too, missed there at 9.25%, and ``signoff sim`` exited
   1. ``make typical`` now runs ``scripts/typical.toml``, which holds the
   specification's rows with the IP's cells and system bench, and which
   ``signoff/originbias.toml`` includes, so the two cannot drift apart.

Well curves that the picture script refused
   The well curve deck counted its curves in a vector, which each dc run
   lost when it opened a new plot, so the deck logged an error and no
   count, and ``scripts/plot_well.py`` refused the run. The deck now counts
   in a shell variable and reports ten curves. The script also refused the
   deck that signoff runs, since signoff writes the multiplexer's
   subcircuits inline where the bench includes them. It now accepts either
   form, with a test of each.

Run time of the whole-IP benches
   A system run at tt took 244 CPU s on one thread against its budget of
   150 s, and the CI run of the second milestone 261 CPU minutes against
   200. Three attempts are recorded.

   1. Clock edges of five 1 ns segments in place of ten of 0.5 ns,
      dropped: the run still took about 27,000 time points and about
      4 minutes.
   2. 1 ns delays in the bridges between the logic and the analog nodes,
      dropped: no gain.
   3. reltol 1e-3 in place of 1e-4 in the system, ramp and crossing
      benches, kept: a system run at tt took 168 CPU s against 229 s with
      the same figures within 0.001%. Every one of the 62 runs of the three
      benches at the three corners, mismatch samples included, completed
      in 148 CPU minutes, and the ramp bench gave the same figures at tt
      and fast as at 1e-4 within 0.7% (local runs). The system_cells
      bench, with the kit's flip-flops, first stayed at 1e-4. At 1e-3 it
      ran in 7.2 minutes where the CI run at 1e-4 took 12.7, with the
      calibrated error at 0.19196% (local run) against 0.191924% (CI run),
      so every whole-IP bench now takes reltol 1e-3 from
      ``benches/harness.inc``.

   With all of these, the CI run of commit b9ccaa3 took 1523 s of wall
   time and 183 CPU minutes, and a typical system run on the same clone
   took 116.6 CPU s on one thread with nothing else running.

Runs that stopped at the hold's edges
   The first CI run with the hold (commit 80eacf9) lost five runs to
   "timestep too small" at the well's junction. Typical sample 1 stopped
   at 76.70 us and fast sample 5 at 64.72 us, each just as the hold
   released, 5.2 and 4.2 us after a sel edge. Slow sample 7 stopped 80 ns
   after sel moved, where the multiplexer flips on sel_late. The wide
   changeover at tt stopped at 8.29 us, where the timer released the hold
   during power-up, and the model bench's code sweep at the slow corner at
   4.05 us, while vddl rose and the vddl detector and the code shifters
   flipped. Each flip comes at an instant that no source edge marks, so
   ngspice could take a whole 10 ns step (50 ns in the model's block decks)
   across a regenerating latch. Four changes were made.

   1. Breakpoints 30 to 110 ns after each sel edge and around the hold's
      release at each corner in ``benches/harness.inc``, and every 5 ns
      while vddl rises in the model's block decks. The slow runs, the
      model bench at slow and the fast samples then completed, but the
      fast run without mismatch stopped at 64.67 us, again at the release
      (local runs).
   2. The hold timer's timing capacitor split between vss and vddl, so
      that the timing node comes up at 0.6 vddl and the hold starts
      released, with no flip during power-up.
   3. A plain cross-coupled level shifter in the hold timer in place of
      the code shifters' circuit with its keepers, whose faster snap at the
      release stopped the fast run. The fast run then completed (local
      run).
   4. The model's guard over the whole power-up, 0 to 12 us, in place of
      the rise of vddl alone. In the CI run of commit 4ac60f2 every
      whole-IP run completed, but the model bench's mid-scale run at the
      fast corner and -40 C stopped at 7.31 us, after the first guard's
      window. With the longer guard a local run passed that point.

CI over its budget
   The CI run of commit 80eacf9 took 1931 s of wall time and 243 CPU
   minutes on this machine's eight cores, against 30 minutes and 200 CPU
   minutes. The system bench's 33 runs took 6275 s, the crossing bench's
   18 runs 3120 s, the ramp bench's 12 runs 2486 s, the model bench 644 s,
   the multiplexer's 144 power-up runs 643 s and the system run with the
   kit's flip-flops 549 s (the run folders' times in that CI run). Each
   whole-IP run costs about 2 CPU s a simulated microsecond, set by the
   10 ns step cap. This round added about 8.5 us to each system run, for
   the return of sel and the reading of the outputs after the last hold
   has released, a wide changeover at tt and the power-up bench. No
   attempt to bring the total back under 200 CPU minutes was made. A
   larger step cap is the one change that would, and the kit notes record
   the stops that it caused.

Model bench over its time-out at the slow corner
   In a CI run of commit cc9351d on this machine, which took 403 CPU
   minutes for the work that the run of commit 3ec79c2 did in 268, the
   model bench at the slow corner had not finished after its 30 minutes.
   It runs its ten ngspice runs one after the other, and by then it had
   finished the code sweep (10 minutes), both mid-scale runs and three of
   the six mismatch runs, at a pace that gives about 44 minutes for the
   whole bench. Running the independent runs four at a time brought the
   slow corner down to 23.5 minutes in a second CI run, with the same
   figures at tt and fast, but the three corners' twelve ngspice processes
   starved the system run with the kit's flip-flops, which then missed its
   own 20 minutes. The runs stay one after the other, and the model bench
   now has 60 minutes. In the CI run of commit 32d946c its slow corner took
   49 minutes.

Corner crossings
----------------

``make crossings`` runs each block's shortest bench (well, muxramp,
startup, dac, shifter, outreg and comparator) at four crossings of the
ranges, outside CI. slow_high is ss at -40 C with 3.6 V sources and vddl at
1.08 V, with wcs passives. fast_low is ff at 85 C with 2.2 V sources and
vddl at 1.32 V, with bcs passives. slow_bcs is ss at -40 C with 2.2 V
sources and bcs passives, and fast_wcs is ff at 85 C with 3.6 V sources and
wcs passives. The first run found break before make reversed at slow_high
(mux_bbm_order -0.06 ns), which the delayed make of the gate drivers mended
(see "Make before break at slow and cold with 3.6 V sources"). The case is
now the row mux_bbm_order_high at the slow corner with 3.6 V sources. The
comparator bench stopped at slow_bcs at 15.5 us, where ngspice named vdda,
until its step cap went from 10 ns to 2 ns (see "Comparator bench stopping
at slow_bcs"). After the degeneration became rsil, the dac bench first
stopped at slow_high and then missed three rows at slow_bcs, and both were
mended in the bench (see "DAC bench stopping at slow_high" and "DAC
bench's master starved at slow_bcs").

The table gives the last local run of ``make crossings``, made with the
rsil degeneration before the gate of the fan-out master's cascode was
filtered (a change of no DC effect, not run again here), and for the dac rows the local run of the dac bench at
the four crossings after it was loaded with the fan-out itself. Every row
is met at every crossing.

   .. list-table::
      :header-rows: 1

      * - Row
        - Limit
        - Worst
        - Where
        - Outcome
      * - well
        - at most 250 mV
        - 28 mV
        - fast_low
        - met
      * - output_regulation
        - at most 2 %
        - 0.136 %
        - fast_wcs
        - met
      * - startup
        - at most 20 us
        - 13.5 us
        - fast_wcs
        - met
      * - trim_step
        - at most 1.5 %
        - 1.46 %
        - slow_bcs
        - met
      * - trim_range_low
        - at least 45 %
        - 46 %
        - fast_wcs
        - met
      * - trim_range_high
        - at least 45 %
        - 46 %
        - fast_wcs
        - met
      * - midscale_low
        - at least 7.6 uA
        - 9.92 uA
        - fast_wcs
        - met
      * - midscale_high
        - at most 16.8 uA
        - 14.1 uA
        - slow_bcs
        - met
      * - dac_step_error
        - at most 0.01 LSB
        - 0.00163 LSB
        - fast_wcs
        - met
      * - dac_headroom
        - at most 0.1 %
        - 0.0353 %
        - slow_high
        - met
      * - reference_line
        - at most 1 %/V
        - 0.0765 %/V
        - fast_wcs
        - met
      * - reference_zero_start
        - at most 20 us
        - 16.3 us
        - fast_wcs
        - met
      * - shifter_flip_high_rise
        - at most 50 ns
        - 1.68 ns
        - slow_high
        - met
      * - shifter_flip_high_fall
        - at most 50 ns
        - 0.699 ns
        - slow_high
        - met
      * - shifter_rise
        - at most 50 ns
        - 2.43 ns
        - slow_bcs
        - met
      * - shifter_fall
        - at most 50 ns
        - 0.699 ns
        - slow_high
        - met
      * - shifter_hold
        - at most 100 mV
        - 0.0414 mV
        - fast_low
        - met
      * - mux_well_plan
        - at most 150 mV
        - 28 mV
        - fast_low
        - met
      * - mux_drop
        - at most 50 mV
        - 9.42 mV
        - slow_bcs
        - met
      * - mux_off
        - at most 0.1 uA
        - 0.0028 uA
        - fast_wcs
        - met
      * - mux_bbm_gap
        - at most 20 ns
        - 3.58 ns
        - fast_low
        - met
      * - mux_bbm_order
        - at least 0 ns
        - 1.72 ns
        - slow_high
        - met
      * - mux_bbm_order_high
        - at least 0 ns
        - 1.71 ns
        - slow_bcs
        - met
      * - mux_bbm_droop
        - at most 100 mV
        - 6.45 mV
        - slow_bcs
        - met
      * - mux_bridge
        - at most 2 uA
        - 0.893 uA
        - slow_bcs
        - met
      * - mux_quiescent
        - at most 0.5 uA
        - 0.282 uA
        - fast_wcs
        - met
      * - comparator_common_mode
        - at least 0.6 V
        - 0.687 V
        - slow_bcs
        - met
      * - comparator_headroom
        - at most 0.8 V
        - 0.743 V
        - fast_wcs
        - met
      * - comparator_decision
        - at most 200 ns
        - 2.44 ns
        - slow_high
        - met
      * - comparator_correct
        - at least 1
        - 1
        - slow_high
        - met
      * - comparator_kickback
        - at most 0.9 mV
        - 0.503 mV
        - fast_low
        - met

DAC bench stopping at slow_high
   After the degeneration became rsil, the dac bench stopped at slow_high
   (ss, -40 C, 3.6 V sources, wcs passives) at 218 us, with a time step
   too small at vdda, at the step from code 47 to 48 (``make crossings``,
   local run). The bench drove vdda from an ideal source through 10 Ohm
   with no capacitance of its own. It now carries the multiplexer's 2.7 pF
   of decoupling on vdda, and the same run completes with every dac row
   met. At tt, slow and fast the mid-scale current, the step and the range
   are unchanged to four digits, and the step error moved by less than 1%
   of its value (``signoff sim`` of the dac bench, local runs before and
   after the capacitor).

DAC bench's master starved at slow_bcs
   With the rsil degeneration the reference no longer loses a fifth of its
   current at -40 C, so at slow_bcs (ss, -40 C, 2.2 V sources, bcs
   passives) mid-scale is 14.05 uA and code 63 asks for about 20.5 uA. The
   next ``make crossings`` run then missed three dac rows there. The top
   six codes gained 13 to 29 nA a step instead of 205 nA, so
   trim_range_high read 40.8%, dac_step_error 0.93 LSB and dac_headroom
   3.7%. A local run of the same deck showed itrim at 1.93 V at code 63.
   The bench's stand-in for the fan-out's master had its cascode gate held
   at 1.0 V, which at ss and -40 C left the master's drain at a few tens of
   mV, so the diode rose until the DAC's cascodes left saturation. The
   product's master has a wider cascode whose gate follows the bias. The
   bench now loads the DAC with the fan-out itself, its outputs held at
   0.75 V, and the four crossing corners meet every dac row (``signoff
   sim`` of the dac bench at the crossing corners, local run, 0.0016 LSB
   worst step error and 0.035% worst headroom).

Comparator bench stopping at slow_bcs
   The comparator bench stopped at the crossing slow_bcs (ss, -40 C, 2.2 V
   sources, bcs passives) at 15.5 us, a falling clock edge, with a time
   step too small and trouble at vdda. Three changes were each tried on
   that crossing and at tt (local runs of ``signoff sim``).

   1. KLU in the options, dropped: the run stopped at the same instant.
   2. Clock edges of 5 ns in place of 2 ns, dropped: the run completed,
      but the slower edge moved the decision time from 1.83 to 1.85 ns at
      tt and measured a different clock.
   3. A step cap of 2 ns in place of 10 ns, kept: the run completes at
      every corner and crossing, and the figures at tt, slow and fast are
      those of the 10 ns cap within 0.01 ns and 0.01 mV.

Model
-----

The figures of this section come from the model bench of
``make model-fit`` (``signoff sim`` of the bench model at tt, slow and fast
without the whole-IP mismatch samples, local run), whose block runs and
transistor calibration simulate the extracted core.

Model blocks that failed their operating point under mismatch
   The model bench's first block deck held the six outputs and ical with
   constant sources at their working levels, while the supplies rose from
   0 V. With the mismatch sections of the kit's libraries switched on,
   ngspice found no operating point for some seeds of the short mismatch
   run. The held pins now ramp with the supplies, as the radio's bias
   inputs do, so the operating point starts from 0 V everywhere and the
   transient brings the core up as the whole-IP benches do. Every seed of
   the short mismatch run completes at the three corners.

Code sweep tables that later runs overwrote
   Every block deck of the model bench wrote its currents to one table,
   ``blocks.txt``, so the code sweep's table was gone once the mid-scale and
   mismatch runs had finished, and the DAC transfer picture could not be
   drawn from the run folder. The fits were right, since each run was read
   before the next started. Each block deck now writes a table of its own
   name (``sweep.txt``, ``midscale_-40c.txt`` and so on).

Agreement with the transistors
   The fitted parameters and both calibrations at each corner are below,
   with the rsil degeneration and the filtered gate of the fan-out master's
   cascode. The model's comparator has no offset and its copy has the
   fitted gain, so it ends on the code that an ideal search of the fitted
   line would pick. The transistors end on the same code at every corner,
   and the worst output differs by at most 0.31%, against 1.5% in the row
   model_agreement. With the rppd degeneration the same bench gave 0.36% at
   worst, on codes 22, 45 and 7.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - Mid-scale current, transistors
        - 11.538 uA
        - 10.222 uA
        - 13.463 uA
      * - Trim step
        - 1.459%
        - 1.461%
        - 1.449%
      * - Temperature slope at mid-scale
        - -232 ppm/C
        - -188 ppm/C
        - -277 ppm/C
      * - Copy gain against the outputs
        - -0.005%
        - 0.001%
        - -0.011%
      * - Output sigma, six samples
        - 0.25%
        - 0.32%
        - 0.19%
      * - Copy sigma, six samples
        - 0.16%
        - 0.22%
        - 0.13%
      * - Code, transistors and model
        - 22 and 22
        - 30 and 30
        - 13 and 13
      * - Calibrated current, transistors
        - 10.022 uA
        - 10.083 uA
        - 9.920 uA
      * - Calibrated current, model
        - 10.023 uA
        - 10.073 uA
        - 9.951 uA
      * - model.error_pct
        - 0.015%
        - 0.099%
        - 0.314%

Drift over temperature, a stretch row
   With the degeneration on rppd, the model's outputs rose from about
   7.9 uA at -40 C to about 11.7 uA at 85 C after calibration at 27 C,
   3044 ppm/C at tt, 3049 ppm/C at slow and 3044 ppm/C at fast, against
   1000 ppm/C in the stretch row drift. The degeneration is now rsil, and
   the row is met (see "Reference current against temperature").

A model run that stopped on a planted fault
   With the fault dac_unit_width applied to a copy and the core redrawn and
   extracted, the model bench at tt stopped in its mismatch sample 12, with
   a time step too small at the n-well junction model of the multiplexer
   7.6 us into the supply ramp (local run). The design's own runs at the
   three corners complete, in CI and in ``make model-fit``. The planted
   fault's row is the dac bench's step error, which caught it, so the stop
   costs no check. It is recorded because it shows how little it takes to
   move ngspice onto a failing step during the ramp.

Trim logic flow
---------------

Density rules on a block that is not a die
   The kit's KLayout deck of the OpenROAD flow checks the global density of
   every metal and of active area over the whole layout. On the 140 um die
   of trim_sar alone it reported 15 density and fill violations, and 13
   with the flow's metal fill switched on, while the routing itself had no
   violation (``bash flow/run.sh`` with the density rules on, local runs).
   These rules judge the fill of a finished die, and trim_sar sits inside
   the radio's die, whose fill is set at its top level. Three attempts are
   recorded.

   1. No fill: 15 violations, one each of the Activ, GatPoly, Metal1 to
      Metal5, TopMetal1 and TopMetal2 density and fill rules.
   2. The flow's metal fill (USE_FILL=1): 13 violations.
   3. The kit's KLayout filler script (``filler.py`` with its Activ,
      GatPoly, Metal and TopMetal fill macros) on the routed layout: the
      deck still reported the same 15 rules (local run of the flow's deck
      with its density rules on).

   ``flow/run.sh`` therefore runs the deck with its density rules off, and
   the pending list says so in the row flow_density.

Measurement
-----------

Ramp settle time from the slower generator
   The ramp bench took its time origin from the generator with the larger
   final value. Where one source rose over 10 us and the other over 100 us,
   and the slower one ended higher or equal, the origin fell at the end of
   the slow ramp. The settle time then read 0 us, a figure that cannot
   fail. This happened in order 2 at every corner (vs1 over 100 us to vdd,
   vs2 over 10 us). The origin is now the first instant that the higher of
   the two generators, taken point by point, reaches 2.2 V, or its final
   value where that is 2.2 V or lower. The same tables then give 51.4 to
   52.3 us in order 2. A test with two generators ending at 2.2 V on 10 us
   and 100 us ramps, in both orders, holds the origin to the 10 us
   generator's arrival within 20 ns.

Calibrated value read while the bypass opened
   The calibrated value was read 5 to 7 us after done, inside the bypass's
   opening 3 to 6 us after cal_en falls and before the filter had settled.
   The system bench now calibrates on the higher source, moves sel to the
   other source 1 us after done and back 10 us later, and reads the outputs
   in the run's last 2 us, 14 us after the return. The ramp bench reads
   them in its last 2 us, and the crossing bench 9 to 11 us after done,
   just before its sweep. The measurement gives no calibrated figure when
   the reading window begins less than 10 us after done, so a bench that
   ends too soon fails its rows. Two tests in ``tests/test_measure.py``
   check both windows,
   ``test_system_reads_the_calibrated_value_after_settling`` and
   ``test_crossing_reads_before_the_sweep``.

A shifter hold figure that could not fail
   The shifter bench moved vdda at 0.1 V/us with vddl present and read
   0.05 mV against the 100 mV of the row shifter_hold, a figure that cannot
   fail. It now steps vdda by 1.4 V within 10 ns and back, as a changeover
   does, with vddl present (shifter_hold) and absent (shifter_hold_lost).
   The new case found the shifter's low output lifted without vddl (see
   "Shifter outputs lifted by a fast step without vddl").
