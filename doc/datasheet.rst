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

The multiplexer passes the selected source to vdda through PMOS pass
devices. A cross-coupled pair holds their common well, vwell, at the higher
of the two sources, a comparator assist holds it there when the sources are
nearly equal, and level shifters referred to vwell drive the pass devices,
so that no pass device's drain junction ever opens into its well.

A cascoded beta multiplier on an rppd resistor sets the bias. A trim DAC of
37 fixed units, six binary bits and a half-unit round cell mirrors it into
the fan-out, whose master feeds six cascoded NMOS sinks and, while
calibrating, a seventh leg whose PMOS copy drives ical. The trim logic,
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
   rise. Both pass devices stay off while vddl is absent, and the well pair
   holds vwell at the higher source from the start.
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
5. Three cycles after the last decision done rises, round adds half an LSB
   and cal_en falls. done rises 54 cycles after start, 54 us at 1 MHz. You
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
1.2 V domain and the outputs ride through the changeover.

Special cases
-------------

* sel must select the higher source from power-up until done rises. A
  calibration that starts while the selected source is still below about
  1.5 V decides its bits on a reference that has not started.
* Every edge of sel before the last decision, even a pulse shorter than a
  clock period, restarts the search at mid-scale, and done then rises 54
  cycles after the restart. A move after the last decision changes nothing.
* A new rising edge of start after done runs a new calibration.
* The fan-out filter's bypass opens 3 to 6 us after cal_en falls, so that
  the master absorbs the step of the calibration leg switching off.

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
from the CI run (CI_RUN). A blank cell is a corner that the row does not
ask for. The calibrated row is the worst of eight mismatch samples at each
corner. The table is written by ``scripts/results_table.py`` from the run's
values.

RESULTS_TABLE

Errors before and after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The system bench reads each output at mid-scale late in the settling wait
(untrimmed) and after calibration, in the nominal run and the eight
mismatch samples at each corner (CI run, extracted core).

ERRORS_TABLE

Model
~~~~~

The Verilog-A model in ``model/originbias.va`` takes its parameters from
block runs of the extracted core and the fan-out at each corner. The table
gives the fits and both calibrations of the model bench in the CI run.

MODEL_TABLE

The model agrees with the transistors within MODEL_WORST at every corner,
against 1.5% in the row model_agreement.

Long sweeps
~~~~~~~~~~~

Both sweeps run on the model in ngspice with the trim logic co-simulated
through Verilator, with the parameters of ``make model-fit`` (a local run
of the model bench at the three corners). They are make targets outside
CI.

``make sweep-mismatch`` draws the six outputs, the copy and the
comparator's offset of each calibration from the fitted spreads, with seed
1, and calibrates 200 times at each corner.

SWEEP_MISMATCH

.. image:: model_mismatch_error.png

``make sweep-temperature`` calibrates the nominal model at 27 C and holds
its code from -40 to 85 C.

SWEEP_TEMPERATURE

.. image:: model_current_temperature.png

The outputs rise with temperature by about 3000 ppm/C, three times the
1000 ppm/C of the stretch row drift. The beta multiplier's current is
nearly proportional to absolute temperature, so each 10 C of change after
calibration moves the outputs by about 3%. If your radio needs the bias
held within 4% over temperature, start a new calibration whenever the
temperature has moved by more than a few degrees since the last one.

Curves
~~~~~~

The DAC transfer comes from the model bench's code sweep of the extracted
core at tt (``make model-fit``, local run). The code moves every 2 us, and
each point is read at the end of its hold.

.. image:: dac_transfer.png

The changeover comes from the system bench at tt (``make plot-runs``, local
run, extracted core), where sel moves vdda from vs1 at 3.0 V to vs2 at
2.9 V after calibration.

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

LOGIC_TABLE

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

CORE_TABLE

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which
must then fail the named row. The patch's first lines say that it is a
deliberate test bug.

FAULT_TABLE

Open items
----------

These items are on the pending list in ``signoff/pending``, which CI
prints whole.

OPEN_ITEMS
