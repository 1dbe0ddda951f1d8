PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
PYTHON_EXE ?= /opt/eda/bin/python3

KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
TT_LIB := sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all clean macro test signoff layout-plot crossings calibration-phase calibration-bisect

all: build/run_control.spice build/gds/toa_slice.gds build/gds/toa_array.gds

# RUN CONTROL
build/lib/$(TT_LIB): $(KIT_HD)/lib/$(TT_LIB)
	mkdir -p $(@D)
	ln -sf $< $@

build/run_control.json: rtl/run_control.sv synth/run_control.ys build/lib/$(TT_LIB)
	TMPDIR=/tmp $(YOSYS) -q -l build/run_control.yosys.log -s synth/run_control.ys

build/run_control.spice: build/run_control.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< -o $@ --kit $(KIT_HD)/spice/sky130_fd_sc_hd.spice \
		--port shaper_rst_n=SHAPER_RSTN --power VDDV --ground VSS

# LAYOUT
build/gds/toa_slice.gds build/gds/toa_array.gds &: layout/toa_slice.py
	$(PYTHON_EXE) layout/toa_slice.py build/gds

layout-plot: build/gds/toa_slice.gds layout/plot_slice.py
	$(PYTHON_EXE) layout/plot_slice.py build/gds/toa_slice.gds doc/toa_slice.png

# BENCHES AND TESTS
macro: all
	signoff sim signoff/hipstrobe.toml macro --corner tt

JOBS ?= $(shell sh scripts/signoff_jobs.sh)

signoff: all
	signoff run signoff/slice.toml -j $(JOBS)
	signoff run signoff/hipstrobe.toml -j $(JOBS)

# SWEEPS OUTSIDE CI
# Their figures are written down in doc/crossings.md and doc/calibration_phase.md.
# calibration-bisect bisects both ends of the swept edge, as the sign-off's calibration bench
# did before it was bisected at the late end and timed at the early end (design notes).
crossings: all
	scripts/crossings.sh build/crossings parity sampler_offset shaper header enable_latch

calibration-phase: all
	scripts/calibration_phase.sh

calibration-bisect: all
	signoff sim signoff/hipstrobe.toml calibration_bisect --corner tt,slow,fast --out build/calibration_bisect

test:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
