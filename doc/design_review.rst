Design review
=============

The plan of originbias was reviewed before any circuit was designed, and a
second reading of the plan and the specification added four cases. Each
finding below is a failing case that was worked by hand, with the fix that the
design carries and the test or run that covers it. A case marked *open* is on
the pending list in ``signoff/pending``.
The figures in the failing cases of the first two reviews are hand
estimates from the plan, not simulation results. The later findings quote
the local runs that found them. The datasheet's results table gives the
simulated figures of the rows named here, and the netlist of each.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 37 fixed units the DAC's mid-code was undefined. Code 63 lies only
       44.9% above code 32, under the 45% range limit.
     - high
     - Mid-scale is the mean of codes 31 and 32 with the round cell off, in
       the DAC bench's measurement. The systematic step error is budgeted at
       1% of the LSB.
     - ``dac`` bench at every corner (rows trim_step, trim_range_low,
       trim_range_high), and ``test_dac_figures_of_ideal_sweep`` and
       ``test_dac_worst_step_in_either_place`` in ``tests/test_measure.py``.
   * - 2
     - The search held the code at 0 while the reference settled, so the MSB
       trial stepped ical by 32 units with one cycle to settle and could keep
       a wrong MSB.
     - high
     - ``trim_sar`` holds the code at mid-scale (100000) for the 32-cycle wait,
       each bit takes two cycles and the latch decides 1.5 us after the DAC
       moves.
     - ``system`` bench (rows function_tt, function, calibrated), the project
       row midcode_tt whose target falls between codes 31 and 32, and the
       logic bench, which sweeps the threshold over every code boundary.
   * - 3
     - A changeover at the slow and fast corners steps vdda by 0.7 V in tens
       of ns, and PMOS gate biases referred to ground would move the outputs
       by about 8%.
     - high
     - Every PMOS well outside the multiplexer sits on vdda, pbias and pcasc
       are tied to vdda by cap_cmim, and the fan-out legs sit behind a 2 us
       filter that is bypassed only while calibrating.
     - ``system`` bench, rows changeover_tt and changeover, which calibrate on
       the higher source and step vdda to the other source and back at every
       corner.
   * - 4
     - At the slow corner the sources end at 2.2 V, so a time origin taken
       where a node crosses 2.2 V is never found.
     - high
     - Both origins are the instant the driving generator reaches 2.2 V, or
       its final value where that is 2.2 V.
     - ``ramp`` and ``startup`` benches at the slow corner, and
       ``test_origin_of_ramp_ending_exactly_at_level`` in
       ``tests/test_measure.py``.
   * - 5
     - With nearly equal sources the well floats. Its DC level is then set by
       gmin against the junctions, and a rising pair of sources can bridge
       through the deselected pass device. With vddl absent both pass gates
       float.
     - high
     - The multiplexer carries its n-well junction and vertical pnp, the well
       bench states its gmin, and the pass gates are held off without vddl.
     - ``well`` bench at every corner, the ``ramp`` bench's bridge_ua, and the
       ``muxramp`` bench's case with vddl absent.
   * - 6
     - The quiescent table counted 15 uA for the calibration copy where it
       takes 20 uA.
     - medium
     - cal_en turns the seventh leg, the copy and the preamplifier off once
       done rises.
     - ``system`` bench, row quiescent.
   * - 7
     - The reference sat at the slow edge of the DAC's reach.
     - medium
     - Mid-scale is about 11.5 uA at typical, and the reference file states
       its branch current and inversion level.
     - project rows midscale_low and midscale_high on the ``dac`` bench at every
       corner.
   * - 8
     - Plain diode loads would put the preamplifier's output near 1.3 V, above
       the latch supply at the slow corner.
     - medium
     - The preamplifier's loads set its output common mode to 0.6 to 0.8 V.
     - project rows comparator_common_mode, comparator_headroom and
       comparator_decision on the ``comparator`` bench at every corner.
   * - 9
     - The CPU estimate of a system run was optimistic.
     - low
     - A system run is budgeted at 2.5 CPU minutes.
     - the system run time and the CI wall time, recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The level shifters were proven to flip only at 2.2 V. At 3.6 V with
       vddl 1.08 V, ss and -40 C the cross-coupled PMOS is about 2.4 times
       stronger and a shifter could stick. The crossing bench judged outputs
       only against their own calibrated value, so a stuck DAC bit passed.
     - high
     - Every shifter must flip both ways at 3.6 V, vddl 1.08 V, ss, -40 C.
       The crossing and ramp benches also hold the calibrated outputs to
       10 uA within 4%.
     - project rows shifter_flip_high_rise and shifter_flip_high_fall on the
       ``shifter`` bench at the slow corner with vdda at 3.6 V, and project
       rows crossing_calibrated and ramp_calibrated at every corner. The
       README's results table gives their figures.
   * - 11
     - With unequal ramps the selected source can still be below the
       reference's start-up when the first bit is decided, and the outputs
       end near 16.8 uA.
     - high
     - sel must select the higher source from power-up until done rises
       (Ports, in the README).
     - project row unequal_ramps on the ``ramp`` bench, one source on a
       10 us ramp and the other on 100 us in both orders, with sel on the
       higher source, held to 10 uA within 4% at every corner.
   * - 12
     - A changeover during calibration disturbs a bit decision while the
       filter is bypassed, and the search has no redundancy.
     - high
     - ``trim_sar`` synchronises sel and restarts the search at mid-scale when
       sel moves before done.
     - the logic bench's restart case, and the project row
       search_changeover_tt, which moves sel 0.1 us before the third bit
       decision at the typical corner.
   * - 13
     - The changeover is budgeted for 0.7 V, but the sources allow a 1.4 V
       step from 3.6 V to 2.2 V.
     - medium
     - The changeover is budgeted at 2.5% for a 1.4 V step. The bypass
       capacitors of pbias and pcasc grew from 1.35 pF to 7.35 pF, and the
       fan-out now holds its legs' gate through every sel move (design
       notes).
     - project rows changeover_wide and changeover_early_wide, 3.6 V to
       2.2 V and back at every corner.

