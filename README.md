# originbias

originbias is a calibrated bias block for a low-power radio on IHP SG13G2. It
sinks six 10 uA currents into the LNA, mixer and VCO bias inputs, and a
start-up calibration trims every output to within 4% of 10 uA. The block takes
its supply from a coin cell (vs1) or a harvester store (vs2) through a
high-side multiplexer whose PMOS wells follow the higher source. A
cross-coupled well pair holds the common well at the higher source, a
comparator assist holds it there when the sources are nearly equal, and level
shifters referred to that well drive the pass devices. The trim code lives in
the 1.2 V logic domain, so it survives every changeover of the analog supply.

```
 vs1 ──┬──────────────┐                          vddl (1.2 V) domain
 vs2 ──┤ supply_mux   ├── vdda ──┬───────────┬──────────────┬─────────────┐
 sel ──┤ (well pair,  │  vwell   │           │              │             │
       │  assist,     │     reference    trim_dac ◄── level_shifter x8 ◄── trim_sar ◄─ clk, rst_n, start, sel
       │  shifters)   │     (beta mult.)  (6 bit + ½)  (code, round, cal_en)  │  ▲   ─► done, code
       └──────────────┘       │ pbias,pcasc   │ itrim                          │  │
                              └───────────────┴──► fanout ─► iout[5:0] (6 x 10 uA sinks)
                                                     └─► PMOS copy ─► ical ─► 60 kOhm ext.
                                                                       │
                                           vref (0.6 V) ─► preamp ─► strongarm ─► comp

 sel ─► hold_timer ─► sel_late to supply_mux, track to fanout (holds the legs' gate)
```

## Results

The table gives each row's worst figure at each corner, beside its limit,
from the CI run of commit 4ac60f2 (`.ci/run` on a clean clone). The rows
model_agreement and drift are left out, because that run's model bench
stopped at the fast corner, and the following commit guards the model's
whole power-up against that stop (design notes). The
whole-IP benches (system, system_cells, ramp and crossing) and the model
bench simulate the drawn core's extraction beside the schematics of the
fan-out, the hold timer, the comparator and the logic's buffers, and the
other benches simulate their blocks' schematics. The trim logic runs as its
RTL through d_cosim, except in `system_cells`, where it runs as the kit's
standard cells. "calibrated" is the worst of eight mismatch samples at each
corner. A blank cell is a corner that the row does not ask for. The rows
ramp_backflow and unequal_ramps_backflow ramp both sources from 0 V to levels
at most 0.1 V apart, together on 10 us and on 100 us ramps, and one on 10 us
against the other on 100 us in both orders. No back-flow row of the whole IP
covers sources that rise together to levels further apart.
`scripts/results_table.py` writes the table from the run's values, and
`doc/datasheet.rst` holds the same table with the rest of the figures.

