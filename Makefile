# originbias build and test

PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SYNTH := build/synth
LOGIC := build/logic
COSIM := build/cosim
SAR_PORTS := clk rst_n start sel comp code0 code1 code2 code3 code4 code5 round cal_en done
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all synth cosim logic pytest signoff typical test setup clean

all: synth cosim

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

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole
signoff: synth cosim
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# The whole IP at the typical corner
typical: synth cosim
	signoff sim signoff/originbias.toml system --corner tt

test: setup synth cosim logic pytest signoff

clean:
	rm -rf build