Review of the first milestone as built
--------------------------------------

The circuit of the first milestone changed the plan in places that the
earlier reviews had not seen: the self-biased well assist, the vddl detector
latch, the break-before-make gate drivers, the bypass capacitors on pbias and
pcasc, the restart on sel and the co-simulated logic. This review read the
landed netlists and ran the landed benches at the three corners on the
schematic. Each row names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Without mismatch at the fast corner the search ended on code 7 at
       2.04%, where the DAC's static sweep puts 10 uA between codes 7 and 8.
       ical carries about 6.3 pF on 60 kOhm, and a 1.5 us slot left about
       0.6 LSB of the bit-4 trial unsettled.
     - high
     - The slots of bits 5 to 0 are 2, 3, 3, 3, 3 and 2 cycles, and done
       rises 54 cycles after start. The preamplifier's filter is sized for
       the kickback alone. The fan-out bypass opens 3 to 6 us after cal_en
       falls, so the calibration leg's switch-off no longer pulls the
       outputs low while the calibrated value is read.
     - project rows search_settling (``settle`` bench, at most 0.1 LSB at
       every corner) and calibrated_nominal (system bench without mismatch,
       at most 1.4% at every corner).
   * - 15
     - The calibration copy worked at other drain voltages than the outputs.
       The seventh leg's cascode drain sat one PMOS diode below vdda, so the
       copy leg sank more than an output and every output ended low.
     - medium
     - A replica-biased second cascode holds the seventh leg's drain near the
       output level, and the PMOS diode and copy are cascoded from pcasc.
     - project row copy_tracking (``copy`` bench, at most 0.3% on 3.6 V and
       on 2.2 V at every corner).
   * - 16
     - A sel move in the last cycles of a search, or a sel pulse shorter
       than a clock period, was never seen, so the search did not restart.
     - medium
     - Two toggles clocked by the rising and falling edges of sel record
       every move, and a two-stage synchroniser brings it to the clock. Any
       move before the last decision restarts the search at mid-scale, and
       done rises three cycles after that decision. A move in those three
       cycles is not seen, since the code is final by then.
     - the logic bench's cases for a move before every decision and for
       pulses between two clock edges, on the RTL and the mapped netlist,
       and project rows search_late_sel_tt and search_late_sel_restart_tt
       (system bench, sel 0.3 us before the last decision at the typical
       corner).
   * - 17
     - The well assist drove current back into the lower source at power-up.
       With vs1 on a 10 us ramp and vs2 on 100 us, 77 pC flowed into vs2 at
       typical, 68 uA at the peak, because the assist took its bias from
       vwell, decided wrongly near 1 V and tied the well to vs2.
     - high
     - A PMOS beside each assist buffer, its gate on one source and its
       source on the other, holds the switch beside the lower source off
       whenever the sources are a threshold apart. *open*: the assist still
       acts before its bias is established (design notes).
     - project rows ramp_backflow and unequal_ramps_backflow (``ramp``
       bench, at most 2 uA into either source, both sources together on
       10 us and 100 us ramps, and 10 us against 100 us in both orders, at
       every corner), and ``test_ramp_origin_*`` in
       ``tests/test_measure.py`` for the time origin of equal final values.
   * - 18
     - ``make typical`` failed on a fresh checkout, because it ran the eight
       typical mismatch samples and three of them stopped in ngspice at a
       latch decision. The rows calibrated, crossing, crossing_code and ramp
       stayed open only because runs stopped.
     - high
     - The whole-IP benches cap the step at 10 ns and build the clock pin's
       5 ns edges from ten stacked segments, which keep the step short while
       the clock buffer switches (design notes). ``make typical`` runs the
       typical case without the mismatch samples.
     - the sign-off run in CI, in which every whole-IP run completed at
       every corner and sample, and ``make typical`` on a clean clone.

