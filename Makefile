# ----------------------------------------------------------------------------
# Makefile  ouruwb benches, sweeps and sign-off
# ----------------------------------------------------------------------------
#   make layout                          the drawn core: build/gds/lna_core.gds and doc/fig_layout.png
#   make layout extract                  then DRC, LVS, extraction and the core's row (signoff/core.toml)
#   make sparams [CORNER=tt] [TEMP=27]   S11, S21, S22, mu from 0.1 to 30 GHz: figures, ouruwb.s2p, fig_sparams.png
#   make noise | p1db | overdrive | recovery | power | iref_off   the other benches, same options
#   make wired [CORNER=tt]               NF and S21 with the drawn wiring's resistance (build/gds/lna_core.wires.json)
#   make schematic                       every bench at tt on the cells instead of the extraction
#   make review                          block decks (Z at B1, the load's Q, the mirror ratios, NF by element)
#   make noise_breakdown                 NF's breakdown by element at ss, 8.5 GHz, from .noise's generators
#   make mismatch | iref | crossings     recorded sweeps beyond CI
#   make wiring                          the wired bench at ss over IREF's tolerance and 10 mismatch samples
#   make pins                            S11, NF and the wired rows with 0, 25 and 50 fF more at RFIN
#   make model [CORNER=tt]               the model fitted from block decks, beside the transistors
#   make pulse [CORNER=tt]               a Gaussian monocycle through that model: ringing, fig_pulse.png
#   make touchstone                      one extracted .s2p per corner in build/touchstone/
#   make equaliser                       the all-pass's share of the group delay at every corner
#   make transients                      two-tone IIP3 and monocycle of the extracted core, tt and widest spread
#   make strong                          strong echoes beyond CI: pulses turned over, tones at the band's edges,
#                                        gain recovery after a 0 dBm train, gain under a 3.5 GHz blocker
#   make convergence                     the pulse and overdrive figures at the bench's step, 1/2 and 1/4 of it
#   make check                           signoff run on each configuration in signoff/, pytest, the pending list
#
# Every bench runs through `signoff sim`, so a designer's run and the sign-off use the same models,
# corners and netlists: the drawn core's extraction, with the coils and routes of cells/lna.sp.
# Curves of a run land in build/CORNER[_TEMP]/.

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

# Python packages the project imports live in a venv that make builds; benches' post scripts run
# as `python3` through signoff, so the venv leads PATH for every recipe.
VENV   := build/venv
PYPKGS := numpy scipy scikit-rf matplotlib pytest klayout
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER ?= tt
TEMP   ?=
CONFIG := signoff/ouruwb.toml
PYTHON := $(VENV)/bin/python
AT     := $(if $(TEMP),--at temp=$(TEMP))
OUT    := build/$(CORNER)$(if $(TEMP),_$(TEMP)C)
LABEL   = extracted, $(CORNER)$(if $(TEMP), at $(TEMP) C)

BENCHES := sparams noise p1db overdrive recovery power iref_off model wired
REVIEWS := review_zb1 review_load review_bias review_noise
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

GDS := build/gds/lna_core.gds

# The kit: IHP SG13G2 under PDK_ROOT, /opt/pdk when unset or empty, as in .ci/run. Every target that
# draws, simulates or signs off needs its ngspice models and KLayout PCells; `kit` looks for both
# before anything runs and stops with one line naming PDK_ROOT when they are not there.
override PDK_ROOT := $(or $(strip $(PDK_ROOT)),/opt/pdk)
export PDK_ROOT
KIT     := $(PDK_ROOT)/ihp-sg13g2
KIT_DIRS := $(KIT)/libs.tech/ngspice/models $(KIT)/libs.tech/klayout/python/sg13g2_pycell_lib
NO_KIT  := ouruwb: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT) (needs $$PDK_ROOT/ihp-sg13g2); set PDK_ROOT to the folder that holds it

.PHONY: all $(BENCHES) schematic review mismatch iref wiring pins crossings pulse touchstone equaliser transients strong \
        convergence noise_breakdown gds layout extract check test \
        pending clean venv kit
all: sparams

venv: $(VENV)/.installed
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check $(PYPKGS)
	touch $@

