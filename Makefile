# Sawvern build and checks

PYTHON ?= python3
CONFIG := signoff/sawvern.toml
CORNER ?= tt

.PHONY: setup convert test tables check-tables layout picture node-caps build signoff review model attempts mismatch positions crossed ring-mismatch arbiter arbiter-core detection footer-core trim-span floor-mismatch clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# main job: TRIM code from the model's search and three conversions on the extracted core
convert: setup layout
	signoff sim $(CONFIG) convert --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# sizing tables, regenerated into the committed folder
tables:
	$(PYTHON) tools/tables.py --out doc/tables

# drawn core, GDS from the layout script into build/gds (never committed)
layout: setup
	$(PYTHON) layout/core.py --out build/gds

# picture of the drawn core, committed as doc/layout.png
picture: layout
	klayout -zz -rd gds=build/gds/core.gds -rd png=doc/layout.png -r layout/plot.py

# extracted capacitance of the ring nodes and tap nets
node-caps: layout
	signoff extract signoff/core.toml core
	$(PYTHON) tools/node_caps.py build/extracted/core.spice

# rebuild generated files into build/ and compare them with the committed copies
check-tables: setup
	$(PYTHON) tools/tables.py --out build/tables
	$(PYTHON) tools/compare_tables.py doc/tables build/tables

# draw the core and check the generated tables
build: layout check-tables

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# design-review runs that no locked row reads, one bench and one corner a run
review: setup layout
	signoff sim $(CONFIG) convert_fine --corner tt --out build/signoff/convert_fine_tt
	signoff sim $(CONFIG) residues --corner ss_cold --out build/signoff/residues_ss_cold
	signoff sim $(CONFIG) residues --corner ss_hot --out build/signoff/residues_ss_hot
	signoff sim $(CONFIG) abnormal --corner ss_cold
	signoff sim $(CONFIG) order_convert --corner ss_cold --out build/signoff/order_convert_ss_cold
	signoff sim $(CONFIG) positions --corner tt
	signoff sim $(CONFIG) lapsweep --corner ss_cold
	signoff sim $(CONFIG) free --corner tt --out build/signoff/free_tt
	signoff sim $(CONFIG) free --corner ff_cold --out build/signoff/free_ff_cold

# error model at one corner, nominal and eight mismatch samples
model: setup layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# the model's predictions for the attempts on the linearity rows, nominal and eight samples:
# arbiters whose inputs draw no state-dependent charge, ring stages of four times the area, and both
attempts: setup layout
	for corner in ss_cold ss_hot; do \
	  for bench in model_isolated model_larger_stages model_isolated_larger; do \
	    signoff sim $(CONFIG) $$bench --corner $$corner --out build/signoff/$${bench}_$$corner || exit 1; \
	  done; \
	done

# whole converter with four mismatch samples at tt and ss_cold, one bench a corner
mismatch: setup layout
	signoff sim $(CONFIG) convert --corner tt --samples 4 --out build/signoff/mismatch_tt
	signoff sim $(CONFIG) convert --corner ss_cold --samples 4 --out build/signoff/mismatch_ss_cold

# every position at the corners where the FIRE latency moves most
positions: setup layout
	signoff sim $(CONFIG) positions --corner ss_cold --out build/signoff/positions_ss_cold
	signoff sim $(CONFIG) positions --corner ss_hot --out build/signoff/positions_ss_hot
	signoff sim $(CONFIG) positions --corner ff_cold --out build/signoff/positions_ff_cold

# block benches at the crossed corners, trim sweeps first (about two hours)
crossed:
	$(PYTHON) tools/crossed.py --all

# per-stage ring delays with mismatch, eight seeds at tt and ss_cold
ring-mismatch:
	$(PYTHON) tools/ring_mismatch.py

# arbiter on ring-node edges at the locked corners and four crossings
arbiter:
	$(PYTHON) tools/arbiter_sweep.py --corners tt ss_cold ff_cold sf fs ss_1v89_cold ff_1v71_hot

# grant margin at five corners and state-dependent ring periods on the extracted core
# ARBITER_CODES (for example "--code tt=10") skips the trim search at those corners
arbiter-core: node-caps
	$(PYTHON) tools/arbiter_core.py margin --corners tt ss_cold ss_hot ff_cold ff_hot $(ARBITER_CODES)
	$(PYTHON) tools/arbiter_core.py period --corners tt ss_cold $(ARBITER_CODES)

# LSB against a forced footer bias on the extracted core, five corners, into doc/sweeps (about 40 min)
footer-core: layout
	$(PYTHON) tools/footer_core.py

# codes 0 and 31 and every DAC step across the 16 to 24 ps band on the extracted core, one corner at a time
trim-span: setup layout
	for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim signoff/core.toml span --corner $$corner -j 1 --out build/signoff/span_$$corner || exit 1; \
	done

# both rings at code 0 with eight mismatch samples at ss_hot, extracted core
floor-mismatch: setup layout
	signoff sim signoff/core.toml floor --corner ss_hot --samples 8 -j 1 --out build/signoff/floor_ss_hot

# node-to-decision offset and false-FIRE runs with mismatch, eight seeds
detection:
	$(PYTHON) tools/decision_offset.py tt ss_cold --seeds 8
	$(PYTHON) tools/false_fire.py ss_cold tt --seeds 8

clean:
	rm -rf build
