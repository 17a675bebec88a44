# ===========================================================================
# Makefile  build, benches and sign-off of akane-pump
# ===========================================================================

PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CONFIG   := signoff/akane_pump.toml
JOBS     ?= $(shell nproc)
PYTHON   ?= python3
SIM      := signoff sim $(CONFIG)

export TMPDIR := /tmp
export PDK_ROOT

.PHONY: all build test unit testbench signoff pending blocks preamp clean

# ---------------------------------------------------------------------------
# Whole circuit at typical
# ---------------------------------------------------------------------------
all: build
	$(SIM) regulation --corner typ --at iload=300e-6

# ---------------------------------------------------------------------------
# Controller build
# ---------------------------------------------------------------------------
build: build/rtl/controller.vvp build/synth/controller_mapped.spice

build/rtl/controller.vvp: rtl/controller.sv rtl/controller_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s controller_cosim rtl/controller_cosim.sv rtl/controller.sv -l $(KIT)/verilog/sg13g2_udp.v -l $(KIT)/verilog/sg13g2_stdcell.v

build/rtl/controller_tb.vvp: rtl/controller.sv tb/controller_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s controller_tb tb/controller_tb.sv rtl/controller.sv -l $(KIT)/verilog/sg13g2_udp.v -l $(KIT)/verilog/sg13g2_stdcell.v

build/synth/controller_mapped.v: rtl/controller.sv synth/controller.ys
	mkdir -p build/synth
	ln -sf $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/synth/sg13g2_stdcell_typ.lib
	TERM=dumb yosys -q -l build/synth/controller_yosys.log -s synth/controller.ys

build/synth/controller_mapped.spice: build/synth/controller_mapped.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: build unit testbench pending signoff

unit:
	$(PYTHON) -m pytest -q tests

testbench: build/rtl/controller_tb.vvp
	vvp -n build/rtl/controller_tb.vvp

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG) -j $(JOBS)

# ---------------------------------------------------------------------------
# Block benches for the datasheet and the model
# ---------------------------------------------------------------------------
blocks: build
	$(SIM) switch_resistance shifter_delay --corner typ,slow
	$(SIM) latch_delay --corner typ,slow

preamp:
	$(SIM) preamp_dc preamp_ac preamp_psr --corner typ,slow

clean:
	rm -rf build
