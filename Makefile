# ==============================================================================
# Makefile  Shevra modulator: logic build, runs and tests
# ==============================================================================

CORNER  ?= typical
VDD     ?=
TEMP    ?=
PYTHON  ?= python3
LIBDIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
TYP_LIB := $(LIBDIR)/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD   := build

LIB_typical   := $(LIBDIR)/sg13g2_stdcell_typ_1p20V_25C.lib
LIB_slow_cold := $(LIBDIR)/sg13g2_stdcell_slow_1p08V_125C.lib
LIB_fast_hot  := $(LIBDIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Crossed corners take the nearest Liberty. The kit has no fast one at 1.08 V
# or 85 C, so those two take the typical one, the slower of the two near them.
LIB_ss_low_hot            := $(LIB_slow_cold)
LIB_ss_cold_fast_passives := $(LIB_slow_cold)
LIB_ff_high_cold          := $(LIB_fast_hot)
LIB_ff_low_hot            := $(LIB_typical)
LIB_ff_hot_slow_passives  := $(LIB_typical)
CORNERS       := typical slow_cold fast_hot

.PHONY: all cosim dwa dwa-bench flow core tran duty45 study robust crossed sigma quantizer model test signoff clean

all: cosim

# ------------------------------------------------------------------------------
# DWA logic for the mixed-signal run
# ------------------------------------------------------------------------------
cosim: $(BUILD)/cosim/dwa_cosim.so $(foreach c,$(CORNERS),$(BUILD)/cosim/delay_$(c).txt)

$(BUILD)/cosim/dwa_cosim.so: rtl/dwa.sv rtl/dwa_cosim.v
	rm -rf $(BUILD)/cosim/vl && mkdir -p $(BUILD)/cosim/vl
	cp rtl/dwa_cosim.v rtl/dwa.sv $(BUILD)/cosim/vl/
	cd $(BUILD)/cosim/vl && ngspice vlnggen -- -Wno-fatal dwa_cosim.v dwa.sv > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/vl/dwa_cosim.so
	cp $(BUILD)/cosim/vl/dwa_cosim.so $@.new && mv $@.new $@

$(BUILD)/cosim/dwa_synth.v: rtl/dwa.sv
	mkdir -p $(BUILD)/cosim
	TMPDIR=/tmp yosys -q -l $(BUILD)/cosim/synth.log -p "read_slang rtl/dwa.sv; \
	  hierarchy -top dwa; synth -top dwa -flatten; \
	  dfflibmap -liberty $(TYP_LIB); abc -liberty $(TYP_LIB); opt_clean; \
	  write_verilog -noattr $@"

$(BUILD)/cosim/delay_%.txt: $(BUILD)/cosim/dwa_synth.v flow/bridge_delays.tcl
	LIBERTY=$(LIB_$*) NETLIST=$< OUT=$@ sta -no_init -no_splash -exit flow/bridge_delays.tcl > $(BUILD)/cosim/sta_$*.log 2>&1
	test -s $@

# ------------------------------------------------------------------------------
# DWA logic: self-checking bench, reset test and stock flow
# ------------------------------------------------------------------------------
dwa: dwa-bench flow

# Verilator bench and Icarus reset test, both rebuilt from rtl/dwa.sv
dwa-bench:
	$(PYTHON) benches/dwa/run.py

# stock OpenROAD flow, slow and fast corners
flow:
	bash flow/dwa_flow.sh

# ------------------------------------------------------------------------------
# First integrator layout: OTA1 and its array, Magic DRC
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := ota1 integrator1_array

core: $(foreach c,$(DRAWN),$(BUILD)/core/$(c).drc)

$(foreach c,$(DRAWN),$(BUILD)/core/$(c).gds) &: layout/core.py layout/pcells.py \
		cells/ota1.sp cells/integrator1_array.sp
	$(PYTHON) layout/core.py

$(BUILD)/core/%.drc: $(BUILD)/core/%.gds layout/drc.tcl
	cd $(BUILD)/core && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/drc.tcl > $*.magic.log 2>&1
	grep '^drc_errors' $(BUILD)/core/$*.magic.log > $@.tmp
	grep -q '^drc_errors 0$$' $@.tmp || { grep '^rule' $(BUILD)/core/$*.magic.log; cat $@.tmp; rm $@.tmp; exit 1; }
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Time step accuracy study, decisions replayed (recorded in the design notes)
# ------------------------------------------------------------------------------
$(BUILD)/study/replay_cosim.so: benches/study/replay_cosim.v rtl/dwa.sv
	rm -rf $(BUILD)/study/vl && mkdir -p $(BUILD)/study/vl
	cp benches/study/replay_cosim.v rtl/dwa.sv $(BUILD)/study/vl/
	cd $(BUILD)/study/vl && ngspice vlnggen -- -Wno-fatal replay_cosim.v dwa.sv > vlnggen.log 2>&1
	test -f $(BUILD)/study/vl/replay_cosim.so
	cp $(BUILD)/study/vl/replay_cosim.so $@.new && mv $@.new $@

study: cosim $(BUILD)/study/replay_cosim.so
	$(PYTHON) benches/study/study.py --corner slow_cold & slow=$$!; \
	$(PYTHON) benches/study/study.py --corner fast_hot & fast=$$!; \
	wait $$slow; first=$$?; wait $$fast; second=$$?; \
	test $$first -eq 0 -a $$second -eq 0

# ------------------------------------------------------------------------------
# Real-number model, typical parameters, noise on and off
# ------------------------------------------------------------------------------
MODEL_SOURCES := model/random.sv rtl/dwa.sv model/sampler.sv model/integrator.sv \
                 model/summer.sv model/quantizer.sv model/dac.sv model/shevra_model.sv
MODEL_PARAMETERS ?= model/typical.args

$(BUILD)/model/obj/Vshevra_model: $(MODEL_SOURCES)
	rm -rf $(BUILD)/model/obj && mkdir -p $(BUILD)/model/obj
	verilator --binary -j 2 --timing --timescale 1ns/1ps -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
	  --top-module shevra_model -Mdir $(BUILD)/model/obj $(MODEL_SOURCES) > $(BUILD)/model/verilator.log 2>&1 \
	  || { tail -30 $(BUILD)/model/verilator.log; exit 1; }

model: $(BUILD)/model/obj/Vshevra_model
	$(PYTHON) -m shevra.model --parameters $(MODEL_PARAMETERS) --binary $< --folder $(BUILD)/model --noise on
	$(PYTHON) -m shevra.model --parameters $(MODEL_PARAMETERS) --binary $< --folder $(BUILD)/model --noise off

# ------------------------------------------------------------------------------
# Whole modulator and tests
# ------------------------------------------------------------------------------
tran: cosim
	$(PYTHON) benches/modulator.py --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

# Phase 2 shortest at 45% CLK duty, slow_cold (recorded in the design notes)
duty45: cosim
	$(PYTHON) benches/modulator.py --corner slow_cold --duty 0.45

# Twelve 550-cycle segments across the corners, stops counted (design notes)
robust: cosim
	$(PYTHON) benches/robust.py --jobs 6

# Short block benches at the crossed corners of benches/crossed.toml
CROSSED := ss_low_hot ff_low_hot ff_high_cold ss_cold_fast_passives ff_hot_slow_passives
CROSSED_BENCHES := ota1 ota2 comparator clockgen switch startup

crossed: cosim $(foreach c,$(CROSSED),$(BUILD)/cosim/delay_$(c).txt)
	mkdir -p $(BUILD)/crossed
	failed=0; for corner in $(CROSSED); do for b in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$b --corner $$corner --out $(BUILD)/crossed/$$b.$$corner \
	    > $(BUILD)/crossed/$$b.$$corner.log 2>&1 || { echo "$$b $$corner failed"; failed=1; }; \
	done; done; test $$failed -eq 0

# Comparator threshold sigma over 30 mismatch samples at each corner
sigma:
	signoff run benches/quantizer.toml

# The seven comparators on the summer, kickback included
quantizer:
	for corner in typical slow_cold fast_hot; do \
	  signoff sim benches/quantizer.toml quantizer --corner $$corner --out $(BUILD)/quantizer/$$corner \
	    || exit 1; done

test: cosim core
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ota1.toml
	signoff run signoff/integrator1_array.toml
	signoff run signoff/shevra.toml

clean:
	rm -rf $(BUILD)
