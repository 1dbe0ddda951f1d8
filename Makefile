PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
PYTHON_EXE ?= /opt/eda/bin/python3

KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB := sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all clean macro test signoff layout-plot crossings energy calibration-phase calibration-convergence

all: build/run_control.spice build/gds/toa_slice.gds build/gds/toa_array.gds build/encoder_cosim.vvp

# RUN CONTROL
build/lib/$(TT_LIB): $(KIT_HD)/lib/$(TT_LIB)
	mkdir -p $(@D)
	ln -sf $< $@

build/run_control.json: rtl/run_control.sv synth/run_control.ys build/lib/$(TT_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l build/run_control.yosys.log -s synth/run_control.ys

build/run_control.spice: build/run_control.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< -o $@ --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--port shaper_rst_n=SHAPER_RSTN --power VDDV --ground VSS

# ENCODER
build/tdc_encoder.json: rtl/tdc_encoder.sv synth/tdc_encoder.ys build/lib/$(TT_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l build/tdc_encoder.yosys.log -s synth/tdc_encoder.ys

# The whole-circuit benches run the encoder's RTL through ngspice's d_cosim.
IVERILOG ?= iverilog

build/encoder_cosim.vvp: rtl/tdc_encoder.sv benches/encoder_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s encoder_cosim -o $@ \
		$(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v $^

# LAYOUT
build/gds/toa_slice.gds build/gds/toa_array.gds &: layout/toa_slice.py
	$(PYTHON_EXE) layout/toa_slice.py build/gds

layout-plot: build/gds/toa_slice.gds layout/plot_slice.py
	$(PYTHON_EXE) layout/plot_slice.py build/gds/toa_slice.gds doc/toa_slice.png

# BENCHES AND TESTS
macro: all
	@echo "macro: the whole circuit on transistors at tt (ngspice, one thread, about 11 CPU minutes and 4.5 GB)."
	@echo "macro: it prints the codes of each hit and the power, then its rows; a missed row ends in an error."
	signoff sim signoff/hipstrobe.toml macro --corner tt

JOBS ?= $(shell sh scripts/signoff_jobs.sh)

signoff: all
	signoff run signoff/slice.toml -j $(JOBS)
	signoff run signoff/hipstrobe.toml -j $(JOBS)

# SWEEPS OUTSIDE CI
# Their figures are written down in doc/crossings.md, doc/energy.md and doc/calibration_phase.md.
# calibration-convergence writes doc/calibration_convergence.md.
crossings: all
	scripts/crossings.sh build/crossings parity sampler_offset shaper header enable_latch

energy: all
	signoff sim signoff/hipstrobe.toml energy --corner tt,slow,fast --out build/energy
	signoff sim signoff/hipstrobe.toml slice_energy --corner tt,slow,fast --out build/slice_energy

calibration-phase: all
	scripts/calibration_phase.sh

calibration-convergence: all
	scripts/calibration_convergence.sh

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/hipstrobe/spec doc build/energy

# The folder flow/ would otherwise leave this target up to date.
.PHONY: flow
flow:
	bash flow/run.sh

test:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
