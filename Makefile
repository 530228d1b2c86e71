# cistherm

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/cistherm_ctrl.sv rtl/cistherm_cosim.sv

.PHONY: all setup rtl layout picture datasheet flow sim supply crossed test check clean

all: rtl

# install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest klayout
	@for tool in ngspice iverilog magic yosys openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed"; exit 1; }; \
	done

# logic for the whole-circuit benches, compiled for d_cosim
rtl: build/rtl/cistherm_64.vvp build/rtl/cistherm_200.vvp build/rtl/cistherm_1024.vvp

build/rtl/cistherm_%.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -P cistherm_cosim.CYCLES=$* -o $@ $(RTL)

# the drawn element, its GDS and its extraction with parallel fingers merged
layout: build/layout/element.gds build/layout/element_extracted.spice

build/layout/element.gds build/layout/element_extracted.spice &: layout/element.tcl layout/extblock.py layout/netlist.py
	@mkdir -p build/layout
	rm -f build/layout/element*.gds build/layout/element*.spice
	cd build/layout && $(MAGIC) ../../layout/element.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep "MAGIC-DRC\|wrote" build/layout/magic.log
	$(PYTHON) layout/extblock.py build/layout/element_magic.gds build/layout/element.gds
	$(PYTHON) layout/netlist.py build/layout build/layout/element_extracted_raw.spice build/layout/element_extracted.spice

# the layout picture in doc/
picture: layout
	$(PYTHON) layout/picture.py build/layout/element.gds doc/element_layout.png

# the datasheet's curves from the model bench's runs of the last sign-off
MODEL_RUNS ?= build/signoff/cistherm/spec/model
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/datasheet.py $(MODEL_RUNS) doc

# the control logic through the OpenROAD flow, with its corner timing and power
flow:
	bash flow/run.sh

# one whole-circuit conversion at the typical corner and 27 C
sim: setup rtl
	signoff sim signoff/cistherm.toml sensor --corner tt --at temp=27

# one power-up at 27 C, conversions at 1.08 V and, after a step, at 1.32 V
supply: setup rtl
	signoff sim signoff/cistherm.toml supply --corner tt

# short benches with the passives against the transistors, outside CI
crossed: setup
	@for corner in slow_rbest fast_rworst; do \
	  signoff sim benches/crossed.toml trim --corner $$corner --at temp=25 --samples 0 || exit 1; \
	  for bench in noise stability startup clocks; do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 || exit 1; \
	  done; \
	done

test: setup
	$(PYTHON) -m pytest

# everything from source, then sign-off on every configuration
check: setup rtl layout test
	@echo "Open items in signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
