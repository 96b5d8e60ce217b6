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
```

## Results

The table gives each row's worst figure at each corner, beside its limit.
Every figure comes from the CI run (`.ci/run` on a clean clone of the
commit that records this table), which simulates the schematic. In the
whole-IP benches (system, system_cells, ramp and crossing) the core runs as
its schematic, since a run on its extracted netlist takes about three times
as long, and the trim logic runs as its RTL through d_cosim (see "Logic in
the whole-IP benches"), except in `system_cells`, where it runs as the
kit's standard cells. "calibrated" is the worst of eight mismatch samples
at each corner. A blank cell is a corner that the row does not ask for. A
row whose figure is missing is on the pending list in `signoff/pending`.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| calibrated | system | at most 4% | 1.33% | 1.43% | 1.77% |
| function_tt | system | at most 4% | 0.0739% |  |  |
| function | system | at most 4% | 0.0739% | 0.363% | 1.37% |
| changeover_tt | system | at most 5% | 0.241% |  |  |
| changeover | system | at most 5% | 0.241% | 1.71% | 1% |
| quiescent | system | at most 60 uA | 23.6 uA |  |  |
| uncalibrated | system | no limit | 16.2% | 16.5% | 53.2% |
| well | well | at most 250 mV | 24.6 mV | 15.2 mV | 28 mV |
| ramp | ramp | at most 100 us | 53.6 us | 53.8 us | 53.9 us |
| crossing | crossing | at most 5% | 1.06% | 1.53% | 0.787% |
| crossing_code | crossing | at most 0 | 0 | 0 | 0 |
| output_regulation | outreg | at most 2% | 0.0679% | 0.0518% | 0.136% |
| startup | startup | at most 20 us | 10.5 us | 11.8 us | 8.48 us |
| trim_step | dac | at most 1.5% | 1.46% | 1.46% | 1.46% |
| trim_range_low | dac | at least 45% | 46% | 46% | 46% |
| trim_range_high | dac | at least 45% | 46% | 46% | 46% |
| logic_bench | logic | at most 0 | 0 |  |  |
| logic_reset | logic | at most 0 | 0 |  |  |
| function_cells_tt | system_cells | at most 4% | 0.0739% |  |  |
| midcode_tt | system | at most 4% | 0.0106% |  |  |
| search_changeover_tt | system | at most 4% | 0.104% |  |  |
| calibrated_nominal | system | at most 1.4% | 0.0739% | 0.363% | 1.37% |
| search_late_sel_tt | system | at most 4% | 0.104% |  |  |
| search_late_sel_restart_tt | system | at least 80 us | 103 us |  |  |
| changeover_wide | system | at most 5% |  | 4.96% | 2.74% |
| crossing_calibrated | crossing | at most 4% | 0.104% | 0.363% | 1.52% |
| ramp_calibrated | ramp | at most 4% | 0.0739% | 0.363% | 1.37% |
| unequal_ramps | ramp | at most 4% | 0.0762% | 0.363% | 1.4% |
| ramp_backflow | ramp | at most 2 uA | 1.08 uA | 0.148 uA | 0.455 uA |
| unequal_ramps_backflow | ramp | at most 2 uA | 0.177 uA | 0.0903 uA | 0.306 uA |
| midscale_low | dac | at least 7.6 uA | 11.5 uA | 8.29 uA | 15.1 uA |
| midscale_high | dac | at most 16.8 uA | 11.5 uA | 8.29 uA | 15.1 uA |
| dac_step_error | dac | at most 0.01 LSB | 5.8e-05 LSB | 0.0017 LSB | 2.3e-05 LSB |
| dac_headroom | dac | at most 0.1% | 0.00023% | 0.0197% | 0.0056% |
| reference_line | startup | at most 1 %/V | 0.0373 %/V | 0.0351 %/V | 0.051 %/V |
| reference_zero_start | startup | at most 20 us | 13.1 us | 14.8 us | 11.6 us |
| shifter_flip_high_rise | shifter | at most 50 ns |  | 1.68 ns |  |
| shifter_flip_high_fall | shifter | at most 50 ns |  | 0.699 ns |  |
| shifter_rise | shifter | at most 50 ns | 1.66 ns | 2.43 ns | 1.36 ns |
| shifter_fall | shifter | at most 50 ns | 0.386 ns | 0.647 ns | 0.251 ns |
| shifter_hold | shifter | at most 100 mV | 0.0463 mV | 0.0259 mV | 0.0414 mV |
| mux_well_plan | well | at most 150 mV | 24.6 mV | 15.2 mV | 28 mV |
| mux_drop | muxramp | at most 50 mV | 6.96 mV | 9.42 mV | 5.61 mV |
| mux_off | muxramp | at most 0.1 uA | 3.1e-05 uA | 3.5e-06 uA | 0.0028 uA |
| mux_bbm_gap | muxramp | at most 20 ns | 2.57 ns | 2.63 ns | 2.59 ns |
| mux_bbm_order | muxramp | at least 0 ns | 2.54 ns | 2.62 ns | 2.58 ns |
| mux_bbm_order_high | muxramp | at least 0 ns |  | 1.72 ns |  |
| mux_bbm_droop | muxramp | at most 100 mV | 4.45 mV | 5.06 mV | 0.974 mV |
| mux_bridge | muxramp | at most 2 uA | 0.082 uA | 0.864 uA | 0.0639 uA |
| mux_quiescent | muxramp | at most 0.5 uA | 0.145 uA | 0.141 uA | 0.283 uA |
| comparator_common_mode | comparator | at least 0.6 V | 0.716 V | 0.687 V | 0.743 V |
| comparator_headroom | comparator | at most 0.8 V | 0.716 V | 0.687 V | 0.743 V |
| comparator_decision | comparator | at most 200 ns | 1.83 ns | 2.45 ns | 1.52 ns |
| comparator_correct | comparator | at least 1 | 1 | 1 | 1 |
| comparator_kickback | comparator | at most 0.9 mV | 0.37 mV | 0.259 mV | 0.518 mV |
| copy_tracking | copy | at most 0.3% | 0.0065% | 0.0371% | 0.0135% |
| search_settling | settle | at most 0.1 LSB | 0.0338 LSB | 0.0327 LSB | 0.0394 LSB |

The rows model_agreement, drift and flow_* have no bench yet, since the
Verilog-A model and the logic's flow are not built. They are on the pending
list. The planted circuit fault copy_mirror_width (a copy PMOS 37 um wide
where the diode is 36 um) was caught by copy_tracking in the CI run.

### Untrimmed and calibrated error with mismatch

The system bench reads each output at mid-scale late in the settling wait
(untrimmed) and after calibration, over eight mismatch samples and the
nominal run at each corner (CI run).

| Corner | Untrimmed, worst | Calibrated, worst |
|---|---|---|
| tt | 17.6% | 1.33% |
| slow | 19.4% | 1.43% |
| fast | 54.7% | 1.77% |

### Drawn core

The core alone, in `signoff run signoff/core.toml` of the CI run, ends
SIGNOFF PASS.

| Figure | Value |
|---|---|
| Area | 222,342 um2 (247 by 899 um) |
| DRC, kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS | 288 devices and 20 ports match |
| Extracted wiring capacitance | 8176 fF |
| Untrimmed mid-scale current, 7.6 to 16.8 uA | 11.53 uA at tt, 8.29 uA at slow, 15.14 uA at fast |
| Farthest N+ outside a well from a substrate tie (LU.b), at most 20 um | 10.99 um, no violation |
| Wide-line spacing violations | 0 |
| Planted fault reference_missing_via | caught, mid-scale 0.195 to 0.215 uA |

On the extracted core the whole IP was run at tt only, outside CI, in a
local run of the system bench without mismatch with `core_layout` set, as
`make extracted` runs it at every corner.

| Case | Schematic (CI run) | Extracted core (local run) |
|---|---|---|
| Calibrated error, function_tt | 0.074% | 0.19% |
| Changeover at tt, changeover_tt | 0.24% | 0.52% |
| Code | 22 | 22 |
| Quiescent current | 23.6 uA | 23.6 uA |
| Untrimmed error | 16.2% | 16.2% |
| Error against vref / 60 kOhm with the target at codes 31 to 32, midcode_tt | 0.011% | 0.28% |
| sel moving before the third decision, search_changeover_tt | 0.10% | 0.13% |
| sel moving before the last decision, search_late_sel_tt | 0.10% | 0.13% |
| Changeover from 3.6 V to 2.2 V and back, the case of changeover_wide at tt | not run (4.96% at slow, 2.74% at fast) | 9.25% |

The changeover from 3.6 V to 2.2 V and back moves the outputs far more on
the extracted core than on the schematic, which is on the pending list
(see the design notes).

### Run time

The CI run of this table (`.ci/run` on a clean clone with an empty HOME,
`make test` on this machine's eight cores) took 3098 s of wall time and 261
CPU minutes, and ended SIGNOFF PASS for the core and SIGNOFF OPEN for the
IP. A local run of five more simulations shared the machine during its
first half hour. Both figures are above the aims of 30 minutes and 200 CPU
minutes. A typical system run takes 244 CPU s on one thread against its
budget of 150 s (local run on an idle machine). Both are on the pending
list.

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

At power-up the well pair passes the higher source to vwell, and the shifter
turns on the pass device that sel chooses. Both pass devices stay off while
vddl is absent. The reference starts once vdda passes about 1.7 V. The radio
asserts start when the higher source reaches 2.2 V.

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

A bit is kept when ical is below vref. Three cycles after the last decision,
once the sel synchroniser has flushed, done rises, `round` adds half an LSB,
and cal_en falls. done rises 54 cycles after start. The fan-out filter's
bypass opens 3 to 6 us after cal_en falls, so that the master absorbs the
step of the calibration leg switching off.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, the drawn core `core.sp`, and the top level `originbias.sp` |
| layout/ | `core.tcl`, the Magic script that draws the core |
| rtl/ | `trim_sar.sv`, the calibration search |
| benches/ | plain ngspice decks, one a bench, and the harness of the whole-IP benches |
| measure/ | Python measurements that the benches run after ngspice |
| scripts/ | synthesis of the trim logic, its conversion to kit cells, the DAC netlist writer, the layout's finishing and picture, and the rule script |
| tests/ | pytest tests of the measurements and the rule script, the trim logic's Icarus bench, and the planted faults |
| signoff/ | the sign-off configurations of the IP and of the drawn core, the locked limits and the pending list |
| doc/ | the design review table and the design notes |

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
row function_cells_tt at the typical corner. It runs about 20 minutes on one
thread.

The kit's PSP model has no voltage limiting, so a Newton step can run away
in a weak or regenerating loop, and ngspice then stops. The whole-IP benches
run under gear at reltol 1e-4 with KLU and the time step capped at 10 ns
(`benches/harness.inc`), and the clock pin's edges are built from ten
stacked segments so that the step stays short while the clock buffer
switches (see the design notes). ngspice is deterministic, so a given
netlist stops or runs the same way every time. A row whose run stops is on
the pending list with the time of the stop.

## Drawn core

The multiplexer, the reference and the trim DAC with its eight level
shifters are drawn as one cell, `core`, whose schematic is
`circuits/core.sp`. The whole-IP benches in CI simulate its schematic, since
a run on its extracted netlist takes about three times as long, and
`make extracted` runs the system bench on the extracted core outside CI.
The script `layout/core.tcl` draws it in Magic from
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
| reference | the NMOS pair as a three by three array with M1 in the centre, its cascodes, the bias and start-up devices, the rppd degeneration and the bias capacitors |
| shifters | the eight code shifters, one row for each kind of transistor |
| multiplexer | its NMOS rows, its PMOS rows in one well on vwell, and its capacitors, ringed by substrate ties |

`make layout` writes `build/layout/core.gds` and adds the EXTBlock layer
that Magic leaves out of the rppd resistors. `make picture` renders it to
`doc/core_layout.png`. The configuration `signoff/core.toml` checks the cell
alone: DRC, LVS, extraction, its untrimmed mid-scale current at the three
corners, and the substrate-tie distance and wide-line spacing that
`scripts/check_rules.py` measures.

The layout draws no device for the n-well junction of the multiplexer's well
and the vertical pnp of its p+ areas, so `supply_mux_well` in
`circuits/mux_well.sp` carries them beside the core. `layout/core.tcl` prints
the area and edge of the well, and the junction model is sized to them.

## Tools

You need these on the machine:

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every bench |
| Yosys with read_slang | synthesis of `trim_sar` to sg13g2_stdcell |
| Icarus Verilog | the logic bench and reset test |
| signoff | the project's sign-off command |
| Icarus Verilog with libvvp, and ngspice's d_cosim (ivlng) | the trim logic in the whole-IP benches |
| Python 3 with numpy and pytest | measurements and their tests |
| Magic 8.3 with the kit's set-up | the drawn core |
| Python with KLayout's module, named by PYTHON_EXE | the layout's finishing, picture and rule script |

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
| `make typical` | runs the system bench at the typical corner through `signoff sim` and prints the calibrated currents, the code and the changeover |
| `make logic` | runs the trim logic bench on the RTL and on the mapped netlist in Icarus |
| `make layout` | draws the core in Magic and writes build/layout/core.gds |
| `make picture` | renders the core's layout to doc/core_layout.png |
| `make test` | installs the Python packages, builds, runs pytest and runs `signoff run` on every configuration |
| `make extracted` | runs the system bench at each corner with the extracted core, outside CI |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make flipflop-stop` | runs the kit's flip-flops in a 20-stage shift register under four option sets, outside CI |

The test command of the project is `make test`. CI runs it through `.ci/run`.

The last CI run took 3098 s of wall time and 261 CPU minutes (see "Run
time" under Results).
