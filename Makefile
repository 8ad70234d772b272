PYTHON ?= python3
CONFIG := signoff/elmcal.toml

COSIM := build/elmcal_cal.vvp

.PHONY: all netlists sim test unit signoff pending clean

all: build/elmcal_trimdac.spice $(COSIM)

# signoff's rebuilt check holds the committed netlist equal to this one
build/elmcal_trimdac.spice: cells/elmcal_trimdac.py
	@mkdir -p build
	$(PYTHON) $< $@

netlists: build/elmcal_trimdac.spice
	cp build/elmcal_trimdac.spice cells/elmcal_trimdac.spice

$(COSIM): rtl/elmcal_cal_cosim.sv rtl/elmcal_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# calibration then the residual staircase, at tt
sim: all
	signoff sim $(CONFIG) cal --corner tt --samples 0

unit:
	$(PYTHON) -m unittest discover -s tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all unit pending signoff

clean:
	rm -rf build
