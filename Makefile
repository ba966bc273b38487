# Ganrz: build, tests and sign-off
PYTHON ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup rtl test signoff crossed layout layout-plot mismatch dither plots runtime fault-model clean

all: rtl

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

rtl: build/ganrz_cal.vvp build/ganrz_select_tb.vvp build/ganrz_digital.vvp

build/ganrz_cal.vvp: rtl/ganrz_cal_cosim.sv rtl/ganrz_cal.sv rtl/ganrz_clock_gate.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# the digital top that the flow takes, elaborated in Icarus
build/ganrz_digital.vvp: rtl/ganrz_digital.sv rtl/ganrz_cal.sv rtl/ganrz_clock_gate.sv rtl/ganrz_select.sv
	mkdir -p build
	iverilog -g2012 -Wall -s ganrz_digital -o $@ $^

# the selector with its testbench, which runs from the project root (vvp build/ganrz_select_tb.vvp)
build/ganrz_select_tb.vvp: rtl/ganrz_select.sv benches/ganrz_select_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

test: setup
	python3 -m unittest discover -s tests -t .

signoff: setup rtl layout
	signoff run signoff/ganrz_array.toml
	signoff run signoff/ganrz.toml

# supply, temperature and resistor and capacitor corners crossed with process, outside CI
crossed:
	signoff run corners/ganrz_crossed.toml --only spec -j 3

# unit array, drawn by Magic from the kit's device generators
layout:
	mkdir -p build/layout
	rm -f build/layout/ganrz_array.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ganrz_array.tcl </dev/null >build/layout/magic.log
	test -s build/layout/ganrz_array.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ganrz_array.gds doc/ganrz_array.png

# trim bench with many mismatch samples at each corner, statistics into the design notes; not run by CI
MISMATCH_SAMPLES ?= 48
MISMATCH_CORES ?= 8
MISMATCH_CORNERS := tt ss ff
MISMATCH_FLAGS ?=

mismatch: layout
	for corner in $(MISMATCH_CORNERS); do \
		rm -rf build/mismatch/$$corner; \
		signoff sim signoff/ganrz.toml trim --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_CORES) $(MISMATCH_FLAGS) \
			--out build/mismatch/$$corner \
			|| echo "mismatch: signoff sim ended non-zero at $$corner (a sample over the row, or a failed run)"; \
	done
	python3 benches/mismatch.py $(addprefix build/mismatch/,$(MISMATCH_CORNERS))

# the model's SNDR and SFDR against the kind and amplitude of the modulator's dither, ideal cells; not run by CI
DITHER_JOBS ?= 4
dither: setup
	python3 -m ganrz.dither --out build/dither --jobs $(DITHER_JOBS)
	cp build/dither/dither.png doc/dither.png

# every planted fault, the model's included, which reruns twelve model bench samples; not run by CI
fault-model: setup rtl layout
	signoff run signoff/ganrz.toml --only faults --release

# datasheet plots from the model bench's parameter files of a sign-off run
RUN ?= build/signoff/ganrz
plots: setup
	python3 -m ganrz.plots $(RUN) --out doc

# wall time of every bench run of a sign-off run, from its run folders
runtime:
	python3 benches/runtime.py $(RUN)

clean:
	rm -rf build
