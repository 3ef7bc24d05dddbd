# Mae-strobe

PYTHON ?= /usr/bin/python3
VENV := build/venv
PY := $(VENV)/bin/python
CORNER ?= typ

.PHONY: all venv rtl test check loop loop-full corewake standby cycles settle plots layout layout-plot clean

all: venv rtl layout
	signoff sim signoff/pll.toml cycles --corner $(CORNER)
	signoff sim signoff/pll.toml settle --corner $(CORNER)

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
check: test rtl layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Run the whole transistor loop at one corner
loop-full: venv rtl layout
	signoff sim benches/loop_full.toml loop --corner $(CORNER)

# Wake the oscillator core from standby at every corner
corewake: venv layout
	signoff sim benches/corewake.toml corewake --corner typ,slow,fast

# Wake from standby to relock at every corner, with the control logic's RTL
standby: venv rtl layout
	signoff sim benches/standby.toml standby --corner typ,slow,fast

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
