PYTHON ?= python3
CONFIG := signoff/elmcal.toml
CONFIGS := $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

COSIM := build/elmcal_cal.vvp
GATES := build/elmcal_cal.spice
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
JOBS ?= 2
LAYOUTS := build/gds/elmcal_preamp.gds build/gds/elmcal_trimdac.gds build/gds/elmcal_latch.gds build/gds/elmcal_bias.gds build/gds/elmcal_scfilt.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists cases blocks-tt histogram datasheet robustness sim flow test unit signoff pending mismatch crossings layout-pictures cost clean

all: build/elmcal_trimdac.spice build/logic_cases.txt $(COSIM) $(GATES) $(LAYOUTS)

# signoff's rebuilt check holds the committed netlist equal to this one
build/elmcal_trimdac.spice: cells/elmcal_trimdac.py
	@mkdir -p build
	$(PYTHON) $< $@

netlists: build/elmcal_trimdac.spice
	cp build/elmcal_trimdac.spice cells/elmcal_trimdac.spice

# the logic bench's cases, from the model's typical block terms; rebuilt checks the committed copy
build/logic_cases.txt: model/logic_cases.py model/elmcal_model.py tests/cases/model_blocks_tt.txt
	@mkdir -p build
	$(PYTHON) model/logic_cases.py tests/cases/model_blocks_tt.txt $@

cases: build/logic_cases.txt
	cp build/logic_cases.txt tests/cases/logic_cases.txt

# the model's nominal block terms at tt, which the cases are made from
blocks-tt:
	signoff sim $(CONFIG) model_blocks --corner tt --samples 0 --out build/blocks-tt
	{ echo "# Generated from signoff sim signoff/elmcal.toml model_blocks --corner tt --samples 0 (make blocks-tt): the model's block terms at the typical corner, nominal, SI units"; \
	    grep -E '^[a-z_0-9]+ = ' build/blocks-tt/spec/model_blocks/tt/command.log; } > tests/cases/model_blocks_tt.txt

# Magic exits cleanly after a script error, so the GDS is removed first and looked for after
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< </dev/null >build/$*.magic.log 2>&1
	@test -f $@ || (cat build/$*.magic.log; exit 1)

build/gds/elmcal_trimdac.gds: build/elmcal_trimdac.spice

$(COSIM): rtl/elmcal_cal_cosim.sv rtl/elmcal_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# the logic in kit cells, for the transistor-level top in cells/elmcal_gates.spice
build/elmcal_cal.json: synth/elmcal_cal.tcl rtl/elmcal_cal.sv
	@mkdir -p build
	yosys -q -l build/elmcal_cal.yosys.log -c $<

$(GATES): synth/spice_netlist.py build/elmcal_cal.json
	$(PYTHON) $< build/elmcal_cal.json $(KIT_SPICE) elmcal_cal $@

# calibration then the residual staircase, at tt
sim: all
	signoff sim $(CONFIG) cal --corner tt --samples 0

# the calibration logic through the stock OpenROAD flow, then its slack at the slow and fast corners
flow:
	bash flow/run_flow.sh build/flow

# committed pictures of the drawn blocks, rendered from the built GDS
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
layout-pictures: $(LAYOUTS)
	@mkdir -p doc/figures
	@for gds in $(LAYOUTS); do \
	    $(PYTHON_KLAYOUT) layout/render.py $$gds doc/figures/$$(basename $$gds .gds).png || exit 1; \
	done