| Row | Bench | Netlist | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| calibrated | system | extracted core | at most 4 % | 1.41 % | 1.36 % | 1.45 % |
| function_tt | system | extracted core | at most 4 % | 0.0757 % |  |  |
| function | system | extracted core | at most 4 % | 0.0757 % | 0.776 % | 0.804 % |
| changeover_tt | system | extracted core | at most 5 % | 0.431 % |  |  |
| changeover | system | extracted core | at most 5 % | 0.431 % | 0.886 % | 0.637 % |
| quiescent | system | extracted core | at most 60 uA | 23.7 uA |  |  |
| uncalibrated | system | extracted core | no limit | 16 % | 2.88 % | 34.9 % |
| well | well | schematic | at most 250 mV | 24.6 mV | 15.3 mV | 28 mV |
| ramp | ramp | extracted core | at most 100 us | 51.5 us | 51.9 us | 51.8 us |
| crossing | crossing | extracted core | at most 5 % | 2.87 % | 3.3 % | 2.35 % |
| crossing_code | crossing | extracted core | at most 0 | 0 | 0 | 0 |
| output_regulation | outreg | schematic | at most 2 % | 0.052 % | 0.0363 % | 0.106 % |
| startup | startup | schematic | at most 20 us | 10.5 us | 10.2 us | 9.47 us |
| trim_step | dac | schematic | at most 1.5 % | 1.46 % | 1.46 % | 1.46 % |
| trim_range_low | dac | schematic | at least 45 % | 46 % | 46 % | 46 % |
| trim_range_high | dac | schematic | at least 45 % | 46 % | 46 % | 46 % |
| logic_bench | logic | RTL, mapped netlist and model | at most 0 | 0 |  |  |
| logic_reset | logic | RTL, mapped netlist and model | at most 0 | 0 |  |  |
| flow_setup_slack | flow | routed logic | at least 0 ns | 98.6 ns |  |  |
| flow_hold_slack | flow | routed logic | at least 0 ns | 0.12 ns |  |  |
| flow_violations | flow | routed logic | at most 0 | 0 |  |  |
| function_cells_tt | system_cells | extracted core | at most 4 % | 0.0488 % |  |  |
| midcode_tt | system | extracted core | at most 4 % | 0.154 % |  |  |
| search_changeover_tt | system | extracted core | at most 4 % | 0.0496 % |  |  |
| calibrated_nominal | system | extracted core | at most 1.4 % | 0.0757 % | 0.776 % | 0.804 % |
| search_late_sel_tt | system | extracted core | at most 4 % | 0.0499 % |  |  |
| search_late_sel_restart_tt | system | extracted core | at least 80 us | 103 us |  |  |
| changeover_wide | system | extracted core | at most 5 % | 1.44 % | 2.41 % | 1.29 % |
| changeover_early | system | extracted core | at most 5 % | 0.431 % | 0.886 % | 0.612 % |
| changeover_early_wide | system | extracted core | at most 5 % | 1.44 % | 2.41 % | 1.29 % |
| crossing_calibrated | crossing | extracted core | at most 4 % | 0.12 % | 0.739 % | 0.726 % |
| ramp_calibrated | ramp | extracted core | at most 4 % | 0.0729 % | 0.662 % | 0.737 % |
| unequal_ramps | ramp | extracted core | at most 4 % | 0.0586 % | 0.645 % | 0.723 % |
| ramp_backflow | ramp | extracted core | at most 2 uA | 1.41 uA | 0.15 uA | 1.32 uA |
| unequal_ramps_backflow | ramp | extracted core | at most 2 uA | 1.3 uA | 0.863 uA | 0.927 uA |
| midscale_low | dac | schematic | at least 7.6 uA | 11.5 uA | 10.2 uA | 13.4 uA |
| midscale_high | dac | schematic | at most 16.8 uA | 11.5 uA | 10.2 uA | 13.4 uA |
| dac_step_error | dac | schematic | at most 0.01 LSB | 6.84e-05 LSB | 0.000463 LSB | 2.82e-05 LSB |
| dac_headroom | dac | schematic | at most 0.1 % | 0.0255 % | 0.0163 % | 0.000693 % |
| reference_line | startup | schematic | at most 1 %/V | 0.0372 %/V | 0.0337 %/V | 0.0575 %/V |
| reference_zero_start | startup | schematic | at most 20 us | 13.1 us | 13.3 us | 12.4 us |
| shifter_flip_high_rise | shifter | schematic | at most 50 ns |  | 1.63 ns |  |
| shifter_flip_high_fall | shifter | schematic | at most 50 ns |  | 0.716 ns |  |
| shifter_rise | shifter | schematic | at most 50 ns | 1.68 ns | 2.37 ns | 1.45 ns |
| shifter_fall | shifter | schematic | at most 50 ns | 0.394 ns | 0.66 ns | 0.259 ns |
| shifter_hold | shifter | schematic | at most 100 mV | 70.6 mV | 42.4 mV | 56.4 mV |
| shifter_hold_lost | shifter | schematic | at most 100 mV | 67.7 mV | 41 mV | 54.6 mV |
| mux_well_plan | well | schematic | at most 150 mV | 24.6 mV | 15.3 mV | 28 mV |
| mux_drop | muxramp | schematic | at most 50 mV | 6.96 mV | 9.42 mV | 5.61 mV |
| mux_off | muxramp | schematic | at most 0.1 uA | 3.16e-05 uA | 4.42e-06 uA | 0.00276 uA |
| mux_bbm_gap | muxramp | schematic | at most 20 ns | 2.58 ns | 2.63 ns | 2.59 ns |
| mux_bbm_order | muxramp | schematic | at least 0 ns | 2.54 ns | 2.63 ns | 2.58 ns |
| mux_bbm_order_high | muxramp | schematic | at least 0 ns |  | 1.74 ns |  |
| mux_bbm_droop | muxramp | schematic | at most 100 mV | 4.47 mV | 5 mV | 0.951 mV |
| mux_bridge | muxramp | schematic | at most 2 uA | 0.0964 uA | 0.879 uA | 0.0617 uA |
| mux_quiescent | muxramp | schematic | at most 0.5 uA | 0.177 uA | 0.176 uA | 0.34 uA |
| hold_pedestal | hold | schematic | at most 0.3 % | 0.073 % | 0.0821 % | 0.0685 % |
| hold_droop | hold | schematic | at most 0.3 % | 0.0172 % | 0.0194 % | 0.0161 % |
| hold_duration_short | hold | schematic | at least 4 us | 5.08 us | 6.43 us | 4.12 us |
| hold_duration_long | hold | schematic | at most 8 us | 5.15 us | 6.52 us | 4.17 us |
| hold_lead | hold | schematic | at least 10 ns | 45.8 ns | 62.1 ns | 35.8 ns |
| hold_quiescent | hold | schematic | at most 300 nA | 10 nA | 15.6 nA | 59.3 nA |
| mux_backflow_alone | muxpower | schematic | at most 2 uA | 0.107 uA | 0.118 uA | 0.0924 uA |
| mux_lower_steady | muxpower | schematic | at most 10 nA | 0.00539 nA | 0.0014 nA | 0.825 nA |
| mux_off_lost | muxpower | schematic | at most 0.1 uA | 7.2e-05 uA | 3.7e-06 uA | 0.00272 uA |
| comparator_common_mode | comparator | schematic | at least 0.6 V | 0.716 V | 0.687 V | 0.743 V |
| comparator_headroom | comparator | schematic | at most 0.8 V | 0.716 V | 0.687 V | 0.743 V |
| comparator_decision | comparator | schematic | at most 200 ns | 1.83 ns | 2.45 ns | 1.53 ns |
| comparator_correct | comparator | schematic | at least 1 | 1 | 1 | 1 |
| comparator_kickback | comparator | schematic | at most 0.9 mV | 0.37 mV | 0.259 mV | 0.518 mV |
| copy_tracking | copy | schematic | at most 0.3 % | 0.00554 % | 0.0258 % | 0.00477 % |
| search_settling | settle | schematic | at most 0.1 LSB | 0.0366 LSB | 0.0478 LSB | 0.0375 LSB |

