CONFIG := signoff/fourel.toml

.PHONY: setup sim check clean

setup:
	sh scripts/setup.sh

sim: setup
	signoff sim $(CONFIG) channel --corner tt

check: setup
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
