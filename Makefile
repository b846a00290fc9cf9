CONFIG := signoff/fourel.toml

.PHONY: setup sim test check clean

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

clean:
	rm -rf build
