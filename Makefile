# midnotch build and checks

PYTHON ?= python3

.PHONY: all gmid test check signoff tone crossed clean

all: gmid

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: design/gmid.py
	$(PYTHON) design/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/midnotch.toml

tone:
	signoff sim signoff/midnotch.toml modulator --corner tt_027C_1v80

# every block's short bench at the crossed corners, outside sign-off; writes doc/notes/crossed_corners.md
crossed:
	$(PYTHON) design/crossed.py --jobs 4

clean:
	rm -rf build

# the README's test command: unit tests, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: gmid
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
