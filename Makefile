# midnotch build and checks

PYTHON ?= python3
# the layout script needs the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all gmid layout layout-picture test check signoff tone crossed noise-table headroom clean

all: gmid layout

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: design/gmid.py
	$(PYTHON) design/gmid.py --out build/gmid

# resonator1's GDS, never committed; the script takes about 3 s, so it always runs
layout:
	$(LAYOUT_PYTHON) layout/resonator1.py --gds build/gds/resonator1.gds

layout-picture:
	$(LAYOUT_PYTHON) layout/resonator1.py --gds build/gds/resonator1.gds --png doc/resonator1_layout.png

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/midnotch.toml

tone: layout
	signoff sim signoff/midnotch.toml modulator --corner tt_027C_1v80

# every block's short bench at the crossed corners, outside sign-off; writes doc/notes/crossed_corners.md
crossed:
	$(PYTHON) design/crossed.py --jobs 4

noise-table:
	$(PYTHON) design/noise_table.py

headroom:
	signoff sim bench/headroom/headroom.toml headroom --corner ss_n40C_1v62 -j 1 --out build/headroom
	@cat build/headroom/spec/headroom/ss_n40C_1v62/headroom.md

clean:
	rm -rf build

# the README's test command: unit tests, then every sign-off configuration whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: gmid layout
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
