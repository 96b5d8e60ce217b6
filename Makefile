# originbias build and test

PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SYNTH := build/synth
LOGIC := build/logic
COSIM := build/cosim
SAR_PORTS := clk rst_n start sel comp code0 code1 code2 code3 code4 code5 round cal_en done

.PHONY: all synth cosim model verilator layout picture logic flow extraction pytest signoff typical test setup clean flipflop-stop crossings schematic-core \
	sweep-mismatch sweep-temperature plots model-fit plot-runs

all: synth cosim layout

# Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib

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

# Verilog-A model
MODEL := build/model

$(MODEL)/originbias.osdi: model/originbias.va
	@mkdir -p $(MODEL)
	openvaf $< -o $@

model: $(MODEL)/originbias.osdi

# Trim logic for co-simulation in Verilator
# vlnggen names its library after the first source ending in .v, and these end in .sv,
# so rename the .so it leaves. The RTL's asynchronous reset acts on an edge and the pin is
# already low when a run begins, so build with --x-initial-edge, which resets the flip-flops.
VERILATOR := build/verilator

$(VERILATOR)/trim_sar_vectors.so: rtl/trim_sar.sv benches/trim_sar_vectors.sv
	@mkdir -p $(VERILATOR)
	@rm -f $(VERILATOR)/.so $@
	@echo "building trim_sar_vectors in Verilator, log in $(VERILATOR)/build.log"
	cd $(VERILATOR) && ngspice vlnggen -- -j 2 --x-initial-edge --top-module trim_sar_vectors \
		$(CURDIR)/benches/trim_sar_vectors.sv $(CURDIR)/rtl/trim_sar.sv < /dev/null > build.log 2>&1
	@test -f $(VERILATOR)/.so || { tail -20 $(VERILATOR)/build.log; echo "error: vlnggen built no library"; exit 1; }
	mv $(VERILATOR)/.so $@

verilator: $(VERILATOR)/trim_sar_vectors.so

# Logic benches
# Run the reset test and the short bench in Icarus, on the RTL and on the mapped
# netlist, then the trim logic against the Verilog-A model in ngspice, which adds
# up the failed checks of all three.
logic: $(SYNTH)/trim_sar.json $(COSIM)/trim_sar.vvp $(MODEL)/originbias.osdi
	@mkdir -p $(LOGIC)
	@echo "trim_sar bench on the RTL"
	iverilog -g2012 -o $(LOGIC)/rtl.vvp rtl/trim_sar.sv tests/logic/trim_sar_tb.sv
	vvp -n $(LOGIC)/rtl.vvp > $(LOGIC)/rtl.log
	@echo "trim_sar bench on the mapped netlist"
	iverilog -g2012 -gno-specify -o $(LOGIC)/gate.vvp $(STDCELL)/verilog/sg13g2_udp.v \
		$(STDCELL)/verilog/sg13g2_stdcell.v $(SYNTH)/trim_sar.v tests/logic/trim_sar_tb.sv 2> $(LOGIC)/gate.warnings
	vvp -n $(LOGIC)/gate.vvp > $(LOGIC)/gate.log
	$(PYTHON) -m measure.logic_bench $(LOGIC) --jobs 1 --icarus $(LOGIC)/rtl.log $(LOGIC)/gate.log

# Drawn core, from its Magic script
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_CIRCUITS := $(addprefix circuits/,core.sp supply_mux.sp reference.sp trim_dac.sp level_shifter.sp)

$(LAYOUT)/core.gds: layout/core.tcl $(CORE_CIRCUITS)
	@mkdir -p $(LAYOUT)
	@rm -f $@
	@echo "drawing the core in Magic, log in $(LAYOUT)/core.log"
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT)/core.log 2>&1
	@test -f $@ || { tail -20 $(LAYOUT)/core.log; echo "error: Magic wrote no $@"; exit 1; }
	@grep -E "core box|vwell well" $(LAYOUT)/core.log

layout: $(LAYOUT)/core.gds

# Extracted core for the whole-IP benches
# Magic's extraction draws every unit and dummy as a device of its own. Drop the
# shorted dummies and merge the units that the schematic holds as one instance,
# so that the whole-IP benches evaluate as many devices as on the schematic.
EXTRACTED := build/extracted

$(EXTRACTED)/core_reduced.spice: $(LAYOUT)/core.gds scripts/merge_units.py circuits/core.sp
	signoff extract signoff/core.toml core
	$(PYTHON) scripts/merge_units.py $(EXTRACTED)/core.spice circuits/core.sp core $@