The IP's configuration ends SIGNOFF OPEN. Every row of the specification
is met. Two rows of the project's own are on the pending list with their
figures. In mux_backflow the worst current into the lower source during a
power-up of the multiplexer alone is 11.4 uA at tt, 38.2 uA at slow and
11.6 uA at fast against 2 uA (6 of its 96 runs stop in ngspice). With the
whole IP, sources rising together to unequal levels were seen failing with a
larger current. In mux_off_slow_ramp the 10 ms ramp without vddl stops in
ngspice at 2.95 ms at the slow corner. The drawn core's configuration ends
SIGNOFF PASS, with these rows.

| Row | Bench | Netlist | Limit | tt | slow | fast |
|---|---|---|---|---|---|---|
| midscale | midscale | extracted core | at least 7.6 uA, at most 16.8 uA | 11.5 uA | 10.2 uA | 13.4 uA |
| lu_b_worst | rules | drawn core | at most 20 um | 11 um | 11 um | 11 um |
| lu_b_violations | rules | drawn core | at most 0 | 0 | 0 | 0 |
| wide_space_violations | rules | drawn core | at most 0 | 0 | 0 | 0 |

The planted faults copy_mirror_width, dac_unit_width, reference_missing_via
and sel_fall_capture were each caught by their rows in the same run.

| Corner | Untrimmed, worst with mismatch | Calibrated, worst with mismatch |
|---|---|---|
| tt | 18.6% | 1.41% |
| slow | 5.54% | 1.36% |
| fast | 37.5% | 1.45% |

The untrimmed and calibrated errors are the worst output of the nominal run
and the eight mismatch samples at each corner (CI run of commit 4ac60f2,
extracted core).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vs1, vs2 | supply | 2.2 to 3.6 V each, from 0 V at power-up | coin cell and harvester store |
| vddl | supply | 1.08 to 1.32 V | trim logic, latch, shifter inputs |
| vss | ground | | substrate and return |
| sel | input | vddl | 0 selects vs1, 1 selects vs2 |
| clk | input | vddl | 1 MHz calibration clock, which may stop once done is high |
| rst_n | input | vddl | asynchronous reset of the trim logic, low active |
| start | input | vddl | a rising edge starts a calibration |
| done | output | vddl | high while the trim code is valid |
| code[5:0] | output | vddl | the trim code, for test |
| iout[5:0] | output | 0.5 to 1.0 V | 10 uA sinks |
| ical | output | 0 to 1 V | PMOS copy of the trimmed current into an external 60 kOhm, live while calibrating |
| vref | input | 0.6 V | calibration reference from the radio |

