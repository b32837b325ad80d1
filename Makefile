# ---------------------------------------------------------------------------
# Makefile    Tables, budget, benches, tests and sign-off of Burvane
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/burvane.toml
CORNER  ?= tt
PYTHON  ?= python3
SITE    := .ci/site
BENCHES := bias gm loop settle follower offset supply function rail wake leak headroom input_dc summing_op output_ac stress booster
OFFSET_CORNERS := tt ss_cold ff_hot

.PHONY: all tables budget window site layout model benches crossings offset200 results datasheet tests check signoff ci lock $(BENCHES)

all: tests signoff

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

tables:
	$(PYTHON) scripts/gmid.py --out build/gmid --jobs 4

budget:
	$(PYTHON) scripts/budget.py

# The window reads the gm/ID tables, swept first when any is missing
TABLE_FILES := $(foreach device,nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt,\
                 $(foreach corner,tt ss_cold ff_hot fs_hot,build/gmid/$(device)_$(corner).csv))

$(TABLE_FILES) &:
	$(PYTHON) scripts/gmid.py --out build/gmid --jobs 3

window: $(TABLE_FILES)
	$(PYTHON) scripts/window.py

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# Packages of the layout script, the tests and the curves, once a clone.
# pip keeps a package already in a target folder unless told to upgrade, so
# a changed requirements file would otherwise leave the old versions.
$(SITE)/.installed: .ci/requirements.txt
	PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 \
	  $(PYTHON) -m pip install --quiet --upgrade --target $(SITE) -r .ci/requirements.txt
	touch $@

site: $(SITE)/.installed

layout: site
	PYTHONPATH=$(SITE) $(PYTHON) layout/input_stage.py build/gds/input_stage.gds

# ---------------------------------------------------------------------------
# Behavioural model
# ---------------------------------------------------------------------------

model:
	@mkdir -p build/model
	openvaf model/burvane.va -o build/model/burvane.osdi

# One transistor record of the 1 MHz sine beside the model's, at tt. The
# record takes about a minute, so CI leaves it out.
.PHONY: sine
sine: layout model
	rm -rf build/sine
	-BURVANE_TRANSISTOR_SINE=1 signoff sim $(CONFIG) model --corner tt --out build/sine
	@lines=$$(grep -E '^(model|transistor)_(hd2|hd3|thd|sfdr)_db = ' \
	  build/sine/spec/model/tt/command.log); echo "$$lines"; \
	  [ $$(echo "$$lines" | grep -c .) -eq 8 ] || { echo "sine: figures missing"; exit 1; }

# ---------------------------------------------------------------------------
# Benches, one corner (make settle CORNER=ss_cold)
# ---------------------------------------------------------------------------

# A bench builds the drawn stage and the model it may simulate first.
$(BENCHES): layout model
	signoff sim $(CONFIG) $@ --corner $(CORNER)

benches: $(BENCHES)

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------

# Rewrites doc/crossings.md from one run of each bench at every crossing
crossings: layout
	$(PYTHON) scripts/crossings.py

# Rewrites the README's results table from runs at the three corners
results: layout model
	$(PYTHON) scripts/results.py

# Redraws the datasheet curves from fresh runs in build/datasheet
# (make datasheet DATASHEET="--only gm,loop --reuse")
datasheet: layout model
	PYTHONPATH=$(SITE) $(PYTHON) scripts/datasheet.py $(DATASHEET)

offset200:
	@for corner in $(OFFSET_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 200 \
	    --out build/offset200-$$corner | grep '^row offset_sigma' || exit 1; \
	done

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

tests: site
	PYTHONPATH=$(SITE) $(PYTHON) -m pytest -q -rx tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

# ---------------------------------------------------------------------------
# The test command: pytest, then every configuration in signoff/, whole
# ---------------------------------------------------------------------------

check: tests
	@mkdir -p build
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  code=$${PIPESTATUS[0]}; \
	  [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo "Open items (signoff/pending):"; \
	grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; \
	exit $$status
