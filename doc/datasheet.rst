originbias datasheet
====================

originbias is a calibrated bias block for a low-power radio on IHP SG13G2.
It sinks six 10 uA currents for the LNA, mixer and VCO bias inputs, and a
calibration at start-up trims every output to within 4% of 10 uA against an
external 60 kOhm resistor and the radio's 0.6 V reference. The block runs
from either of two sources, a coin cell (vs1) and a harvester store (vs2),
through a high-side multiplexer whose PMOS wells follow the higher source,
so that the bias stays alive through every changeover between them.

This guide tells you how to connect and start the block, what it delivers,
and where each figure comes from.

Design
------

.. code-block:: text

    vs1 ──┬─────────────┐                            vddl (1.2 V) domain
    vs2 ──┤ supply_mux  ├── vdda ──┬───────────┬────────────────┬────────────┐
    sel ──┤ well pair,  │  vwell   │           │                │            │
          │ assist,     │      reference    trim_dac ◄── level_shifter ◄── trim_sar ◄── clk, rst_n, start, sel
          │ shifters    │     (beta mult.)  (6 bit + half)  (code, round, cal_en)  │  ──► done, code
          └─────────────┘          │ pbias, pcasc  │ itrim                         │
                                   └───────────────┴──► fanout ──► iout[5:0], six 10 uA sinks
                                                         └──► PMOS copy ──► ical ──► 60 kOhm, external
                                                                                  │
                                                 vref (0.6 V) ──► preamp ──► strongarm ──► comp

    sel ──► hold_timer ──► sel_late to supply_mux, track to fanout (holds the legs' gate)

The multiplexer passes the selected source to vdda through PMOS pass
devices. A cross-coupled pair holds their common well, vwell, at the higher
of the two sources, a comparator assist holds it there when the sources are
nearly equal, and level shifters referred to vwell drive the pass devices,
so that, while the sources stand still, no pass device's drain junction
opens into its well. While they rise together or cross, the well can trail
the higher source for microseconds.

A cascoded beta multiplier on an rsil resistor sets the bias. The resistor's
rise with temperature cancels that of the thermal voltage across it, so the
calibrated outputs move by 191 to 273 ppm/C (model bench, CI run, see
"Long sweeps"). A trim DAC of
37 fixed units, six binary bits and a half-unit round cell mirrors it into
the fan-out, whose master feeds six cascoded NMOS sinks and, while
calibrating, a seventh leg whose PMOS copy drives ical. The master and the
legs are thick-oxide devices, so their gate does not leak, and a hold
timer keeps that gate on its capacitance through every move of sel. The trim logic,
trim_sar, runs a six-bit successive-approximation search on the comparator's
decision of ical against vref, then adds the half unit. Its code lives in
the 1.2 V domain, so it survives every changeover of the analog supply.

The multiplexer, the reference and the DAC with its level shifters are
drawn as one cell, the core. The fan-out, the comparator and the logic are
leaf cells of the top level.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vs1, vs2
     - supply
     - 2.2 to 3.6 V each, from 0 V at power-up
     - coin cell and harvester store
   * - vddl
     - supply
     - 1.08 to 1.32 V
     - trim logic, latch and shifter inputs
   * - vss
     - ground
     -
     - substrate and return
   * - sel
     - input
     - vddl
     - 0 selects vs1, 1 selects vs2
   * - clk
     - input
     - vddl
     - 1 MHz calibration clock, which may stop once done is high
   * - rst_n
     - input
     - vddl
     - asynchronous reset of the trim logic, active low
   * - start
     - input
     - vddl
     - a rising edge starts a calibration
   * - done
     - output
     - vddl
     - high while the trim code is valid
   * - code[5:0]
     - output
     - vddl
     - the trim code, for test
   * - iout[5:0]
     - output
     - 0.5 to 1.0 V
     - 10 uA sinks
   * - ical
     - output
     - 0 to 1 V
     - PMOS copy of the trimmed current into the external 60 kOhm, live while calibrating
   * - vref
     - input
     - 0.6 V
     - calibration reference from the radio

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Each source, vs1 and vs2
     - 2.2 to 3.6 V, ramping from 0 V in 10 to 100 us
   * - Logic supply, vddl
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Output voltage, iout[5:0]
     - 0.5 to 1.0 V
   * - Calibration network
     - 60 kOhm with 5 pF at ical, 0.6 V behind 1 kOhm with 10 pF at vref
   * - Calibration clock
     - 1 MHz

The sign-off corners are tt (3.0 V sources, vddl 1.2 V, 27 C), slow (ss
devices, 2.2 V, vddl 1.08 V, -40 C, worst-case passives) and fast (ff
devices, 3.6 V, vddl 1.32 V, 85 C, best-case passives).

Normal operation
----------------

1. Hold rst_n low and select the higher source with sel while the sources
   rise. Both pass devices stay off while vddl is absent. Once the sources
   are up, the well pair holds vwell at the higher source. While the
   sources rise together to unequal levels, vwell can follow the lower one,
   and current then flows from the higher source into the lower (see
   "Open items").
2. Release rst_n once vddl is up. The reference starts once vdda passes
   about 1.7 V.
3. Raise start once the higher source has passed 2.2 V. trim_sar
   synchronises start in two cycles, raises cal_en, which powers the
   preamplifier and the calibration copy and bypasses the fan-out filter,
   and holds the code at mid-scale (100000) for 32 cycles while the
   reference settles.
4. The search then decides the six bits, MSB first. A bit is kept when ical
   is below vref. The upper bits step ical furthest, so their slots are
   longer.
5. One cycle after the last decision round adds half an LSB and cal_en
   falls, while the fan-out's bypass still holds the outputs to the master.
   Two cycles later done rises, 54 cycles after start, 54 us at 1 MHz. You
   may stop the clock after that.

.. list-table:: Search schedule
   :header-rows: 1

   * - Bit
     - 5 (MSB)
     - 4
     - 3
     - 2
     - 1
     - 0 (LSB)
   * - Slot, cycles
     - 2
     - 3
     - 3
     - 3
     - 3
     - 2
   * - Settling before the decision, us
     - 1.5
     - 2.5
     - 2.5
     - 2.5
     - 2.5
     - 1.5

After calibration you may move sel at any time. The code is held in the
1.2 V domain. Every edge of sel starts the hold timer, which opens a switch
between the fan-out's master and its legs' gate before the multiplexer
moves vdda, and closes it 4.2 to 6.7 us after the last edge, once the
reference has recovered. The outputs hold on the legs' gate meanwhile.

Special cases
-------------

* sel must select the higher source from power-up until done rises. A
  calibration that starts while the selected source is still below about
  1.5 V decides its bits on a reference that has not started.
* Every edge of sel before the last decision, even a pulse shorter than a
  clock period, restarts the search at mid-scale, and done then rises 54
  cycles after the restart. A move after the last decision changes nothing.
* A new rising edge of start after done runs a new calibration.
* The fan-out filter's bypass opens 3 to 6 us after cal_en falls, 1 to
  4 us after done. A move of sel while it is still closed holds the outputs
  about 0.5% away from their filtered value until the hold releases.

Performance
-----------

Every figure in this section names the run that made it and the netlist
that it comes from. "extracted core" means that the run simulated the
drawn core's extraction, reduced to the schematic's devices with Magic's
wiring capacitance, beside the schematics of the fan-out, the comparator
and the logic's buffers, with the trim logic as RTL in Icarus. "schematic"
means a block bench on the block's own schematic. signoff's log calls every
whole-IP figure "on the schematic", which the pending list records.

Rows of the specification and of the project
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives each row's worst figure at each corner, beside its limit,
from the CI run of commit 4ac60f2, ``.ci/run`` on a clean clone. A blank
cell is a corner that the row does not ask for. The calibrated row is the
worst of eight mismatch samples at each corner. The table is written by
``scripts/results_table.py`` from the run's values. The rows
model_agreement and drift are left out, because that run's model bench
stopped at the fast corner (design notes), and the section "Model" gives
them. mux_backflow and mux_off_slow_ramp are left out because some of
their runs stop, and "Open items" gives their figures. The rows
ramp_backflow and unequal_ramps_backflow ramp both sources from 0 V to
levels at most 0.1 V apart, together on 10 us and on 100 us ramps, and one
on 10 us against the other on 100 us in both orders. No back-flow row of
the whole IP covers sources that rise together to levels further apart.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Netlist
     - Limit
     - tt
     - slow
     - fast
   * - calibrated
     - system
     - extracted core
     - at most 4 %
     - 1.41 %
     - 1.36 %
     - 1.45 %
   * - function_tt
     - system
     - extracted core
     - at most 4 %
     - 0.0757 %
     -
     -
   * - function
     - system
     - extracted core
     - at most 4 %
     - 0.0757 %
     - 0.776 %
     - 0.804 %
   * - changeover_tt
     - system
     - extracted core
     - at most 5 %
     - 0.431 %
     -
     -
   * - changeover
     - system
     - extracted core
     - at most 5 %
     - 0.431 %
     - 0.886 %
     - 0.637 %
   * - quiescent
     - system
     - extracted core
     - at most 60 uA
     - 23.7 uA
     -
     -
   * - uncalibrated
     - system
     - extracted core
     - no limit
     - 16 %
     - 2.88 %
     - 34.9 %
   * - well
     - well
     - schematic
     - at most 250 mV
     - 24.6 mV
     - 15.3 mV
     - 28 mV
   * - ramp
     - ramp
     - extracted core
     - at most 100 us
     - 51.5 us
     - 51.9 us
     - 51.8 us
   * - crossing
     - crossing
     - extracted core
     - at most 5 %
     - 2.87 %
     - 3.3 %
     - 2.35 %
   * - crossing_code
     - crossing
     - extracted core
     - at most 0
     - 0
     - 0
     - 0
   * - output_regulation
     - outreg
     - schematic
     - at most 2 %
     - 0.052 %
     - 0.0363 %
     - 0.106 %
   * - startup
     - startup
     - schematic
     - at most 20 us
     - 10.5 us
     - 10.2 us
     - 9.47 us
   * - trim_step
     - dac
     - schematic
     - at most 1.5 %
     - 1.46 %
     - 1.46 %
     - 1.46 %
   * - trim_range_low
     - dac
     - schematic
     - at least 45 %
     - 46 %
     - 46 %
     - 46 %
   * - trim_range_high
     - dac
     - schematic
     - at least 45 %
     - 46 %
     - 46 %
     - 46 %
   * - logic_bench
     - logic
     - RTL, mapped netlist and model
     - at most 0
     - 0
     -
     -
   * - logic_reset
     - logic
     - RTL, mapped netlist and model
     - at most 0
     - 0
     -
     -
   * - flow_setup_slack
     - flow
     - routed logic
     - at least 0 ns
     - 98.6 ns
     -
     -
   * - flow_hold_slack
     - flow
     - routed logic
     - at least 0 ns
     - 0.12 ns
     -
     -
   * - flow_violations
     - flow
     - routed logic
     - at most 0
     - 0
     -
     -
   * - function_cells_tt
     - system_cells
     - extracted core
     - at most 4 %
     - 0.0488 %
     -
     -
   * - midcode_tt
     - system
     - extracted core
     - at most 4 %
     - 0.154 %
     -
     -
   * - search_changeover_tt
     - system
     - extracted core
     - at most 4 %
     - 0.0496 %
     -
     -
   * - calibrated_nominal
     - system
     - extracted core
     - at most 1.4 %
     - 0.0757 %
     - 0.776 %
     - 0.804 %
   * - search_late_sel_tt
     - system
     - extracted core
     - at most 4 %
     - 0.0499 %
     -
     -
   * - search_late_sel_restart_tt
     - system
     - extracted core
     - at least 80 us
     - 103 us
     -
     -
   * - changeover_wide
     - system
     - extracted core
     - at most 5 %
     - 1.44 %
     - 2.41 %
     - 1.29 %
   * - changeover_early
     - system
     - extracted core
     - at most 5 %
     - 0.431 %
     - 0.886 %
     - 0.612 %
   * - changeover_early_wide
     - system
     - extracted core
     - at most 5 %
     - 1.44 %
     - 2.41 %
     - 1.29 %
   * - crossing_calibrated
     - crossing
     - extracted core
     - at most 4 %
     - 0.12 %
     - 0.739 %
     - 0.726 %
   * - ramp_calibrated
     - ramp
     - extracted core
     - at most 4 %
     - 0.0729 %
     - 0.662 %
     - 0.737 %
   * - unequal_ramps
     - ramp
     - extracted core
     - at most 4 %
     - 0.0586 %
     - 0.645 %
     - 0.723 %
   * - ramp_backflow
     - ramp
     - extracted core
     - at most 2 uA
     - 1.41 uA
     - 0.15 uA
     - 1.32 uA
   * - unequal_ramps_backflow
     - ramp
     - extracted core
     - at most 2 uA
     - 1.3 uA
     - 0.863 uA
     - 0.927 uA
   * - midscale_low
     - dac
     - schematic
     - at least 7.6 uA
     - 11.5 uA
     - 10.2 uA
     - 13.4 uA
   * - midscale_high
     - dac
     - schematic
     - at most 16.8 uA
     - 11.5 uA
     - 10.2 uA
     - 13.4 uA
   * - dac_step_error
     - dac
     - schematic
     - at most 0.01 LSB
     - 6.84e-05 LSB
     - 0.000463 LSB
     - 2.82e-05 LSB
   * - dac_headroom
     - dac
     - schematic
     - at most 0.1 %
     - 0.0255 %
     - 0.0163 %
     - 0.000693 %
   * - reference_line
     - startup
     - schematic
     - at most 1 %/V
     - 0.0372 %/V
     - 0.0337 %/V
     - 0.0575 %/V
   * - reference_zero_start
     - startup
     - schematic
     - at most 20 us
     - 13.1 us
     - 13.3 us
     - 12.4 us
   * - shifter_flip_high_rise
     - shifter
     - schematic
     - at most 50 ns
     -
     - 1.63 ns
     -
   * - shifter_flip_high_fall
     - shifter
     - schematic
     - at most 50 ns
     -
     - 0.716 ns
     -
   * - shifter_rise
     - shifter
     - schematic
     - at most 50 ns
     - 1.68 ns
     - 2.37 ns
     - 1.45 ns
   * - shifter_fall
     - shifter
     - schematic
     - at most 50 ns
     - 0.394 ns
     - 0.66 ns
     - 0.259 ns
   * - shifter_hold
     - shifter
     - schematic
     - at most 100 mV
     - 70.6 mV
     - 42.4 mV
     - 56.4 mV
   * - shifter_hold_lost
     - shifter
     - schematic
     - at most 100 mV
     - 67.7 mV
     - 41 mV
     - 54.6 mV
   * - mux_well_plan
     - well
     - schematic
     - at most 150 mV
     - 24.6 mV
     - 15.3 mV
     - 28 mV
   * - mux_drop
     - muxramp
     - schematic
     - at most 50 mV
     - 6.96 mV
     - 9.42 mV
     - 5.61 mV
   * - mux_off
     - muxramp
     - schematic
     - at most 0.1 uA
     - 3.16e-05 uA
     - 4.42e-06 uA
     - 0.00276 uA
   * - mux_bbm_gap
     - muxramp
     - schematic
     - at most 20 ns
     - 2.58 ns
     - 2.63 ns
     - 2.59 ns
   * - mux_bbm_order
     - muxramp
     - schematic
     - at least 0 ns
     - 2.54 ns
     - 2.63 ns
     - 2.58 ns
   * - mux_bbm_order_high
     - muxramp
     - schematic
     - at least 0 ns
     -
     - 1.74 ns
     -
   * - mux_bbm_droop
     - muxramp
     - schematic
     - at most 100 mV
     - 4.47 mV
     - 5 mV
     - 0.951 mV
   * - mux_bridge
     - muxramp
     - schematic
     - at most 2 uA
     - 0.0964 uA
     - 0.879 uA
     - 0.0617 uA
   * - mux_quiescent
     - muxramp
     - schematic
     - at most 0.5 uA
     - 0.177 uA
     - 0.176 uA
     - 0.34 uA
   * - hold_pedestal
     - hold
     - schematic
     - at most 0.3 %
     - 0.073 %
     - 0.0821 %
     - 0.0685 %
   * - hold_droop
     - hold
     - schematic
     - at most 0.3 %
     - 0.0172 %
     - 0.0194 %
     - 0.0161 %
   * - hold_duration_short
     - hold
     - schematic
     - at least 4 us
     - 5.08 us
     - 6.43 us
     - 4.12 us
   * - hold_duration_long
     - hold
     - schematic
     - at most 8 us
     - 5.15 us
     - 6.52 us
     - 4.17 us
   * - hold_lead
     - hold
     - schematic
     - at least 10 ns
     - 45.8 ns
     - 62.1 ns
     - 35.8 ns
   * - hold_quiescent
     - hold
     - schematic
     - at most 300 nA
     - 10 nA
     - 15.6 nA
     - 59.3 nA
   * - mux_backflow_alone
     - muxpower
     - schematic
     - at most 2 uA
     - 0.107 uA
     - 0.118 uA
     - 0.0924 uA
   * - mux_lower_steady
     - muxpower
     - schematic
     - at most 10 nA
     - 0.00539 nA
     - 0.0014 nA
     - 0.825 nA
   * - mux_off_lost
     - muxpower
     - schematic
     - at most 0.1 uA
     - 7.2e-05 uA
     - 3.7e-06 uA
     - 0.00272 uA
   * - comparator_common_mode
     - comparator
     - schematic
     - at least 0.6 V
     - 0.716 V
     - 0.687 V
     - 0.743 V
   * - comparator_headroom
     - comparator
     - schematic
     - at most 0.8 V
     - 0.716 V
     - 0.687 V
     - 0.743 V
   * - comparator_decision
     - comparator
     - schematic
     - at most 200 ns
     - 1.83 ns
     - 2.45 ns
     - 1.53 ns
   * - comparator_correct
     - comparator
     - schematic
     - at least 1
     - 1
     - 1
     - 1
   * - comparator_kickback
     - comparator
     - schematic
     - at most 0.9 mV
     - 0.37 mV
     - 0.259 mV
     - 0.518 mV
   * - copy_tracking
     - copy
     - schematic
     - at most 0.3 %
     - 0.00554 %
     - 0.0258 %
     - 0.00477 %
   * - search_settling
     - settle
     - schematic
     - at most 0.1 LSB
     - 0.0366 LSB
     - 0.0478 LSB
     - 0.0375 LSB

Errors before and after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The system bench reads each output at mid-scale late in the settling wait
(untrimmed) and after calibration, in the nominal run and the eight
mismatch samples at each corner (CI run of commit 4ac60f2, extracted
core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed, nominal
     - Untrimmed, worst with mismatch
     - Calibrated, nominal
     - Calibrated, worst with mismatch
     - Codes
   * - tt
     - 16.0%
     - 18.6%
     - 0.08%
     - 1.41%
     - 21 to 23
   * - slow
     - 2.9%
     - 5.5%
     - 0.78%
     - 1.36%
     - 28 to 31
   * - fast
     - 34.9%
     - 37.5%
     - 0.80%
     - 1.45%
     - 13 to 14

Model
~~~~~

The Verilog-A model in ``model/originbias.va`` takes its parameters from
block runs of the extracted core and the fan-out at each corner, and
``model/README.md`` gives its equations. The table gives the fits and both
calibrations of the model bench in the CI run. The calibration on
transistors runs the system bench's deck, and the one on the model runs
the same trim logic through d_cosim against the model's outputs and a
comparator model without offset.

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

The model agrees with the transistors within 0.32% at every corner,
against 1.5% in the row model_agreement. The model's search has no
comparator offset and its outputs settle at once, so where 10 uA falls
very near the boundary between two codes, the model and the transistors
can end one code apart, 1.46%. In the CI run both end on the same code at
each of the three corners.

Long sweeps
~~~~~~~~~~~

Both sweeps run on the model in ngspice with the trim logic co-simulated
through Verilator, with the parameters of ``make model-fit`` (a local run
of the model bench at the three corners). They are make targets outside
CI. The figures and pictures of this section come from runs of the design
before the thick-oxide fan-out and the hold, and were not run again for
the present design.

``make sweep-mismatch`` draws the six outputs, the copy and the
comparator's offset of each calibration from the fitted spreads, with seed
1, and calibrates 200 times at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibrations
     - Failed
     - Worst error
     - Mean error
     - Codes
   * - tt
     - 200
     - 0
     - 0.99%
     - 0.28%
     - 22
   * - slow
     - 200
     - 0
     - 1.80%
     - 0.75%
     - 29 to 30
   * - fast
     - 200
     - 0
     - 1.58%
     - 0.50%
     - 13 to 14

Each error is the worst of the six outputs of a calibration against 10 uA.
Every calibration meets the 4% of the specification. The model draws the
spreads from six mismatch samples of the model bench, so its tails are an
estimate, and the eight transistor samples of the system bench in the
table above reach 1.57% at worst.

.. image:: model_mismatch_error.png

``make sweep-temperature`` calibrates the nominal model at 27 C and holds
its code from -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sources
     - Code at 27 C
     - Current at 27 C
     - At -40 C
     - At 85 C
     - Drift
   * - tt
     - 3.0 V
     - 22 with round
     - 10.023 uA
     - 10.179 uA
     - 9.889 uA
     - 232 ppm/C
   * - slow
     - 2.2 V
     - 30 with round
     - 9.946 uA
     - 10.073 uA
     - 9.836 uA
     - 191 ppm/C
   * - fast
     - 3.6 V
     - 12 with round
     - 9.913 uA
     - 10.094 uA
     - 9.756 uA
     - 273 ppm/C

The code at 27 C differs from the code at each corner's own temperature,
since the slow corner is fitted at -40 C and the fast corner at 85 C.

.. image:: model_current_temperature.png

The outputs fall with temperature by 191 to 273 ppm/C, against the
1000 ppm/C of the stretch row drift. The reference's rsil degeneration
rises with temperature about as fast as the thermal voltage across it, so
in the model a calibration at 27 C holds the outputs within 2% of it from
-40 to 85 C. The model's slope is a straight line between block runs at
-40 and 85 C. On transistors the outputs rise faster towards -40 C, and a
27 C code there moves them by more than 2%, so calibrate at the working
temperature where you need 2%.

Curves
~~~~~~

The DAC transfer comes from the model bench's code sweep of the extracted
core at tt (``make model-fit``, local run). The code moves every 2 us, and
each point is read at the end of its hold.

.. image:: dac_transfer.png

The changeover picture below still shows the design before the fan-out's
hold, from the system bench at tt (``make plot-runs``, local run,
extracted core), where sel moved vdda from vs1 at 3.0 V to vs2 at 2.9 V
after calibration. It was not redrawn for the present design. ``make
plot-runs`` and ``make plots`` now draw it from the wide changeover at tt,
3.6 V to 2.2 V 1 us after done and back 10 us later, and the rows
changeover, changeover_early and changeover_wide above give its figures.

.. image:: changeover.png

The crossing comes from the crossing bench at tt with sel on vs1 at 2.9 V
(``make plot-runs``, local run, extracted core), where vs2 sweeps from
2.2 V to 3.6 V and back at 0.1 V/us after calibration.

.. image:: crossing.png

The common well comes from DC sweeps of vs1 at five levels of vs2 with
either source selected (``make plot-runs``, local run, the multiplexer's
schematic with its well junction).

.. image:: well.png

Trim logic
----------

``trim_sar`` is synthesised with Yosys to sg13g2_stdcell and taken through
the kit's stock OpenROAD flow by ``flow/run.sh``, timed at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate.
Its benches check it as RTL, as the mapped netlist and around the model.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Reset test in Icarus, RTL and mapped netlist, logic.unknown_outputs
     - 0
   * - Short bench in Icarus, RTL and mapped netlist
     - 0 failed checks
   * - Bench around the model, 163 cases (every code boundary from both
       sides, both ends of the range, sel moves and pulses in every slot,
       second starts)
     - 0 failed checks
   * - logic.failures, all three benches
     - 0
   * - Worst setup slack, slow and fast corners, 5% derate
     - 98.6 ns
   * - Worst hold slack
     - 0.119 ns
   * - Router, antenna and rule check violations
     - 0
   * - Mapped cells
     - 104

All figures come from the CI run. The clock period is 1000 ns.

The flow's rule check runs without the deck's global density rules, which
judge the fill of a whole die. On the 140 um die of trim_sar alone they
report 15 density and fill violations (local run), and your top level sets
the fill.

Drawn core
----------

The multiplexer, the reference and the DAC with its level shifters are
drawn as one cell by ``layout/core.tcl`` in Magic, from the kit's device
generators. The configuration ``signoff/core.toml`` checks it alone.

.. image:: core_layout.png

The rows of ``signoff/core.toml`` in the CI run, which ends SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Netlist
     - Limit
     - tt
     - slow
     - fast
   * - midscale
     - midscale
     - extracted core
     - at least 7.6 uA, at most 16.8 uA
     - 11.5 uA
     - 10.2 uA
     - 13.4 uA
   * - lu_b_worst
     - rules
     - drawn core
     - at most 20 um
     - 11 um
     - 11 um
     - 11 um
   * - lu_b_violations
     - rules
     - drawn core
     - at most 0
     - 0
     - 0
     - 0
   * - wide_space_violations
     - rules
     - drawn core
     - at most 0
     - 0
     - 0
     - 0

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 248,234 um2, 247 by 1004 um
   * - DRC, kit's KLayout deck
     - no violation, antenna and density rules not run
   * - LVS
     - 335 devices and 20 ports match
   * - Extracted wiring capacitance
     - 9281 fF

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which
must then fail the named row. The results come from the CI run. The patch's first lines say that it is a
deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip that it plants
     - Row that must fail
     - Result
   * - copy_mirror_width
     - the calibration copy's upper PMOS 37 um wide where the diode is
       36 um, in ``circuits/fanout.sp``
     - copy_tracking, copy bench
     - caught, copy error 2.66 to 2.76%
   * - dac_unit_width
     - the first unit of bit 5 1.5 um wide where the others are 1 um, in
       ``circuits/trim_dac.sp``, with the core drawn and extracted again
     - dac_step_error, dac bench
     - caught, step error 0.427 to 0.458 LSB
   * - reference_missing_via
     - the via from the lower end of the reference resistor's segment XR23
       to its track left out of ``layout/core.tcl``
     - midscale, core bench of ``signoff/core.toml``
     - caught, mid-scale 0.196 to 1.48 uA
   * - sel_fall_capture
     - the toggle that records falls of sel clocked on the rising edge, in
       ``rtl/trim_sar.sv``
     - logic_bench, logic bench
     - caught, 22 failed checks

The fault dac_unit_width also moves the model's figures. A local run of
the model bench at tt on the patched, redrawn and extracted core stopped in
its mismatch sample 12, with a time step too small at the well's junction
model 7.6 us into the supply ramp, so the bench printed no figure. Its code
sweep had completed, and the bench's own fit (``fit_transfer`` in
``measure/model.py``, applied by hand to that sweep) gives a mid-scale
current of 11.576 uA where the design gives 11.538 uA, and a trim step of
1.469% where the design gives 1.459% (CI run).

Open items
----------

These items are on the pending list in ``signoff/pending``, which CI
prints whole.

* **Back-flow in every power-up order, row mux_backflow.** Powering the
  multiplexer alone up with the sources at 2.2 and 3.6 V in the orders
  that the ranges allow drives up to 11.4 uA at tt, 38.2 uA at slow and
  11.6 uA at fast into the lower source for nanoseconds to microseconds,
  against the project's 2 uA, and some of these runs stop in ngspice.
  These figures are for the multiplexer alone. With the whole IP, sources
  rising together to unequal levels were seen failing with a larger
  current into the lower source, and so was a source falling through the
  other in a crossing. The well assist acts before its bias is
  established, and its two switches break before they make in one
  direction only. While both sources stand still the current into the
  lower source stays below 1 nA. The whole-IP ramp bench's back-flow rows
  are met on the ramps that they cover, which the results table's
  introduction names. Three recorded attempts are in the design notes.
* **Power-off on a 10 ms ramp at the slow corner, row mux_off_slow_ramp.**
  Without vddl, the run of both sources rising over 10 ms stops in ngspice
  at 2.95 ms at the slow corner, where the starved well assist oscillates.
  Up to the stop the level detector holds vdda below 5 mV, and at tt and
  fast the row is met.
* **Flow density rules.** The trim logic's flow runs its rule check without
  the global density rules, which your top level judges.
* **Figure labels.** signoff's log calls every whole-IP and model figure
  "on the schematic", although those runs simulate the extracted core. This
  datasheet names the netlist of each row.