vdda (the multiplexer output) and vwell (the common well) are internal nets
that the benches probe as `xdut.vdda` and `xdut.vwell`.

sel must select the higher source from power-up until done rises. A
calibration that starts while the selected source is still below about 1.5 V
decides its bits on a reference that has not started. sel may move at any
other time. Every edge of sel, even a pulse shorter than a clock period, is
captured on sel itself. When sel moves before the last bit decision, the trim
logic restarts the search at mid-scale, and done rises 54 cycles after the
restart.

## Operation

At power-up the shifter turns on the pass device that sel chooses. Both pass
devices stay off while vddl is absent. Once the sources are up, the well pair
holds vwell at the higher source. While the sources rise together to unequal
levels, vwell can follow the lower one, and current then flows from the higher
source into the lower (pending row mux_backflow). The reference starts once
vdda passes about 1.7 V. The radio asserts start when the higher source
reaches 2.2 V.

trim_sar synchronises start in two cycles and raises cal_en, which powers the
preamplifier and the calibration copy and bypasses the fan-out filter. It
holds the code at mid-scale (100000) for 32 cycles while the reference
settles. The DAC moves at a rising edge, and the latch decides at the falling
edge half a cycle before the slot ends. The upper bits step ical furthest, so
their slots are longer.

| Bit | 5 (MSB) | 4 | 3 | 2 | 1 | 0 (LSB) |
|---|---|---|---|---|---|---|
| Slot, cycles | 2 | 3 | 3 | 3 | 3 | 2 |
| Settling before the decision, us | 1.5 | 2.5 | 2.5 | 2.5 | 2.5 | 1.5 |

A bit is kept when ical is below vref. One cycle after the last decision
`round` adds half an LSB and cal_en falls, and the outputs settle from the
calibration leg switching off while the fan-out's bypass still holds them to
the master. Two cycles later, once the sel synchroniser has flushed, done
rises, 54 cycles after start. The fan-out filter's bypass opens 3 to 6 us
after cal_en falls, 1 to 4 us after done.

Every edge of sel, before or after done, starts the hold timer. It opens a
switch between the fan-out's master and its legs' gate, so that the outputs
hold on the gate's capacitance, and closes it again 4.2 to 6.7 us after the
last edge, once the reference has recovered from the step of vdda. The
multiplexer takes sel through a 60 ns delay, so that the hold is in before
vdda moves. A move of sel at any instant after done therefore meets the
changeover limit.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, the drawn core `core.sp`, and the top level `originbias.sp` |
| layout/ | `core.tcl`, the Magic script that draws the core |
| rtl/ | `trim_sar.sv`, the calibration search |
| benches/ | plain ngspice decks, one a bench, and the harness of the whole-IP benches |
| measure/ | Python measurements that the benches run after ngspice, the model bench and the logic bench around the model |
| scripts/ | synthesis of the trim logic, its conversion to kit cells, the DAC netlist writer, the layout's picture and rule script, the reduction of the extracted core, the long sweeps, the datasheet's pictures and the results table |
| tests/ | pytest tests of the measurements and scripts, the trim logic's Icarus bench, and the planted faults |
| signoff/ | the sign-off configurations of the IP and of the drawn core, the locked limits and the pending list |
| model/ | `originbias.va`, the Verilog-A model of the calibrated outputs, and its equations |
| flow/ | `run.sh` and the configuration that take `trim_sar` through the kit's OpenROAD flow |
| doc/ | the datasheet, the design review table, the design notes and the datasheet's pictures |

`circuits/trim_dac.sp` is typed out by `scripts/write_trim_dac.py`, since its
101 unit devices are regular. Every other circuit is written by hand.

## Logic in the whole-IP benches

