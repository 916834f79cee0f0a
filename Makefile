# ------------------------------------------------------------------------------
# Makefile                    aster-lane build, tests and sign-off
# ------------------------------------------------------------------------------

BUILD   ?= build
CELLS   := clkbuf div2 ck250buf ck250load mux2_latch pulse_gen ser4 predrv sst_leg pad_esd decap
CC      ?= gcc
CFLAGS  ?= -O2 -std=c11 -Wall -Wextra -Werror
PYTHON  ?= python3

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists fw test signoff check clean eye untrained trace datasheet blocks

all: netlists fw lane-tb

# ------------------------------------------------------------------------------
# Leaf-cell netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: cells/%.sch scripts/netlist_cell.sh
	scripts/netlist_cell.sh $< $(BUILD)/xschem

# ------------------------------------------------------------------------------
# Firmware table builder
# ------------------------------------------------------------------------------

FW_LIB  := fw/coeff_file.c fw/lut.c fw/pam4.c fw/prbs7.c fw/segments.c
FW_HDR  := $(FW_LIB:.c=.h)

fw: $(BUILD)/fw/lane_stim

$(BUILD)/fw/lane_stim: fw/lane_stim.c $(FW_LIB) $(FW_HDR)
	@mkdir -p $(dir $@)
	$(CC) $(CFLAGS) -o $@ fw/lane_stim.c $(FW_LIB) -lm

# ------------------------------------------------------------------------------
# Logic, model, firmware training and logic benches
# ------------------------------------------------------------------------------

include rtl/rtl.mk model/model.mk fw/fw.mk tb/tb.mk benches/crossed.mk layout/layout.mk \
        flow/flow.mk benches/sweep.mk budget/budget.mk benches/retime.mk

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all layout
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole. The drawn cells' own
# configurations run beside the lane's, whose link bench leaves most cores
# idle, and their logs are printed after the lane's verdict.
CONFIGS := $(filter-out lane,$(basename $(notdir $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))))

signoff: all layout
	@mkdir -p $(BUILD)
	@pids=""; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml > $(BUILD)/signoff-$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/lane.toml; status=$$?; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo; echo "signoff run signoff/$$config.toml"; cat $(BUILD)/signoff-$$config.log; \
	done; \
	exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Lane runs outside CI
# ------------------------------------------------------------------------------

CORNER  ?= typical
EYE_PNG := doc/img/eye_$(CORNER).png

# Whole transistor lane at one corner, with its eye drawn. Each stage of the
# bench is printed while it runs.
eye: all layout
	@echo "make eye: link bench at $(CORNER), about 25 CPU minutes in all"
	@rm -f $(EYE_PNG)
	@LINK_EYE_PNG=$(CURDIR)/$(EYE_PNG) scripts/lane_sim.sh link $(CORNER) $(BUILD)/eye/$(CORNER)
	@test -s $(EYE_PNG) || { echo "make eye: no eye was drawn" >&2; exit 1; }
	@echo "make eye: $(EYE_PNG)"

# Untrained lane (reset table) at typical: V0 and the far-end samples. The
# reset table leaves the link's rows unmet, and the run is judged by the
# samples it gives.
untrained: all layout
	@echo "make untrained: link bench at typical on the reset table, about 25 CPU minutes"
	@LANE_TABLE=reset scripts/lane_sim.sh link typical $(BUILD)/untrained rows-may-miss
	@$(PYTHON) scripts/untrained_samples.py $(BUILD)/untrained/spec/link/typical tests/cases/untrained_x.txt
	@echo "make untrained: tests/cases/untrained_x.txt"

# training from reset on the model at typical, and its trace
trace: all layout
	@echo "make trace: model bench at typical, about 1 CPU minute"
	@scripts/lane_sim.sh model typical $(BUILD)/trace
	@$(PYTHON) scripts/plot_training.py $(BUILD)/trace/spec/model/typical/training.txt \
	    doc/img/training_typical.png "typical corner"
	@echo "make trace: doc/img/training_typical.png"

# every block bench at the three corners, and the datasheet's block and output
# tables from that run
BLOCK_BENCHES := clkbuf_edge ck250_tree div2_start pulse_width clocks_stopped mux2_window ser4_slots \
                 leg_drive pad_cap return_loss segment_skew decap_rail
JOBS ?= $(shell nproc)

blocks: all layout
	@test -n "$(RUN)" || { echo "make blocks RUN='signoff sim on COMMIT' names the run" >&2; exit 1; }
	signoff sim signoff/lane.toml $(BLOCK_BENCHES) --corner typical,slow,fast -j $(JOBS) --out $(BUILD)/blocks
	$(PYTHON) scripts/datasheet_tables.py --blocks "$(RUN)" $(BUILD)/blocks

# datasheet tables from the last `make check` in this folder
datasheet: cell-sizes
	@test -n "$(RUN)" || { echo "make datasheet RUN='CI run of COMMIT' names the run" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py "$(RUN)" $(BUILD)/signoff