# $(error) in a recipe stops make when the recipe is expanded, with the one line and no more;
# listed first, kit is looked at before venv or the layout script writes anything.
kit:
	$(if $(filter-out $(wildcard $(KIT_DIRS)),$(KIT_DIRS)),$(error $(NO_KIT)))

# The drawn core: klayout.db script, then DRC, LVS, extraction and the core's row.
gds: kit venv
	$(PYTHON) layout/lna_core.py $(GDS)

layout: gds
	$(PYTHON) tools/layout_png.py $(GDS) doc/fig_layout.png

extract: gds
	@mkdir -p build
	signoff run signoff/core.toml | tee build/extract.log
	@tail -n 1 build/extract.log | grep -q "^SIGNOFF \(PASS\|OPEN\)"

# One bench at one corner; the run folder is the newest under the bench's sim folder.
# The p1db curve runs every step of the schedule; CI's run ends past 1 dB compression.
AT_p1db := --at stop_db=99
$(BENCHES): gds
	@mkdir -p $(OUT)
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT) $(AT_$@) --samples 0 | tee $(OUT)/$@.log
	@run=$$(ls -td build/signoff/ouruwb.sim.$@/spec/$@/*/ | head -n 1); \
	  test -n "$$run" || { echo "no run folder for $@" >&2; exit 1; }; \
	  case $@ in \
	    sparams) cp $$run/ouruwb.s2p $(OUT)/ && $(PYTHON) benches/plot.py sparams $$run $(OUT) --label "$(LABEL)";; \
	    noise)   $(PYTHON) benches/plot.py noise $$run $(OUT) --label "$(LABEL)";; \
	    p1db)    $(PYTHON) benches/plot.py p1db $$run $(OUT) --label "$(LABEL)";; \
	    recovery) $(PYTHON) benches/plot.py recovery $$run $(OUT) --label "$(LABEL)";; \
	  esac; \
	  echo "figures and curves in $(OUT)/"
	@! grep -q "gave no value\|not measured\|ngspice:" $(OUT)/$@.log

# The monocycle through the model fitted at CORNER, from that corner's block decks.
pulse: gds
	@mkdir -p $(OUT)
	rm -rf build/$@_$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) $(AT) --samples 0 --out build/$@_$(CORNER) | tee $(OUT)/$@.log
	@! grep -q "gave no value\|not measured" $(OUT)/$@.log
	@run=$$(ls -td build/$@_$(CORNER)/spec/model/*/ | head -n 1); \
	  test -n "$$run" || { echo "no run folder for the model" >&2; exit 1; }; \
	  $(PYTHON) model/pulse.py $$run/model.json $(OUT) --label "fitted on the extracted core, $(CORNER)"