The product top level, `originbias` in `circuits/originbias.sp`, holds the
analog core (`originbias_core`), the clock buffer and `trim_sar` as kit
standard cells. With the kit's flip-flops, ngspice often stopped at a clock
edge with a NaN from the PSP model, and the logic at transistor level is
slow (see the design notes), so the system,
crossing and ramp benches use `originbias_cosim` from
`benches/logic_cosim.inc` instead. It is the same analog core and clock
buffer, with `trim_sar` run as its RTL in Icarus through d_cosim, and kit
buffers between the logic and the analog blocks. The bench
`system_cells` keeps the transistor-level logic in the configuration, as the
row function_cells_tt at the typical corner. It runs about 7 minutes on one
thread.

The kit's PSP model has no voltage limiting, so a Newton step can run away
in a weak or regenerating loop, and ngspice then stops. The whole-IP benches
run under gear at reltol 1e-3 with KLU and the time step capped at 10 ns
(`benches/harness.inc`), and the clock pin's edges are built from ten
stacked segments so that the step stays short while the clock buffer
switches. The harness also puts breakpoints 30 to 110 ns after each sel
edge, where the multiplexer flips on the delayed sel, and around the
instants at which the fan-out's hold releases at each corner, since no
source edge marks them (see the design notes). ngspice is deterministic, so a given
netlist stops or runs the same way every time. A row whose run stops is on
the pending list with the time of the stop.

## Drawn core

The multiplexer, the reference and the trim DAC with its eight level
shifters are drawn as one cell, `core`, whose schematic is
`circuits/core.sp`. Every whole-IP bench and the model bench simulate its
extracted netlist. Magic's extraction holds each unit, finger and dummy of
the matched arrays as a device of its own, so `make extraction` reduces it
with `scripts/merge_units.py`. The script drops the dummies whose
terminals sit on one net and merges the units that the schematic holds as
one instance, with the schematic's sizes and fingers, and keeps Magic's
wiring capacitance. The reduced netlist runs as fast as the schematic and
gives the same mid-scale current as Magic's full netlist (design notes).
`make schematic-core` runs the system bench on the core's schematic outside
CI, for comparison. The script `layout/core.tcl` draws it in Magic from
the kit's device generators. It reads the devices and their nets from the
schematic, so it only says where each device goes, and you never edit a net
in it.

The devices stand in rows, and each row of transistors stands over a strip
of well or substrate ties. Each terminal rises on Metal3 to a Metal4 track
in the channel above its row, and a net that reaches more than one channel,
or leaves the cell, climbs a Metal5 trunk at the left edge, where the port
labels are. From the bottom up, the cell holds these parts.

| Rows | Content |
|---|---|
| matched array | the reference's PMOS mirror units and the DAC's 102 units, 8 columns by 16 rows in common centroid, dummies around, each cascode row above its unit row |
| DAC switches | the steering switches of the six bits and the half unit |
| reference | the NMOS pair as a three by three array with M1 in the centre, its cascodes, the bias and start-up devices, the 32 rsil segments of the degeneration and the bias capacitors |
| shifters | the eight code shifters, one row for each kind of transistor |
| multiplexer | its NMOS rows, its PMOS rows in one well on vwell, and its capacitors, ringed by substrate ties |

`make layout` writes `build/layout/core.gds`. `make picture` renders it to
`doc/core_layout.png`. The configuration `signoff/core.toml` checks the cell
alone: DRC, LVS, extraction, its untrimmed mid-scale current at the three
corners, and the substrate-tie distance and wide-line spacing that
`scripts/check_rules.py` measures.

The layout draws no device for the n-well junction of the multiplexer's well
and the vertical pnp of its p+ areas, so `supply_mux_well` in
`circuits/mux_well.sp` carries them beside the core. `layout/core.tcl` prints
the area and edge of the well, and the junction model is sized to them.

## Model

`model/originbias.va` is a Verilog-A model of the calibrated outputs, and
`model/README.md` gives its equations and the block run that sets each
parameter. The model bench (`python3 -m measure.model`, bench model) fits
the parameters at each corner from runs of the extracted core and the
fan-out, calibrates the model with the trim logic co-simulated, calibrates
the transistors, and prints model.error_pct and model.drift_ppm_per_c.
`make model-fit` runs it at the three corners outside CI, and the long
sweeps read the parameters that it writes. `make sweep-mismatch` runs 200
calibrations at each corner and `make sweep-temperature` holds the 27 C code
from -40 to 85 C, both on the model in ngspice with the trim logic in
Verilator. `doc/datasheet.rst` records their results.

