# ------------------------------------------------------------------------------
# Makefile                    aster-lane build, tests and sign-off
# ------------------------------------------------------------------------------

BUILD   ?= build
CELLS   := clkbuf div2 mux2_latch pulse_gen ser4 predrv sst_leg pad_esd decap
CC      ?= gcc
CFLAGS  ?= -O2 -std=c11 -Wall -Wextra -Werror
PYTHON  ?= python3

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists fw test signoff check clean eye untrained trace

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

include rtl/rtl.mk model/model.mk fw/fw.mk tb/tb.mk benches/crossed.mk layout/layout.mk

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# The drawn cells' configuration runs beside the lane's, whose link bench
# leaves most cores idle, and its log is printed after the lane's verdict.
signoff: all layout
	@mkdir -p $(BUILD)
	signoff run signoff/serialiser.toml > $(BUILD)/signoff-serialiser.log 2>&1 & \
	serialiser=$$!; \
	signoff run signoff/lane.toml; lane=$$?; \
	wait $$serialiser; drawn=$$?; \
	echo; echo "signoff run signoff/serialiser.toml"; cat $(BUILD)/signoff-serialiser.log; \
	test $$lane -eq 0 && test $$drawn -eq 0

check: test signoff

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Lane runs outside CI
# ------------------------------------------------------------------------------

LINK_TYPICAL := build/signoff/lane.sim.link/spec/link/typical

EYE_PNG := doc/img/eye_typical.png

# Whole transistor lane at typical, with its eye drawn. signoff sim exits
# non-zero while rows of other benches are open, so the run is judged by the
# figures it prints and by the picture being made afresh.
eye: all
	rm -f $(EYE_PNG)
	-LINK_EYE_PNG=$(CURDIR)/$(EYE_PNG) signoff sim signoff/lane.toml link --corner typical
	test -s $(EYE_PNG)

# untrained lane (reset table) at typical: V0 and the far-end samples
untrained: all
	-LANE_TABLE=reset signoff sim signoff/lane.toml link --corner typical --out build/untrained
	$(PYTHON) scripts/untrained_samples.py build/untrained/spec/link/typical tests/cases/untrained_x.txt

# training from reset on the model at typical, and its trace
trace: all
	-signoff sim signoff/lane.toml model --corner typical --out build/trace
	$(PYTHON) scripts/plot_training.py build/trace/spec/model/typical/training.txt \
	    doc/img/training_typical.png "typical corner"