Review of the third milestone as built
--------------------------------------

Building the model, the logic's benches and the datasheet, and moving the
whole-IP benches onto the extracted core, found these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The whole-IP benches simulated the core's schematic, because a run on
       Magic's extraction took about three times as long, so no row of the
       whole IP was met on the drawn core.
     - high
     - ``scripts/merge_units.py`` reduces the extraction to the
       schematic's devices with Magic's wiring, and every whole-IP bench
       and the model bench simulate it.
     - the sign-off run in CI, and ``tests/test_extraction.py``.
   * - 20
     - The first reduced netlist dropped the schematic's fingers, so the
       mid-scale current read 11.77 uA where Magic's full netlist gives
       11.53 uA, and the system run at tt ended two codes low.
     - high
     - The merged device takes every size parameter of the schematic's
       instance, fingers included. The merge fails when the drawn units do
       not add up to the schematic's width.
     - ``test_merged_device_keeps_the_schematic_fingers`` and
       ``test_main_fails_when_widths_do_not_add_up`` in
       ``tests/test_extraction.py``.
   * - 21
     - On the extracted core, both sources rising together on 10 us ramps
       drove 5.1 uA into vs2 at tt, as the well assist made its new switch
       before the old one had broken.
     - high
     - The assist's second inverter has its threshold near the top, so one
       switch makes only once the other has broken (design notes).
     - rows ramp_backflow and unequal_ramps_backflow on the extracted core
       at every corner, and the well and muxramp benches, which hold the
       well's droop and the multiplexer's rows.
   * - 22
     - The model bench wrote every block run into one table, so the code
       sweep's table was gone by the time the DAC transfer was drawn.
     - low
     - Each block run writes a table of its own name.
     - ``make plots``, which draws the DAC transfer from the model bench's
       run folder.
   * - 23
     - After calibration at 27 C the outputs drift by about 3000 ppm/C,
       against 1000 ppm/C in the stretch row drift.
     - medium
     - The reference's degeneration is rsil, whose rise with temperature
       cancels the thermal voltage's, and the drift is 191 to 273 ppm/C.
     - the model bench's drift figure in CI and ``make sweep-temperature``.
   * - 24
     - On the extracted core the changeover of sel from 3.6 V to 2.2 V and
       back moves the outputs by about 10%, against 5%.
     - medium
     - The fan-out's legs are thick-oxide and hold their gate through
       every move of sel (row 25, design notes).
     - project row changeover_wide at every corner, in both directions.

Review of the built specification
---------------------------------

