# ----------------------------------------------------------------------------
# Makefile  ouruwb benches, sweeps and sign-off
# ----------------------------------------------------------------------------
#   make sparams [CORNER=tt] [TEMP=27]   S11, S21, S22, mu from 0.1 to 30 GHz: figures, ouruwb.s2p, fig_sparams.png
#   make noise | p1db | power | iref_off the other benches, same options
#   make review                          block decks (Z at B1, the load's Q, the mirror ratios)
#   make mismatch | iref | crossings     recorded sweeps beyond CI
#   make check                           signoff run on each configuration in signoff/, pytest, the pending list
#
# Every bench runs through `signoff sim`, so a designer's run and the sign-off use the same models,
# corners and cells. Curves of a run land in build/CORNER[_TEMP]/.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Python packages the project imports live in a venv that make builds; benches' post scripts run
# as `python3` through signoff, so the venv leads PATH for every recipe.
VENV   := build/venv
PYPKGS := numpy scipy scikit-rf matplotlib pytest
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
TEMP   ?=
CONFIG := signoff/ouruwb.toml
PYTHON := $(VENV)/bin/python
AT     := $(if $(TEMP),--at temp=$(TEMP))
OUT    := build/$(CORNER)$(if $(TEMP),_$(TEMP)C)
LABEL   = schematic, $(CORNER)$(if $(TEMP), at $(TEMP) C)

BENCHES := sparams noise p1db power iref_off
REVIEWS := review_zb1 review_load review_bias
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all $(BENCHES) review mismatch iref crossings check test pending clean venv
all: sparams

venv: $(VENV)/.installed
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check $(PYPKGS)
	touch $@

# One bench at one corner; the run folder is the newest under the bench's sim folder.
$(BENCHES): venv
	@mkdir -p $(OUT)
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT) --samples 0 | tee $(OUT)/$@.log
	@run=$$(ls -td build/signoff/ouruwb.sim.$@/spec/$@/*/ | head -n 1); \
	  test -n "$$run" || { echo "no run folder for $@" >&2; exit 1; }; \
	  case $@ in \
	    sparams) cp $$run/ouruwb.s2p $(OUT)/ && $(PYTHON) benches/plot.py sparams $$run $(OUT) --label "$(LABEL)";; \
	    noise)   $(PYTHON) benches/plot.py noise $$run $(OUT) --label "$(LABEL)";; \
	    p1db)    $(PYTHON) benches/plot.py p1db $$run $(OUT) --label "$(LABEL)";; \
	  esac; \
	  echo "figures and curves in $(OUT)/"
	@! grep -q "gave no value\|not measured\|ngspice:" $(OUT)/$@.log

# The specification's crossings, once, outside CI: every bench at corners beyond the locked five.
CROSSINGS := x_ss_cold_hv,x_ff_hot_lv,x_slowhbt_fastrc_hot,x_slowhbt_fastrc_cold,x_fasthbt_slowrc_hot
crossings: venv
	rm -rf build/$@
	signoff sim benches/crossings.toml sparams noise power iref_off p1db review_zb1 review_load review_bias \
	  --corner $(CROSSINGS) --samples 0 --schematic -j 2 --out build/$@ | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	@! grep -q "gave no value\|not measured" build/$@.log

review: venv
	@mkdir -p $(OUT)
	@for b in $(REVIEWS); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) $(AT) --samples 0 > $(OUT)/$$b.log || exit 1; \
	  head -n 1 $(OUT)/$$b.log; ! grep -q "ngspice:\|gave no value" $(OUT)/$$b.log || exit 1; \
	done

# Recorded sweeps beyond CI, on the schematic.
MISMATCH_SAMPLES := 200
IREF_CORNERS     := ss,ff,ff_slowrc
IREF_SCALES      := 0.95,1.05
MISMATCH_SIM := signoff sim $(CONFIG) sparams --corner tt --samples $(MISMATCH_SAMPLES) --schematic -j 2 --out build/mismatch
IREF_SIM     := signoff sim $(CONFIG) sparams p1db --corner $(IREF_CORNERS) --at iref_scale=$(IREF_SCALES) --samples 0 --schematic -j 2 --out build/iref

# signoff sim exits 1 when a row misses and when a run fails; a failed run leaves a figure missing,
# which sweep.py refuses. The folder is removed first, so a run that stops early leaves no old samples.
mismatch: venv
	rm -rf build/$@
	$(MISMATCH_SIM) | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py mismatch build/$@ --benches sparams --corners tt --samples $(MISMATCH_SAMPLES) \
	  --command "$(MISMATCH_SIM)" --target $@ --record build/$@/record.md

iref: venv
	rm -rf build/$@
	$(IREF_SIM) | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py iref build/$@ --benches sparams,p1db --corners $(IREF_CORNERS) --scales $(IREF_SCALES) \
	  --command "$(IREF_SIM)" --target $@ --record build/$@/record.md

# The project's test command: every configuration signed off (SIGNOFF OPEN holds only what
# signoff/pending lists), the project's own Python tests, and the pending list printed.
check: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  signoff run $$c | tee build/check.$$(basename $$c .toml).log || exit 1; \
	  tail -n 1 build/check.$$(basename $$c .toml).log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || exit 1; \
	done
	$(PYTHON) -m pytest -q tests
	@$(MAKE) --no-print-directory pending

test: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (what is not met or not built yet):"
	@cat signoff/pending

clean:
	rm -rf build
