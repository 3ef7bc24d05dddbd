# Mae-strobe

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= typ
PROGRESS := $(abspath build/progress.log)
comma := ,

# Run a command with the benches' progress lines shown as they come, because
# signoff sim prints a bench's output only when the bench ends
define follow
	@mkdir -p build && : > $(PROGRESS)
	@tail -n +1 -F $(PROGRESS) 2>/dev/null & follower=$$!; \
	export MAE_PROGRESS=$(PROGRESS); $(1); status=$$?; \
	sleep 1; kill $$follower; exit $$status
endef

.PHONY: all venv rtl test check loop loop-full corewake standby crossings flow cycles settle plots layout layout-plot clean

all: venv rtl layout
	$(call follow,signoff sim signoff/pll.toml cycles --corner $(CORNER))
	$(call follow,signoff sim signoff/pll.toml settle --corner $(CORNER))

# Build the Python environment
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Compile the modulator for co-simulation
rtl: build/rtl/cosim_top.vvp build/rtl/standby_top.vvp

# d_cosim runs the first top module it finds, so the top is named
build/rtl/cosim_top.vvp: rtl/cosim_top.sv rtl/mash.sv rtl/modulus.sv
	mkdir -p build/rtl
	iverilog -g2012 -s cosim_top -o $@ rtl/cosim_top.sv rtl/mash.sv rtl/modulus.sv

# The standby bench runs the whole control logic around a behavioural chain
build/rtl/standby_top.vvp: rtl/standby_top.sv rtl/pll_control.sv rtl/sequencer.sv rtl/registers.sv rtl/lock_detect.sv rtl/divider_domain.sv rtl/mash.sv rtl/modulus.sv
	mkdir -p build/rtl
	iverilog -g2012 -s standby_top -o $@ $^

# Run the unit tests
test: venv
	PYTHONPATH=. $(PY) -m pytest -q tests

# Run the tests, then sign-off on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test rtl layout
	$(call follow,status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || { status=1; break; }; done; test $$status = 0)

# Run the whole transistor loop at one corner
loop-full: venv rtl layout
	$(call follow,signoff sim benches/loop_full.toml loop --corner $(CORNER))

# Wake the oscillator core from standby at every corner
corewake: venv layout
	$(call follow,signoff sim signoff/pll.toml corewake --corner typ$(comma)slow$(comma)fast)

# Run each block's shortest bench at the crossing corners, three runs at a time
crossings: venv layout
	tclsh benches/crossings.tcl -jobs 3

# Run the logic through the kit's OpenROAD flow and time it at slow and fast
flow: venv
	$(call follow,tclsh benches/flow.tcl)

# Wake from standby to relock at every corner, with the control logic's RTL
standby: venv rtl layout
	$(call follow,signoff sim benches/standby.toml standby --corner typ$(comma)slow$(comma)fast)

# Redraw the plots
plots: venv
	PYTHONPATH=. $(PY) doc/plots/make_plots.py

# Draw the medium bank, with KLayout's Python and the kit's PCells
layout: build/gds/medium_bank.gds

build/gds/medium_bank.gds: layout/medium_bank.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) layout/medium_bank.py $@

# Picture of the drawn medium bank
layout-plot: doc/plots/medium_bank_layout.png

doc/plots/medium_bank_layout.png: doc/plots/layout_plot.py build/gds/medium_bank.gds
	$(PYTHON_EXE) doc/plots/layout_plot.py build/gds/medium_bank.gds $@

clean:
	rm -rf build
