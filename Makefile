# originbias build and test

PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SYNTH := build/synth
LOGIC := build/logic
COSIM := build/cosim
SAR_PORTS := clk rst_n start sel comp code0 code1 code2 code3 code4 code5 round cal_en done
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all synth cosim layout picture logic pytest signoff typical test setup clean flipflop-stop crossings extracted

all: synth cosim layout

# Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# Trim logic as kit cells
$(SYNTH)/typ.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(SYNTH)
	cp $< $@

$(SYNTH)/trim_sar.json: rtl/trim_sar.sv scripts/synth_trim_sar.ys $(SYNTH)/typ.lib
	@echo "synthesising trim_sar"
	TMPDIR=/tmp yosys -q -l $(SYNTH)/yosys.log -s scripts/synth_trim_sar.ys

$(SYNTH)/trim_sar.sp: $(SYNTH)/trim_sar.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< trim_sar $(STDCELL)/spice/sg13g2_stdcell.spice $@ --ports "$(SAR_PORTS)"

synth: $(SYNTH)/trim_sar.sp

# Trim logic for co-simulation in the whole-IP benches
$(COSIM)/trim_sar.vvp: rtl/trim_sar.sv benches/trim_sar_cosim.sv
	@mkdir -p $(COSIM)
	iverilog -g2012 -o $@ benches/trim_sar_cosim.sv rtl/trim_sar.sv

cosim: $(COSIM)/trim_sar.vvp

# Logic benches in Icarus, on the RTL and on the mapped netlist
logic: $(SYNTH)/trim_sar.json
	@mkdir -p $(LOGIC)
	@echo "trim_sar bench on the RTL"
	iverilog -g2012 -o $(LOGIC)/rtl.vvp rtl/trim_sar.sv tests/logic/trim_sar_tb.sv
	vvp -n $(LOGIC)/rtl.vvp | tee $(LOGIC)/rtl.log
	@echo "trim_sar bench on the mapped netlist"
	iverilog -g2012 -gno-specify -o $(LOGIC)/gate.vvp $(STDCELL)/verilog/sg13g2_udp.v \
		$(STDCELL)/verilog/sg13g2_stdcell.v $(SYNTH)/trim_sar.v tests/logic/trim_sar_tb.sv 2> $(LOGIC)/gate.warnings
	vvp -n $(LOGIC)/gate.vvp | tee $(LOGIC)/gate.log

# Drawn core, from its Magic script
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CIRCUITS := $(addprefix circuits/,core.sp supply_mux.sp reference.sp trim_dac.sp level_shifter.sp)

$(LAYOUT)/core.gds: layout/core.tcl $(CORE_CIRCUITS) scripts/finish_layout.py
	@mkdir -p $(LAYOUT)
	@rm -f $@
	@echo "drawing the core in Magic, log in $(LAYOUT)/core.log"
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT)/core.log 2>&1
	@test -f $@ || { tail -20 $(LAYOUT)/core.log; echo "error: Magic wrote no $@"; exit 1; }
	@grep -E "core box|vwell well" $(LAYOUT)/core.log
	$(PYTHON_EXE) scripts/finish_layout.py $@

layout: $(LAYOUT)/core.gds

# Picture of the core for the documentation
picture: $(LAYOUT)/core.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/core_layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
signoff: synth cosim layout
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# The whole IP at the typical corner, without the mismatch samples
typical: synth cosim
	signoff sim signoff/originbias.toml system --corner tt --samples 0

test: setup synth cosim layout logic pytest signoff

# The whole IP with the extracted core, outside CI
# Run the system bench without mismatch at each corner with the core's
# extracted netlist in place of its schematic.
extracted: synth cosim layout
	@mkdir -p build/extracted_runs
	signoff sim signoff/originbias.toml system --corner tt,slow,fast --samples 0 \
		-D core_layout=build/layout/core.gds -j $(or $(JOBS),2) --out build/extracted_runs/runs \
		| tee build/extracted_runs/summary.txt

# Corner crossings, outside CI
# Run each block's shortest bench at the crossings of the ranges.
CROSSING_BENCHES := well muxramp startup dac shifter outreg comparator
CROSSING_CORNERS := slow_high,fast_low,slow_bcs,fast_wcs

crossings:
	@mkdir -p build/crossings
	signoff sim scripts/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		-j $(or $(JOBS),2) --out build/crossings/runs | tee build/crossings/summary.txt

# The kit's flip-flops in ngspice, outside CI
# Run a 20-stage shift register of sg13g2_dfrbpq_1 under several option sets,
# and report how far each got in 60 us.
FLIPFLOP_OPTIONS := default gear gear_tight gear_tight_klu

flipflop-stop:
	@for set in $(FLIPFLOP_OPTIONS); do \
		folder=build/flipflop/$$set; mkdir -p $$folder; \
		cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/.spiceinit; \
		echo "set num_threads=1" >> $$folder/.spiceinit; \
		case $$set in \
			default) echo ".param step_cap=1.2u" > $$folder/options.inc ;; \
			gear) printf ".options method=gear\n.param step_cap=1.2u\n" > $$folder/options.inc ;; \
			gear_tight) printf ".options method=gear reltol=1e-4\n.param step_cap=20n\n" > $$folder/options.inc ;; \
			gear_tight_klu) printf ".options method=gear reltol=1e-4 klu\n.param step_cap=20n\n" > $$folder/options.inc ;; \
		esac; \
		echo "shift register with option set $$set"; \
		(cd $$folder && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/tests/cases/flipflop_stop.sp > run.log 2>&1); \
		grep -E "reached_us|timestep too small|simulation aborted" $$folder/run.log | head -3 \
			|| echo "no outcome in $$folder/run.log"; \
	done
