# ------------------------------------------------------------------------------
# budget.mk                   Jitter budget at the slow corner
# ------------------------------------------------------------------------------

JITTER_DIR  := $(BUILD)/jitter
JITTER_DOC  := doc/jitter_budget.md
BATHTUB_PNG := doc/img/bathtub_slow.png

.PHONY: jitter bathtub

# Folders named on the command line are read as they are (a CI run's, for
# example), and the others are simulated afresh into build/jitter. LINK may
# name a model run if LANE names a link run for the transistor eye width.
JITTER_RUNS :=
ifneq ($(origin LINK),command line)
LINK        := $(JITTER_DIR)/link/spec/link/slow
JITTER_RUNS += link
endif
ifneq ($(origin SLOTS),command line)
SLOTS       := $(JITTER_DIR)/slots/spec/slots
JITTER_RUNS += slots
endif
ifneq ($(origin SKEW),command line)
SKEW        := $(JITTER_DIR)/segment_skew/spec/segment_skew/slow
JITTER_RUNS += segment_skew
endif

jitter-given   = $(if $(filter command line,$(origin $(1))),$(1)=$($(1)))
JITTER_COMMAND := $(strip make jitter $(foreach name,LINK SLOTS SKEW,$(call jitter-given,$(name))))

# ------------------------------------------------------------------------------
# Slow-corner benches
# ------------------------------------------------------------------------------

JITTER_NOTE_link         := link at slow (block runs, model, transistor lane): about 24 CPU minutes
JITTER_NOTE_slots        := slots at slow, 10 samples two at a time: about 1 CPU minute each
JITTER_NOTE_segment_skew := segment_skew at slow: about 12 CPU minutes
JITTER_FLAGS_slots       := --samples 10 -j 2

# signoff sim also exits non-zero when a row of its bench is missed, and the
# budget is wanted then too, so each run is judged by the figures that
# budget/jitter.py must find in its folder.
jitter-sim = signoff sim signoff/lane.toml $(1) --corner slow $(JITTER_FLAGS_$(1)) \
             --out $(JITTER_DIR)/$(1) > $(JITTER_DIR)/$(1).log 2>&1 || true

# ------------------------------------------------------------------------------
# Budget, margin scan and datasheet page
# ------------------------------------------------------------------------------

jitter: $(if $(JITTER_RUNS),all layout)
	@mkdir -p $(JITTER_DIR) $(dir $(BATHTUB_PNG))
	@$(foreach bench,$(JITTER_RUNS),echo "$(JITTER_NOTE_$(bench)) ($(JITTER_DIR)/$(bench).log)"; \
	    $(call jitter-sim,$(bench));) true
	@$(PYTHON) scripts/plot_bathtub.py $(LINK) $(BATHTUB_PNG) > $(JITTER_DIR)/bathtub.txt
	@$(PYTHON) budget/jitter.py --model $(LINK) $(if $(LANE),--lane $(LANE)) --slots $(SLOTS) --skew $(SKEW) \
	    --bathtub $(JITTER_DIR)/bathtub.txt --doc $(JITTER_DOC) --command "$(JITTER_COMMAND)"

bathtub:
	@mkdir -p $(dir $(BATHTUB_PNG))
	$(PYTHON) scripts/plot_bathtub.py $(LINK) $(BATHTUB_PNG)