extraction: $(EXTRACTED)/core_reduced.spice

# Picture of the core for the documentation
picture: $(LAYOUT)/core.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/core_layout.png

# Trim logic through the kit's OpenROAD flow
flow:
	bash flow/run.sh

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
# Run the drawn core's short configuration beside the IP's, with its log
# printed once it ends, since the IP's runs take most of the time.
signoff: synth cosim model layout extraction
	@configs="$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | tr '\n' ' ')"; \
	[ "$$configs" = "signoff/core.toml signoff/originbias.toml " ] \
		|| { echo "error: signoff/ holds $$configs, and this target runs core and originbias alone"; exit 1; }
	@echo "signoff run signoff/core.toml, log in build/signoff_core.log"
	@signoff run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	echo "signoff run signoff/originbias.toml"; \
	status=0; \
	signoff run signoff/originbias.toml || status=1; \
	wait $$core || status=1; \
	echo "signoff run signoff/core.toml"; \
	cat build/signoff_core.log; \
	exit $$status

# The whole IP at the typical corner, without the mismatch samples
# Take the specification's rows alone, since the project's own rows aimed at
# other corners would be judged at tt too.
typical: synth cosim layout extraction
	signoff sim scripts/typical.toml system --corner tt --samples 0

test: setup synth cosim model layout extraction pytest signoff

# The whole IP with the core's schematic, outside CI
# Run the system bench without mismatch at each corner with the core's
# schematic in place of its extracted netlist, for comparison.
schematic-core: synth cosim
	@mkdir -p build/schematic_runs
	signoff sim signoff/originbias.toml system --corner tt,slow,fast --samples 0 --schematic \
		-j $(or $(JOBS),2) --out build/schematic_runs/runs | tee build/schematic_runs/summary.txt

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

# Long sweeps of the model, outside CI
# PARAMETERS names a folder searched for model_parameters.json, one corner each,
# which the model bench writes into its run folders (make model-fit).
PARAMETERS ?= build/model_fit
SWEEPS := build/sweeps
MISMATCH_RUNS := 200
MISMATCH_SEED := 1

model-fit: synth cosim model
	signoff sim signoff/originbias.toml model --corner tt,slow,fast --samples 0 \
		-j $(or $(JOBS),2) --out $(PARAMETERS) | tee $(PARAMETERS).txt

sweep-mismatch: $(VERILATOR)/trim_sar_vectors.so $(MODEL)/originbias.osdi
	$(PYTHON) scripts/sweep_mismatch.py $(PARAMETERS) --runs $(MISMATCH_RUNS) --seed $(MISMATCH_SEED) \
		--jobs $(or $(JOBS),2) --out $(SWEEPS)

sweep-temperature: $(VERILATOR)/trim_sar_vectors.so $(MODEL)/originbias.osdi
	$(PYTHON) scripts/sweep_temperature.py $(PARAMETERS) --out $(SWEEPS)

# Runs behind the datasheet pictures, outside CI
# Run the system and crossing benches at tt on the extracted core, and the
# common well's DC sweeps, whose deck scripts/plots.toml adds.
PLOT_RUNS := build/plot_runs
WELL_RUNS := build/plot_well

plot-runs: synth cosim layout extraction
	signoff sim scripts/plots.toml system crossing --corner tt --samples 0 \
		-j $(or $(JOBS),2) --out $(PLOT_RUNS) | tee $(PLOT_RUNS).txt
	signoff sim scripts/plots.toml well_curve --corner tt --out $(WELL_RUNS) | tee $(WELL_RUNS).txt

# Datasheet pictures from the last runs and sweeps
plots:
	$(PYTHON) scripts/plot_temperature.py $(SWEEPS)/temperature --out doc/model_current_temperature.png
	$(PYTHON) scripts/plot_mismatch.py $(SWEEPS)/mismatch_seed$(MISMATCH_SEED)_runs$(MISMATCH_RUNS) \
		--out doc/model_mismatch_error.png
	$(PYTHON) scripts/plot_dac_transfer.py $(PARAMETERS)/spec/model/tt --out doc/dac_transfer.png
	$(PYTHON) scripts/plot_changeover.py $(PLOT_RUNS)/spec/system/tt_vdd_3.6_vs2_final_2.2 --out doc/changeover.png
	$(PYTHON) scripts/plot_crossing.py $(PLOT_RUNS)/spec/crossing/tt_sel_0_vcross_2.9 --out doc/crossing.png
	$(PYTHON) scripts/plot_well.py $(WELL_RUNS)/spec/well_curve/tt --out doc/well.png

clean:
	rm -rf build
