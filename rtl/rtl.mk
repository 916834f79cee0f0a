# ------------------------------------------------------------------------------
# rtl.mk                    Lane logic lint, synthesis and logic tests
# ------------------------------------------------------------------------------

RTL_FILES := rtl/lane_pkg.sv \
             rtl/lane_regs.sv \
             rtl/lut_table.sv \
             rtl/lut_eq.sv \
             rtl/prbs7q_gen.sv \
             rtl/prbs7q_check.sv \
             rtl/train_seq.sv \
             rtl/ser2.sv \
             rtl/lane_logic.sv
RTL_TOP   := lane_logic
RTL_BUILD := $(BUILD)/rtl
RTL_STIM  := $(RTL_BUILD)/stim

VERILATOR ?= verilator
YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp

STIM_SYMBOLS := 2048

LINT_FLAGS := --lint-only
LINT_FLAGS += -Wall
LINT_FLAGS += --top-module $(RTL_TOP)

# the RTL has no delays and so no timescale
IVERILOG_FLAGS := -g2012
IVERILOG_FLAGS += -Wall
IVERILOG_FLAGS += -Wno-timescale

LATCH_CELLS := t:\$$dlatch t:\$$_DLATCH*

.PHONY: lint synth reset-test seg-check

# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

lint:
	@echo "== lint $(RTL_TOP)"
	$(VERILATOR) $(LINT_FLAGS) $(RTL_FILES)
	@echo "lint_warnings = 0"

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

synth: $(RTL_BUILD)/synth.stat
	@awk '/ cells$$/ { print "synth_cells = " $$1; exit }' $<
	@awk '/objects/ { print "synth_latches = " $$1 }' $(RTL_BUILD)/latches.txt

# fails on any latch left after synthesis
$(RTL_BUILD)/synth.stat: $(RTL_FILES)
	@mkdir -p $(RTL_BUILD)
	@echo "== synth $(RTL_TOP)"
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p " \
	    read_slang $(RTL_FILES) --top $(RTL_TOP); \
	    synth -top $(RTL_TOP); \
	    tee -q -o $(RTL_BUILD)/latches.txt select -count $(LATCH_CELLS); \
	    select -assert-none $(LATCH_CELLS); \
	    tee -q -o $@.tmp stat; \
	    write_verilog -noattr $(RTL_BUILD)/$(RTL_TOP).synth.v"
	mv $@.tmp $@

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

reset-test: $(RTL_BUILD)/reset_test.vvp
	@echo "== reset test"
	$(VVP) -n $< > $(RTL_BUILD)/reset_test.log; status=$$?; \
	    cat $(RTL_BUILD)/reset_test.log; exit $$status
	@grep -q '^reset_unknowns = [0-9][0-9]*$$' $(RTL_BUILD)/reset_test.log

$(RTL_BUILD)/reset_test.vvp: tb/reset_test.sv $(RTL_FILES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ -s reset_test $(RTL_FILES) $< \
	    2> $@.log || { cat $@.log; exit 1; }

# ------------------------------------------------------------------------------
# Logic against the C stimulus writer
# ------------------------------------------------------------------------------

seg-check: $(RTL_BUILD)/seg_check.vvp $(RTL_STIM)/first_cut/table.hex $(RTL_STIM)/reset/table.hex
	@echo "== seg check"
	$(VVP) -n $< +first_cut=$(RTL_STIM)/first_cut +reset=$(RTL_STIM)/reset \
	    +symbols=$(STIM_SYMBOLS) > $(RTL_BUILD)/seg_check.log; status=$$?; \
	    cat $(RTL_BUILD)/seg_check.log; exit $$status
	@grep -q '^check_failures = 0$$' $(RTL_BUILD)/seg_check.log

$(RTL_BUILD)/seg_check.vvp: tb/seg_check_tb.sv $(RTL_FILES)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(IVERILOG_FLAGS) -o $@ -s seg_check_tb $(RTL_FILES) $< \
	    2> $@.log || { cat $@.log; exit 1; }

$(RTL_STIM)/first_cut/table.hex: $(BUILD)/fw/lane_stim fw/coeffs/first_cut.txt
	@mkdir -p $(dir $@)
	$(BUILD)/fw/lane_stim --coeffs fw/coeffs/first_cut.txt --symbols $(STIM_SYMBOLS) --out $(dir $@)
	grep -v '^#' $(dir $@)table.txt | awk '{ printf "%02x\n", $$1 }' > $@

$(RTL_STIM)/reset/table.hex: $(BUILD)/fw/lane_stim
	@mkdir -p $(dir $@)
	$(BUILD)/fw/lane_stim --reset-table --symbols $(STIM_SYMBOLS) --out $(dir $@)
	grep -v '^#' $(dir $@)table.txt | awk '{ printf "%02x\n", $$1 }' > $@
