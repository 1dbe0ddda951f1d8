PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys

KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB := sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all clean macro test signoff

all: build/run_control.spice

# RUN CONTROL
build/lib/$(TT_LIB): $(KIT_HD)/lib/$(TT_LIB)
	mkdir -p $(@D)
	ln -sf $< $@

build/run_control.json: rtl/run_control.sv synth/run_control.ys build/lib/$(TT_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l build/run_control.yosys.log -s synth/run_control.ys

build/run_control.spice: build/run_control.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< -o $@ --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--port shaper_rst_n=SHAPER_RSTN --power VDDV --ground VSS

# BENCHES AND TESTS
macro: build/run_control.spice
	signoff sim signoff/hipstrobe.toml macro --corner tt

JOBS ?= $(shell sh scripts/signoff_jobs.sh)

signoff: build/run_control.spice
	signoff run signoff/hipstrobe.toml -j $(JOBS)

test:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
