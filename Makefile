SIM = signoff sim signoff/rosense.toml $(if $(JOBS),-j $(JOBS))
SEED ?= 4

.PHONY: typ corners trim test blocks ota1-offset signoff clean

# signoff sim also judges model_agreement on the dc runs and fails it until the
# model exists, so its exit status is not the verdict on function_typ.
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

test:
	python3 -m pytest -q tests

signoff:
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

clean:
	rm -rf build
