CONFIG := signoff/fourel.toml
SWEEPS := sweeps/crossings.toml
CROSSINGS := ss_cold_hipass,ff_hot_lowv_lopass,tt_cold_lowv_maxgain,tt_hot_highv_lopass,tt_cold,tt_hot
CROSSING_BENCHES := tia_ac tia_noise tia_loop loops channel fullscale ripple startup vmid_kick

.PHONY: setup sim test check crossings ambient clean

setup:
	sh scripts/setup.sh

sim: setup
	signoff sim $(CONFIG) channel --corner tt

test: setup
	python3 -m pytest -q tests

check: test
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# sweeps too long for CI, recorded in doc/
crossings: setup
	signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings; \
	python3 scripts/record_sweep.py build/crossings/spec/values.csv $(CROSSINGS) $(SWEEPS) > build/crossings/record.md
	cat build/crossings/record.md

ambient: setup
	signoff sim $(SWEEPS) ambient --corner tt,ss_cold,ff_hot,$(CROSSINGS) --samples 0 --out build/ambient; \
	python3 scripts/record_sweep.py build/ambient/spec/values.csv tt,ss_cold,ff_hot,$(CROSSINGS) $(SWEEPS) > build/ambient/record.md
	cat build/ambient/record.md

clean:
	rm -rf build