When this review was held, the CI run of the built design met 59 of the
60 rows. The review read the specification, the plan and the landed
netlists, benches and measurements, worked cases by hand, and ran further
cases on the extracted core at the three corners. Each row names the fix
that the design now carries and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Every bias rides on vdda, so a changeover from 3.6 V to 2.2 V and
       back reached the outputs through the reference's recovery, 8.48% at
       slow and 5.99% at fast against 5% (CI run). pbias fell 26 mV less than vdda,
       and the reference restored it over about 2 us, which the 2 us
       fan-out filter passed. A longer filter could not help while the
       legs were thin-oxide, since their gates' leak already offset the
       outputs by 0.56% at fast through the filter's resistor.
     - high
     - The fan-out's master and legs are thick-oxide, and a hold switch
       lets the legs' gate float from every edge of sel until 4.2 to
       6.7 us after the last one. The multiplexer takes a delayed copy of
       sel, so the hold is engaged 36 to 62 ns before vdda moves, and the
       bypass gate is frozen while the hold is engaged. The disturbance is
       budgeted at 2.5% for a 1.4 V step (design notes).
     - project rows changeover_wide and changeover_early_wide at every
       corner, in both directions, and rows hold_pedestal and hold_droop
       on the ``hold`` bench.
   * - 26
     - A sel move just after done reached unfiltered outputs. The bypass
       opened 3 to 6 us after cal_en fell, and the trim logic had stopped
       listening to sel at the last decision, so the legs' gate still sat
       on itrim. With sel moving about 1 us after done the outputs moved by
       18.0% at slow, 9.9% at fast and 14.9% at tt with vs2 at 2.2 V. The
       changeover rows passed only because sel moved 7 us after done.
     - high
     - The hold engages at any edge of sel whether or not the bypass is
       closed, and the bypass stays as it is until the hold releases. The
       trim logic moves round and cal_en two cycles before done, so the
       copy leg's switch-off kick is over by done.
     - project row changeover_early at every corner, with sel moving 1 us
       after done.
   * - 27
     - The changeover rows moved vdda one way at each corner, and the slow
       corner calibrated on the lower source, against the rule that sel
       selects the higher source until done. Calibrated on 2.9 V and
       stepping down to 2.2 V, the slow corner moved by 3.83% where the
       step up gave 3.31%.
     - medium
     - The system bench calibrates on the higher source, moves sel to the
       other source 1 us after done and back 10 us later.
     - the changeover rows at every corner, each calibrating on the higher
       source and moving both ways.
   * - 28
     - The vddl detector is a latch that only power-up clears. With vddl
       present through power-up and then removed, a pass device stayed on
       at every corner, 30 uA into a 100 kOhm load 50 us later, so the
       block kept drawing current from the coin cell while the radio's
       logic slept.
     - high
     - A level detector of vddl.
     - mux_off rows on a 10 ms ramp without vddl and after vddl is
       removed.
   * - 29
     - Two measurements could not see what they claimed. The calibrated
       value was read 5 to 7 us after done, inside the bypass's opening and
       before the filter settled. shifter_hold moved vdda at 0.1 V/us with
       vddl present and read 0.05 mV against 100 mV, a figure that cannot
       fail.
     - medium
     - The system bench reads the outputs in the run's last 2 us, 14 us
       after sel returns, the crossing bench 9 to 11 us after done, just
       before its sweep, and the ramp bench in its last 2 us. The
       measurement gives no figure when its window begins less than 10 us
       after done. The shifter bench steps vdda by 1.4 V within 10 ns, with
       vddl present and absent, and the level shifter gained two
       cross-coupled keeper NMOS, which hold its low output low without
       vddl (design notes).
     - project rows shifter_hold and shifter_hold_lost with the 10 ns step,
       the reading windows of the ``system``, ``crossing`` and ``ramp``
       benches, and ``test_system_reads_the_calibrated_value_after_settling``
       and ``test_crossing_reads_before_the_sweep`` in
       ``tests/test_measure.py``.
   * - 30
     - The documents claimed vwell at the higher source through power-up
       and crossings, and a 27 C code within 2% over temperature. Neither
       held on transistors.
     - low
     - The documents say where each holds.
     - No row. Row mux_backflow stays *open*.
