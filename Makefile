CONFIG := signoff/fourel.toml

.PHONY: setup sim check clean layout layout-png

setup:
	sh scripts/setup.sh

sim: setup
	signoff sim $(CONFIG) channel --corner tt

check: setup layout
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

layout:
	rm -f build/gds/tia_core.gds
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/tia_core.tcl </dev/null >build/gds/tia_core.log 2>&1
	test -s build/gds/tia_core.gds

layout-png: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py

clean:
	rm -rf build
