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
CORNERS       := typical slow_cold fast_hot

.PHONY: all cosim tran test signoff clean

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
	cp $(BUILD)/cosim/vl/dwa_cosim.so $@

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
# Whole modulator and tests
# ------------------------------------------------------------------------------
tran: cosim
	$(PYTHON) benches/modulator.py --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(TEMP),--temp $(TEMP))

test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/shevra.toml

clean:
	rm -rf $(BUILD)
