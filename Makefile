# Sawvern build and checks

PYTHON ?= python3
CONFIG := signoff/sawvern.toml
CORNER ?= tt

.PHONY: setup convert test tables build signoff review clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: trim search and three conversions on transistors
convert: setup
	signoff sim $(CONFIG) convert --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# sizing tables, regenerated into the committed folder
tables:
	$(PYTHON) tools/tables.py --out doc/tables

# rebuild generated files into build/ and compare them with the committed copies
build:
	$(PYTHON) tools/tables.py --out build/tables
	$(PYTHON) tools/compare_tables.py doc/tables build/tables

signoff: build
	signoff run $(CONFIG)

# design-review runs that no locked row reads, one bench at one corner each
review: setup
	signoff sim $(CONFIG) abnormal --corner ss_cold
	signoff sim $(CONFIG) positions --corner tt
	signoff sim $(CONFIG) lapsweep --corner ss_cold

clean:
	rm -rf build