# calibration on 12 mismatch draws other than CI's six, at each corner, outside CI
MISMATCH_SEED ?= 2
mismatch: all
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim $(CONFIG) cal --corner $$corner --samples 12 --seed $(MISMATCH_SEED) \
	        -j $(JOBS) --out build/mismatch/$$corner | grep -E '^row residual_offset' || exit 1; \
	    for run in build/mismatch/$$corner/spec/cal/*_sample_*; do \
	        awk -v run=$$(basename $$run) '/^code = / {code = $$3} /^residual_mv = / {residual = $$3} \
	            END {if (code == "" || residual == "") {print run ": no code or residual"; exit 1} \
	            print run, "code", code, "residual_mv", residual}' $$run/run.log || exit 1; \
	    done; \
	done

# block benches at the corners beyond CI's, and the review's seed and ramp runs, outside CI
CROSSINGS := crossings/elmcal_crossings.toml
comma := ,
CROSSING_CORNERS := ss_hot_1v62_high,ff_hot_1v62_low,ss_cold_low,ff_cold_low,ff_hot_high
HOT_LOW_SUPPLY := ss_hot_1v62_high,tt_hot_1v62,ff_hot_1v62_low
define crossing
	@mkdir -p build/crossings
	@echo "== $(1): signoff sim $(CROSSINGS) $(2)"
	-@signoff sim $(CROSSINGS) $(2) -j $(JOBS) --out build/crossings/$(1) > build/crossings/$(1).log 2>&1; \
	    status=$$?; grep -E '^row |^[a-z_]+ [a-z_0-9.]+.*:' build/crossings/$(1).log | cut -c1-400; exit $$status
endef

crossings: all
	$(call crossing,startup,startup --corner $(CROSSING_CORNERS) --at tramp=0$(comma)1e-6)
	$(call crossing,filter,filter --corner $(CROSSING_CORNERS) --at fclk=1e6$(comma)2.5e5)
	$(call crossing,preamp,preamp --corner $(CROSSING_CORNERS))
	$(call crossing,dac,dac --corner $(CROSSING_CORNERS) --samples 0)
	$(call crossing,trim,trim --corner $(CROSSING_CORNERS))
	$(call crossing,latch,latch --corner $(CROSSING_CORNERS))
	$(call crossing,delay,delay --corner $(CROSSING_CORNERS))
	$(call crossing,alias,alias --corner $(CROSSING_CORNERS) --at fclk=1e6$(comma)2.5e5 --at finterference=5e5$(comma)2e6)
	$(call crossing,decide_vref_high,decide --corner $(HOT_LOW_SUPPLY) --at vcm=1.4 --at ripple=0$(comma)0.1)
	$(call crossing,trim_vref_high,trim --corner $(HOT_LOW_SUPPLY) --at vcm=1.4)
	$(call crossing,decide_seeds,decide --corner tt$(comma)ss_cold$(comma)ff_hot --samples 6 --at vcm=1.0$(comma)1.4 --at ripple=0.1)
	$(call crossing,cal_ramp,cal --corner tt$(comma)ss_cold$(comma)ff_hot --samples 0 --at tramp=1e-6 --at start=5e-6)
	$(call crossing,dac_seeds,dac --corner tt$(comma)ss_cold$(comma)ff_hot --samples 30)

# the model's residual at each corner, 1000 draws from the block terms of 30 seeds, outside CI
HISTOGRAM_SEEDS ?= 30
histogram: all
	@mkdir -p doc/figures
	@for corner in tt ss_cold ff_hot; do \
	    rm -rf build/histogram/$$corner; \
	    signoff sim $(CONFIG) model_blocks --corner $$corner --samples $(HISTOGRAM_SEEDS) -j $(JOBS) \
	        --out build/histogram/$$corner > build/histogram-$$corner.log 2>&1 || { cat build/histogram-$$corner.log; exit 1; }; \
	    $(PYTHON) model/histogram.py build/histogram/$$corner/spec/model_blocks $$corner \
	        doc/figures/residual_histogram_$$corner.png || exit 1; \
	done

# runs behind the datasheet's curves, outside CI, then the pictures
DATASHEET := build/datasheet
datasheet: all
	@mkdir -p $(DATASHEET)
	signoff sim $(CONFIG) filter --corner tt --at fclk=1e6,2.5e5 -j $(JOBS) --out $(DATASHEET)/filter > $(DATASHEET)/filter.log
	# every point is a multiple of 250 kHz, and of 1 MHz from 1 MHz up, so that the alias bench's
	# window holds whole periods of the square
	signoff sim $(CONFIG) alias --corner tt --at fclk=1e6,2.5e5 \
	    --at finterference=0.25e6,0.5e6,1e6,2e6,3e6,4e6,5e6,8e6,16e6,32e6 -j $(JOBS) \
	    --out $(DATASHEET)/alias > $(DATASHEET)/alias.log
	signoff sim $(CONFIG) transfer --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(DATASHEET)/transfer > $(DATASHEET)/transfer.log
	signoff sim $(CONFIG) delay --corner tt,ss_cold,ff_hot --at overdrive=2m,5m,10m,20m,50m -j $(JOBS) \
	    --out $(DATASHEET)/delay > $(DATASHEET)/delay.log
	signoff sim $(CONFIG) hyst_curve --corner tt --at hyst=0,1,2,3 -j $(JOBS) \
	    --out $(DATASHEET)/hyst_curve > $(DATASHEET)/hyst_curve.log
	$(PYTHON) doc/figures.py $(DATASHEET) doc/figures

# short cases beyond the rows, at tt, outside CI; doc/datasheet.rst records what they printed
robustness: all
	@mkdir -p build/robustness
	signoff sim $(CONFIG) robust_pin --corner tt --at pinlevel=0,0.3,0.7,1.0,1.17,1.23,1.4,1.7,1.8 -j $(JOBS) \
	    --out build/robustness/pin > build/robustness/pin.log
	signoff sim $(CONFIG) robust_fclk --corner tt --out build/robustness/fclk > build/robustness/fclk.log
	signoff sim $(CONFIG) robust_strobe --corner tt --at pause=0,10e-6 -j $(JOBS) \
	    --out build/robustness/strobe > build/robustness/strobe.log
	signoff sim $(CONFIG) robust_reset --corner tt --out build/robustness/reset > build/robustness/reset.log
	@grep -h -E '^robust_' build/robustness/*.log

# CPU time of each bench at tt, one run after another, for the README's cost table, outside CI.
# It prints the runs that the rows ask for at tt and their CPU seconds, signoff's own work included.
COST_BENCHES := cal decide delay filter alias trim supply func model startup noise drift hyst wake supply_off
cost: all
	@mkdir -p build/cost
	@for bench in $(COST_BENCHES); do \
	    rm -rf build/cost/$$bench; \
	    /usr/bin/time -f "%U %S" -o build/cost/$$bench.time signoff sim $(CONFIG) $$bench --corner tt \
	        --samples 0 -j 1 --out build/cost/$$bench > build/cost/$$bench.log 2>&1 \
	        || { tail -n 20 build/cost/$$bench.log; exit 1; }; \
	    runs=$$(find build/cost/$$bench/spec/$$bench -mindepth 1 -maxdepth 1 -type d | wc -l); \
	    awk -v bench=$$bench -v runs=$$runs '{printf "%-8s %2d runs at tt, %6.0f s of CPU\n", bench, runs, $$1 + $$2}' \
	        build/cost/$$bench.time; \
	done

unit:
	$(PYTHON) -m unittest discover -s tests

# every configuration runs, and the target fails if any of them does
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all unit pending signoff

clean:
	rm -rf build
