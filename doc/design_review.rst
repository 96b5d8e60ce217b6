Design review
=============

The plan of originbias was reviewed before any circuit was designed, and a
second reading of the plan and the specification added four cases. Each
finding below is a failing case that was worked by hand, with the fix that the
design carries and the test or run that covers it. A case marked *open* is on
the pending list in ``signoff/pending``.
The figures in the failing cases are hand estimates from the plan, not
simulation results. The README's results table gives the simulated figures
of the rows named here, from the schematic.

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
     - ``system`` bench, rows changeover_tt and changeover, stepping +0.7 V at
       slow and -0.7 V at fast.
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
     - The bias coupling must be budgeted for a 1.4 V step. The bypass
       capacitors of pbias and pcasc grew from 1.35 pF to 7.35 pF.
     - project row changeover_wide, 3.6 V to 2.2 V and back at the slow and
       fast corners. *open*: the slow corner still moves the outputs by
       5.07% (local sign-off run, schematic, design notes).
