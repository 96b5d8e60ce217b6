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

RESULTS_TABLE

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

The whole-IP runs can also stop in the analog blocks, mostly while the
sources and vddl ramp. ngspice is deterministic, so a given netlist stops or
runs the same way every time. The rows whose runs stop are on the pending
list.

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