# One extracted Touchstone file per corner of the configuration.
TOUCHSTONE_CORNERS := tt,ss,ss_cold,ff,ff_slowrc,x_slowhbt_fastrc_hot
touchstone: gds
	rm -rf build/$@
	signoff sim $(CONFIG) sparams --corner $(TOUCHSTONE_CORNERS) --samples 0 -j 2 --out build/$@/runs | tee build/$@.log
	@! grep -q "gave no value\|not measured\|ngspice:" build/$@.log
	@for run in build/$@/runs/spec/sparams/*/; do \
	  corner=$$(basename $$run); cp $$run/ouruwb.s2p build/$@/ouruwb_$$corner.s2p || exit 1; \
	  echo "build/$@/ouruwb_$$corner.s2p"; \
	done

# The all-pass's share of the group delay and its loss at every corner, with the capacitors as
# drawn in the cells, for the datasheet.
equaliser: kit
	rm -rf build/$@
	signoff sim $(CONFIG) equaliser --corner $(TOUCHSTONE_CORNERS) --samples 0 -j 2 --out build/$@ | tee build/$@.log
	@! grep -q "gave no value\|not measured\|ngspice:" build/$@.log

# The specification's two transients of the extracted core, once, outside CI: at tt, and at the
# corner with the widest group-delay spread (ss_cold since the all-pass C went to 0.50 pF: 39.0 ps,
# model, make check).
TRANSIENT_CORNERS ?= tt,ss_cold
transients: gds
	rm -rf build/checks
	OMP_NUM_THREADS=1 signoff sim benches/checks.toml twotone monocycle --corner $(TRANSIENT_CORNERS) --samples 0 -j 2 \
	  --out build/checks | tee build/checks.log
	@! grep -q "gave no value\|not measured\|ngspice:" build/checks.log

# Strong echoes beyond the rows, once, outside CI, on the extraction at every corner (doc/strong.md).
# signoff sim exits 1 when a row misses, which these runs are made to show, and when a run fails;
# a failed run leaves "gave no value" or an ngspice line in the log, which stops the target.
STRONG_CORNERS := tt,ss,ss_cold,ff,ff_slowrc,x_slowhbt_fastrc_hot
STRONG_SIM     := signoff sim $(CONFIG)
strong: gds
	rm -rf build/strong
	$(STRONG_SIM) pulse --corner $(STRONG_CORNERS) --at pk_dbm=-10,0 --at polarity=-1 --samples 0 -j 4 \
	  --out build/strong/pulse_neg | tee build/strong_pulse_neg.log; test $${PIPESTATUS[0]} -le 1
	$(STRONG_SIM) overdrive --corner $(STRONG_CORNERS) --at pav_dbm=-10,0 --at fsig=3.5e9,8.5e9 --samples 0 -j 4 \
	  --out build/strong/overdrive_band | tee build/strong_overdrive_band.log; test $${PIPESTATUS[0]} -le 1
	$(STRONG_SIM) train_recovery --corner $(STRONG_CORNERS) --samples 0 -j 4 \
	  --out build/strong/train_recovery | tee build/strong_train_recovery.log; test $${PIPESTATUS[0]} -le 1
	$(STRONG_SIM) blocker --corner $(STRONG_CORNERS) --at blk_dbm=-30,-25,-20,-15,-10 --samples 0 -j 4 \
	  --out build/strong/blocker | tee build/strong_blocker.log; test $${PIPESTATUS[0]} -le 1
	@! grep -q "gave no value\|not measured\|ngspice:" build/strong_*.log

# Each transient figure against its time step at the corners with the highest VCE in CI's run,
# ff_slowrc at -10 dBm and ss_cold at 0 dBm: the benches' 128 steps a 6 GHz cycle, 256 and 512.
CONV_CORNER ?= ff_slowrc,ss_cold
convergence: gds
	rm -rf build/convergence
	$(STRONG_SIM) pulse overdrive --corner $(CONV_CORNER) --at steps=128,256,512 --samples 0 -j 4 \
	  --out build/convergence | tee build/convergence.log; test $${PIPESTATUS[0]} -le 1
	@! grep -q "gave no value\|not measured\|ngspice:" build/convergence.log

# The specification's crossings, once, outside CI: every bench at corners beyond the locked five.
CROSSINGS := x_ss_cold_hv,x_ff_hot_lv,x_slowhbt_fastrc_hot,x_slowhbt_fastrc_cold,x_fasthbt_slowrc_hot
crossings: gds
	rm -rf build/$@
	signoff sim benches/crossings.toml sparams noise power iref_off p1db review_zb1 review_load review_bias \
	  --corner $(CROSSINGS) --samples 0 -j 2 --out build/$@ | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	@! grep -q "gave no value\|not measured" build/$@.log

# The cells as drawn, without the extraction's wiring, for the README's schematic column.
# The wired bench needs the drawing, so it has no schematic figure. signoff sim exits 1 when a row
# misses (the 0 dBm rows do, pending) and when a run fails, which leaves the log's marks below.
schematic: gds
	rm -rf build/$@
	signoff sim $(CONFIG) $(filter-out wired,$(BENCHES)) pulse --corner tt --samples 0 --schematic -j 2 --out build/$@ \
	  | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	@! grep -q "gave no value\|not measured\|ngspice:" build/$@.log

review: gds
	@mkdir -p $(OUT)
	@for b in $(REVIEWS); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) $(AT) --samples 0 > $(OUT)/$$b.log || exit 1; \
	  head -n 1 $(OUT)/$$b.log; ! grep -q "ngspice:\|gave no value" $(OUT)/$$b.log || exit 1; \
	done

# NF at ss, 8.5 GHz, where it is highest, split by element: each element's share of the added noise
# and NF less NF without it (benches/review_noise_post.py), on the extraction.
noise_breakdown: gds
	rm -rf build/$@
	signoff sim $(CONFIG) review_noise --corner ss --samples 0 --out build/$@ | tee build/$@.log
	@! grep -q "gave no value\|not measured\|ngspice:" build/$@.log
	cat build/$@/spec/review_noise/ss/breakdown.txt

# Recorded sweeps beyond CI, on the extraction.
MISMATCH_SAMPLES := 200
IREF_CORNERS     := ss,ff,ff_slowrc
IREF_SCALES      := 0.95,1.05
MISMATCH_SIM := signoff sim $(CONFIG) sparams --corner tt --samples $(MISMATCH_SAMPLES) -j 2 --out build/mismatch
IREF_SIM     := signoff sim $(CONFIG) sparams p1db --corner $(IREF_CORNERS) --at iref_scale=$(IREF_SCALES) --samples 0 -j 2 --out build/iref

# signoff sim exits 1 when a row misses and when a run fails; a failed run leaves a figure missing,
# which sweep.py refuses. The folder is removed first, so a run that stops early leaves no old samples.
mismatch: gds
	rm -rf build/$@
	$(MISMATCH_SIM) | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py mismatch build/$@ --benches sparams --corners tt --samples $(MISMATCH_SAMPLES) \
	  --command "$(MISMATCH_SIM)" --target $@ --label extracted --record build/$@/record.md

# The wired bench at ss with IREF at its tolerance and over mismatch samples.
WIRING_SAMPLES    := 10
WIRING_IREF_SIM     := signoff sim $(CONFIG) wired noise --corner ss --at iref_scale=$(IREF_SCALES) --samples 0 -j 2 --out build/wiring_iref
WIRING_MISMATCH_SIM := signoff sim $(CONFIG) wired --corner ss --samples $(WIRING_SAMPLES) -j 2 --out build/wiring_mismatch

wiring: gds
	rm -rf build/wiring_iref build/wiring_mismatch
	$(WIRING_IREF_SIM) | tee build/wiring_iref.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py iref build/wiring_iref --benches wired,noise --corners ss --scales $(IREF_SCALES) \
	  --limits $(CONFIG) --command "$(WIRING_IREF_SIM)" --target $@ --label extracted --record build/wiring_iref/record.md
	$(WIRING_MISMATCH_SIM) | tee build/wiring_mismatch.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py mismatch build/wiring_mismatch --benches wired --corners ss --samples $(WIRING_SAMPLES) \
	  --limits $(CONFIG) --command "$(WIRING_MISMATCH_SIM)" --target $@ --label extracted \
	  --record build/wiring_mismatch/record.md

# The pad's tolerance: capacitance at RFIN beyond the fitted pad, at the corners with least S11 and NF margin.
PAD_CORNERS := ff,ff_slowrc,ss,x_slowhbt_fastrc_hot
PAD_EXTRA   := 0,25e-15,50e-15
PAD_SIM     := signoff sim $(CONFIG) sparams noise wired --corner $(PAD_CORNERS) --at c_extra=$(PAD_EXTRA) --samples 0 -j 2 --out build/pins

pins: gds
	rm -rf build/$@
	$(PAD_SIM) | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py pad build/$@ --benches sparams,noise,wired --corners $(PAD_CORNERS) --scales $(PAD_EXTRA) \
	  --limits $(CONFIG) --command "$(PAD_SIM)" --target $@ --label extracted --record build/$@/record.md

iref: gds
	rm -rf build/$@
	$(IREF_SIM) | tee build/$@.log; test $${PIPESTATUS[0]} -le 1
	$(PYTHON) tools/sweep.py iref build/$@ --benches sparams,p1db --corners $(IREF_CORNERS) --scales $(IREF_SCALES) \
	  --command "$(IREF_SIM)" --target $@ --label extracted --record build/$@/record.md

# The project's test command: every configuration signed off (SIGNOFF OPEN holds only what
# signoff/pending lists), the project's own Python tests, and the pending list printed.
check: gds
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
