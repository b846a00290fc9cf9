CONFIG := signoff/fourel.toml
CORE_CONFIG := signoff/tia_core.toml
SWEEPS := sweeps/crossings.toml
CROSSINGS := ss_cold_hipass,ss_hot_lowv_hipass,ff_hot_lowv_lopass,tt_cold_lowv_maxgain,tt_hot_highv_lopass,ff_cold_highv_hipass,ff_cold_highv,tt_cold_highv,tt_cold,tt_hot
CROSSING_BENCHES := tia_ac tia_noise tia_loop tia_dev loops channel fullscale ripple ripple_carrier startup vmid_settle vmid_kick model

GROUND_SWEEPS := sweeps/ground.toml
MODEL_SWEEPS := sweeps/model.toml
MODEL_CORNERS := tt,ss_cold,ff_hot
# cores for the sweeps outside CI
JOBS ?= $(shell nproc)
CLOCK_SWEEPS := sweeps/clock.toml

.PHONY: setup sim test layout layout-png check crossings ambient ground headroom model-records clock area clean

setup:
	sh scripts/setup.sh

sim: setup layout
	signoff sim $(CONFIG) channel --corner tt

test: setup
	python3 -m pytest -q tests

layout: setup
	rm -f build/gds/tia_core.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/tia_core.tcl </dev/null >build/gds/tia_core.log 2>&1
	test -s build/gds/tia_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py

# both configurations run even when the first fails, and either failing fails the target
check: test layout
	status=0; \
	signoff run $(CORE_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# sweeps too long for CI, recorded in doc/
crossings: setup layout
	signoff sim -j $(JOBS) $(SWEEPS) $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings; \
	python3 scripts/record_sweep.py build/crossings/spec/values.csv $(CROSSINGS) $(SWEEPS) > build/crossings/record.md
	cat build/crossings/record.md

ambient: setup layout
	signoff sim -j $(JOBS) $(SWEEPS) ambient --corner tt,ss_cold,ff_hot,$(CROSSINGS) --samples 0 --out build/ambient; \
	python3 scripts/record_sweep.py build/ambient/spec/values.csv tt,ss_cold,ff_hot,$(CROSSINGS) $(SWEEPS) > build/ambient/record.md
	cat build/ambient/record.md

ground: setup layout
	signoff sim -j $(JOBS) $(GROUND_SWEEPS) ground --corner tt,ss_cold,ff_hot --samples 0 --out build/ground; \
	python3 scripts/record_sweep.py build/ground/spec/values.csv tt,ss_cold,ff_hot $(GROUND_SWEEPS) > build/ground/record.md
	cat build/ground/record.md

model-records: setup layout
	rm -rf build/model && mkdir -p build/model
	signoff sim -j $(JOBS) $(MODEL_SWEEPS) model_records --corner $(MODEL_CORNERS) --samples 0 --out build/model-records; \
	python3 scripts/record_sweep.py build/model-records/spec/values.csv $(MODEL_CORNERS) $(MODEL_SWEEPS) > build/model/record.md; \
	python3 scripts/model_record.py build/model $(MODEL_CORNERS) >> build/model/record.md
	cat build/model/record.md

# saturation margins of the schematic at ss_cold and at full scale on the highest-gain crossing
headroom: setup
	mkdir -p build/headroom
	python3 scripts/headroom.py > build/headroom/headroom.md
	cp build/headroom/headroom.md doc/headroom.md

# estimated block areas, with the drawn core's area from its own sign-off
area: setup layout
	signoff run $(CORE_CONFIG) >/dev/null
	python3 scripts/area.py

# doc/clock.md is written here whole, from the sweep's values
clock: setup layout
	signoff sim -j $(JOBS) $(CLOCK_SWEEPS) clock --corner $(MODEL_CORNERS) --samples 0 --out build/clock; \
	python3 scripts/record_sweep.py build/clock/spec/values.csv $(MODEL_CORNERS) $(CLOCK_SWEEPS) > build/clock/record.md
	{ echo "# Clock sweep"; echo; \
	  echo "Written by \`make clock\` from \`signoff sim $(CLOCK_SWEEPS) clock\` at $(MODEL_CORNERS) through scripts/record_sweep.py."; \
	  echo "Each value is the change of the DC output for 100 nA peak, in per cent, against the output with the nominal clock"; \
	  echo "(50 % duty, 10 ns edges, 20 kHz), on the channel's schematic with the extracted TIA core."; \
	  echo "The deck is benches/clock.sp, and the datasheet's clock requirements are read from this table."; \
	  echo; cat build/clock/record.md; } > doc/clock.md
	cat doc/clock.md

clean:
	rm -rf build

# datasheet curves from the model's records, and its tables from the sign-off reports
.PHONY: curves datasheet

curves: model-records
	python3 scripts/plot_curves.py build/model doc

datasheet: model-records
	python3 scripts/datasheet_tables.py