## Trim logic

`make logic` runs the reset test and the short bench in Icarus on the RTL
and on the mapped netlist, then the trim logic around the model in ngspice
(`python3 -m measure.logic_bench`), which searches a target just below and
just above every code boundary and moves sel and start at every point of
the search. It prints logic.failures and logic.unknown_outputs for the
rows logic_bench and logic_reset. `bash flow/run.sh` takes `trim_sar`
through the kit's stock OpenROAD flow for ihp-sg13g2, timed at the slow
and fast Liberty corners with a 5% derate, and prints flow.setup_slack_ns,
flow.hold_slack_ns and flow.violations. The flow's rule check runs without
the deck's global density rules, which the radio's top level judges, as the
pending list says.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with read_slang | synthesis of `trim_sar` to sg13g2_stdcell |
| Icarus Verilog with libvvp, and ngspice's d_cosim (ivlng) | the logic benches and the trim logic in the whole-IP benches |
| Verilator with ngspice's vlnggen | the trim logic in the long sweeps, outside CI |
| OpenVAF | the Verilog-A model |
| OpenROAD flow scripts with the ihp-sg13g2 platform, named by FLOW_HOME | the trim logic's flow |
| Magic 8.3 with the kit's set-up | the drawn core and its extraction |
| KLayout, and a Python with its module named by PYTHON_EXE | the flow's rule check, the layout's picture and rule script |
| Python 3 with numpy, matplotlib and pytest | measurements, pictures and their tests |
| signoff | the project's sign-off command |

The specification names scipy among the measurement packages. No
measurement needs it, so the project imports numpy alone, and matplotlib
for the datasheet's pictures.

signoff is the sign-off of this project. It runs every bench at the typical,
slow and fast corners, with fixed-seed mismatch where a row asks for it, and
holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list in
`signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make synth` | synthesises `trim_sar` and writes it as a SPICE subcircuit of kit cells in build/synth |
| `make cosim` | compiles `trim_sar` for co-simulation in build/cosim |
| `make model` | compiles the Verilog-A model to build/model/originbias.osdi |
| `make layout` | draws the core in Magic and writes build/layout/core.gds |
| `make extraction` | extracts the core and writes the reduced netlist build/extracted/core_reduced.spice |
| `make typical` | runs the system bench at the typical corner through `signoff sim` and prints the calibrated currents, the code and the changeover |
| `make logic` | runs the trim logic's benches in Icarus and around the model |
| `make flow` | takes `trim_sar` through the OpenROAD flow |
| `make test` | installs the Python packages, builds, runs pytest and runs `signoff run` on every configuration |
| `make picture` | renders the core's layout to doc/core_layout.png |
| `make model-fit` | runs the model bench at the three corners, outside CI |
| `make sweep-mismatch`, `make sweep-temperature` | the long sweeps on the model, outside CI |
| `make plot-runs`, `make plots` | the runs behind the datasheet's pictures, outside CI, and the pictures |
| `make schematic-core` | runs the system bench at each corner with the core's schematic, outside CI |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make flipflop-stop` | runs the kit's flip-flops in a 20-stage shift register under four option sets, outside CI |

The test command of the project is `make test`. CI runs it through `.ci/run`.

CI is over its aims of 30 minutes and 200 CPU minutes. The CI run of commit
80eacf9 (`.ci/run` on a clean clone with an empty HOME, on this machine's
eight cores with nothing else running) took 1931 s of wall time and 243 CPU
minutes, and the run of commit 4ac60f2 (same clone set-up, with HOME holding
the files that the first run left, and a short local run beside it in its last
minutes) took 2172 s and 271 CPU minutes. The run of commit 3ec79c2 ended
SIGNOFF OPEN for the IP and SIGNOFF PASS for the core, exit 0, in 2652 s of
wall time and 268 CPU minutes (a local model run shared the machine in its
first minutes). A system run at tt took about 180 s of one core in those runs.
The run of commit 32d946c (same clone set-up, empty HOME, nothing else
running) ended SIGNOFF OPEN for the IP and SIGNOFF PASS for the core, exit 0,
in 5043 s of wall time and 494 CPU minutes. The model bench at the slow corner
took 49 minutes of it, and the design notes ("Model bench over its time-out at
the slow corner") say why it now has 60. The design notes ("CI over its
budget") give where the time goes.
