SIM = signoff sim signoff/rosense.toml $(if $(JOBS),-j $(JOBS))
SEED ?= 4
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: typ corners trim test model model-parameters blocks ota1-offset crossings gds layout sinc3 flow datasheet signoff clean

# signoff sim also judges model_agreement on the dc runs, so its exit status is
# not the verdict on function_typ alone.
typ:
	mkdir -p build
	$(SIM) dc --corner tt --samples 0 --out build/typ | tee build/typ.log
	python3 -m rosense.typical build/typ.log

corners:
	$(SIM) dc --corner slow,fast --samples 4

# signoff sim takes no single mismatch sample, so this runs samples 1 to SEED
# side by side and prints the figures of sample SEED.
trim:
	status=0; \
	$(SIM) trim --corner tt --samples $(if $(filter 1,$(SEED)),2,$(SEED)) --out build/trim || status=$$?; \
	echo "sample $(SEED):"; cat build/trim/spec/trim/tt_sample_$(SEED)/command.log; \
	exit $$status

blocks:
	$(SIM) startup ota1_ac ota2_ac trim_dac power clock_phases comparator --corner tt,slow,fast --samples 0

ota1-offset:
	$(SIM) ota1_offset --corner tt --samples 30 --out build/ota1_offset
	python3 -m rosense.offset build/ota1_offset/spec/ota1_offset 30

# The crossing corners stay out of signoff/, which CI runs whole, so this target
# takes them from a configuration of their own. Failures are printed and kept.
CROSSINGS = ss_cold_typical_passives,ff_hot_low_supply,ss_fast_passives,ff_slow_passives

crossings:
	rm -rf build/crossings
	mkdir -p build
	status=0; \
	signoff sim crossings/rosense_crossings.toml startup clock_phases comparator ota1_ac ota2_ac cmfb ota1_offset \
	  --corner $(CROSSINGS) --samples 0 $(if $(JOBS),-j $(JOBS)) --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
	cat build/crossings.log; \
	exit $$status

test:
	python3 -m pytest -q tests

gds:
	$(PYTHON_EXE) layout/integrator1.py

# Density is left to the macro's top level, as in signoff's own drc check.
layout: gds
	rm -rf build/layout/drc
	$(PYTHON_EXE) $(DRC) --path=build/layout/integrator1.gds --topcell=integrator1 \
		--run_dir=build/layout/drc --mp=1 --no_density
	signoff extract -D merged= --to build/extracted/magic signoff/integrator1.toml integrator1
	python3 -m rosense.fingers build/extracted/magic/integrator1.spice build/extracted/integrator1_merged.spice
	signoff extract signoff/integrator1.toml integrator1
	$(PYTHON_EXE) layout/picture.py

# MODEL
# The dr bench at tt makes the model's parameters from its own block runs, and
# the plots run the model with them.
model:
	rm -rf build/model
	status=0; $(SIM) dr --corner tt --samples 0 --out build/model || status=$$?; \
	python3 -m rosense.model_plots build/model/spec/dr/tt build/model/plots doc && exit $$status

# The sinc3 bench's streams come from the model with the parameters of a dr run
# at tt on the extracted integrator1, kept under model/ so that the bench needs
# no SPICE. This target remakes them.
MODEL_PARAMETERS = model/parameters_tt.txt

model-parameters: layout
	rm -rf build/model_parameters
	$(SIM) dr --corner tt --samples 0 --out build/model_parameters
	python3 -m rosense.streams parameters build/model_parameters/spec/dr/tt $(MODEL_PARAMETERS)

# DECIMATOR
SINC3_DIR ?= build/sinc3

sinc3:
	mkdir -p $(SINC3_DIR)
	python3 -m rosense.streams write $(MODEL_PARAMETERS) $(SINC3_DIR)/streams
	iverilog -g2012 -Wall -Wno-timescale -o $(SINC3_DIR)/sinc3_tb.vvp rtl/sinc3.sv rtl/sinc3_tb.sv
	vvp -n $(SINC3_DIR)/sinc3_tb.vvp +streams=$(SINC3_DIR)/streams

flow:
	flow/run.sh

# RUN is the build folder of a whole `signoff run` of both configurations, and
# LABEL names that run; without RUN the datasheet is written from runs/ as it is.
datasheet:
	$(if $(RUN),python3 -m rosense.datasheet record $(RUN) runs "$(LABEL)")
	python3 -m rosense.datasheet render runs doc/datasheet.md

signoff:
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

clean:
	rm -rf build
