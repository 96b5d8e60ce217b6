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

Every figure below comes from the schematic, with estimated wire loads and
junction areas, in a local `signoff run signoff/originbias.toml` on the
commit that adds this table. The trim logic runs as its RTL through d_cosim
in the whole-IP benches (see "Logic in the whole-IP benches"). "Worst" is the
worst figure over the corners that the row asks for. A row marked *open* is
on the pending list in `signoff/pending`.

| Row | Bench | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_tt | system | at most 4% | 0.66% | tt | met |
| function | system | at most 4% | 2.04% | fast | met |
| calibrated | system, 8 mismatch samples a corner | at most 4% | 3.47% | fast sample 2 | *open*, 3 of 24 runs stop |
| changeover_tt | system | at most 5% | 0.70% | tt | met |
| changeover | system | at most 5% | 3.36% | slow | met |
| changeover_wide | system, 3.6 V to 2.2 V and back | at most 5% | 5.07% | slow | *open*, missed |
| search_changeover_tt | system, sel moves before the third bit | at most 4% | 0.66% | tt | met |
| midcode_tt | system, target between codes 31 and 32 | at most 4% | 0.69% | tt | met |
| quiescent | system | at most 60 uA | 23.6 uA | tt | met |
| uncalibrated | system | no limit | 16.2% | tt | measured |
| ramp | ramp | at most 100 us | 52.3 us | slow, 100 us ramp | *open*, 1 of 6 runs stops |
| ramp_calibrated | ramp | at most 4% | 2.04% | fast | *open*, 1 of 6 runs stops |
| unequal_ramps | ramp, 10 us and 100 us in both orders | at most 4% | 2.06% | fast | *open*, 2 of 6 runs stop |
| crossing | crossing | at most 5% | 3.48% | slow, sel 1 | *open*, 4 of 18 runs stop |
| crossing_code | crossing | no change | 0 | all | *open*, 4 of 18 runs stop |
| crossing_calibrated | crossing | at most 4% | 2.10% | fast | *open*, 4 of 18 runs stop |
| function_cells_tt | system_cells, logic as kit cells | at most 4% | none | tt | *open*, the run stops |
| well | well | at most 250 mV | 28.0 mV | fast | met |
| output_regulation | outreg | at most 2% | 0.14% | fast | met |
| startup | startup | at most 20 us | 11.9 us | slow | met |
| reference_zero_start | startup | at most 20 us | 14.8 us | slow | met |
| reference_line | startup | at most 1%/V | 0.05%/V | fast | met |
| trim_step | dac | at most 1.5% | 1.46% | slow | met |
| trim_range_low, trim_range_high | dac | at least 45% | 45.98% | slow, fast | met |
| midscale_low, midscale_high | dac | 7.6 to 16.8 uA | 8.29 to 15.14 uA | slow, fast | met |
| shifter_flip_high_rise, _fall | shifter, 3.6 V, vddl 1.08 V, -40 C | at most 50 ns | 1.93 ns | slow | met |
| mux_bridge | muxramp | at most 2 uA | 0.96 uA | slow | met |
| mux_off | muxramp, vddl absent | at most 0.1 uA | 0.003 uA | fast | met |
| mux_bbm_gap | muxramp | at most 20 ns | 1.12 ns | slow | met |
| comparator_decision | comparator | at most 200 ns | 2.44 ns | slow | met |
| comparator_kickback | comparator | at most 0.9 mV | 0.37 mV | fast | met |
| logic_bench, logic_reset | logic, Icarus | no failure | 0 | RTL and netlist | met |
| model_agreement | model | at most 1.5% | none | | *open*, not built |
| flow_setup_slack, flow_hold_slack, flow_violations | flow | | none | | *open*, not built |

The rows that the table leaves out (the rest of the multiplexer, shifter,
DAC and comparator rows) are all met. A typical system run takes about
179 CPU seconds on one thread (a local run of the system bench at tt on the
schematic), against a budget of 150, and is on the pending list.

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
other time. When it moves during a calibration, the trim logic restarts the
search at mid-scale, and done rises 47 cycles later.

## Operation

At power-up the well pair passes the higher source to vwell, and the shifter
turns on the pass device that sel chooses. Both pass devices stay off while
vddl is absent. The reference starts once vdda passes about 1.7 V. The radio
asserts start when the higher source reaches 2.2 V.

trim_sar synchronises start in two cycles and raises cal_en, which powers the
preamplifier and the calibration copy and bypasses the fan-out filter. It
holds the code at mid-scale (100000) for 32 cycles while the reference
settles. Each bit then takes two cycles. The DAC moves at the first rising
edge, and the latch decides at the falling edge 1.5 us later. A bit is kept
when ical is below vref. After the sixth bit done rises, `round` adds half an
LSB, and cal_en falls. done rises 47 cycles after start.

## Layout of the project

| Folder | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top level `originbias.sp` |
| rtl/ | `trim_sar.sv`, the calibration search |
| benches/ | plain ngspice decks, one a bench, and the harness of the whole-IP benches |
| measure/ | Python measurements that the benches run after ngspice |
| scripts/ | synthesis of the trim logic, its conversion to kit cells, and the DAC netlist writer |
| tests/ | pytest tests of the measurements, and the trim logic's Icarus bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |

`circuits/trim_dac.sp` is typed out by `scripts/write_trim_dac.py`, since its
101 unit devices are regular. Every other circuit is written by hand.

## Logic in the whole-IP benches

The product top level, `originbias` in `circuits/originbias.sp`, holds the
analog core (`originbias_core`), the clock buffer and `trim_sar` as kit
standard cells. With the kit's flip-flops, ngspice stops at a clock edge
with a NaN from the PSP model (see the design notes), so the system,
crossing and ramp benches use `originbias_cosim` from
`benches/logic_cosim.inc` instead. It is the same analog core and clock
buffer, with `trim_sar` run as its RTL in Icarus through d_cosim, and kit
buffers between the logic and the analog blocks. The bench
`system_cells` keeps the transistor-level logic in the configuration, as the
pending row function_cells_tt.

The kit's PSP model has no voltage limiting, so a Newton step can run away
in a weak or regenerating loop, and ngspice then stops. The whole-IP benches
run at reltol 1e-4 with the time step capped at 20 ns, which makes these
stops rare but not absent. ngspice is deterministic, so a given netlist
stops or runs the same way every time. The rows with runs that stop are on
the pending list with the time of the stop.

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
| `make test` | installs the Python packages, builds, runs pytest and runs `signoff run` on every configuration |

The test command of the project is `make test`. CI runs it through `.ci/run`.

A CI run on a clean clone, with an empty HOME, took 1176 s of wall time for
`make test` on this machine's eight cores and ended SIGNOFF OPEN.
