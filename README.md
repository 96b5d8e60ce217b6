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

RESULTS_PLACEHOLDER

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
| measure/ | Python measurements that the benches run after ngspice, the model bench and the logic bench around the model |
| scripts/ | synthesis of the trim logic, its conversion to kit cells, the DAC netlist writer, the layout's finishing, picture and rule script, the reduction of the extracted core, the long sweeps, the datasheet's pictures and the results table |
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
row function_cells_tt at the typical corner. It runs about 20 minutes on one
thread.

The kit's PSP model has no voltage limiting, so a Newton step can run away
in a weak or regenerating loop, and ngspice then stops. The whole-IP benches
run under gear with KLU and the time step capped at 10 ns
(`benches/harness.inc`), at reltol 1e-3 with the co-simulated logic and at
1e-4 in `system_cells`, and the clock pin's edges are built from ten
stacked segments so that the step stays short while the clock buffer
switches (see the design notes). ngspice is deterministic, so a given
netlist stops or runs the same way every time. A row whose run stops is on
the pending list with the time of the stop.

## Drawn core

The multiplexer, the reference and the trim DAC with its eight level
shifters are drawn as one cell, `core`, whose schematic is
`circuits/core.sp`. Every whole-IP bench and the model bench simulate its
extracted netlist. Magic's extraction holds each unit, finger and dummy of
the matched arrays as a device of its own, so `make extraction` reduces it
with `scripts/merge_extracted.py`. The script drops the dummies whose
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
| KLayout, and a Python with its module named by PYTHON_EXE | the flow's rule check, the layout's finishing, picture and rule script |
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

RUNTIME_PLACEHOLDER
