SIM = signoff sim signoff/rosense.toml
SEED ?= 4

.PHONY: typ corners trim test blocks ota1-offset signoff clean

typ:
	$(SIM) dc --corner tt --samples 0

corners:
	$(SIM) dc --corner slow,fast --samples 4

trim:
	$(SIM) trim --corner tt --samples 1 --seed $(SEED)

blocks:
	$(SIM) startup ota1_ac ota2_ac trim_dac power clock_phases comparator --corner tt,slow,fast --samples 0

ota1-offset:
	$(SIM) ota1_offset --corner tt --samples 30 --out build/ota1_offset

test:
	python3 -m pytest -q tests

signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

clean:
	rm -rf build
