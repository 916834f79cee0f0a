# ------------------------------------------------------------------------------
# fw.mk                       Training firmware sources and tests
# ------------------------------------------------------------------------------

FW_TRAIN_SOURCES := fw/train/train.c fw/train/fit.c fw/lut.c fw/pam4.c
FW_TRAIN_HEADERS := fw/train.h fw/lane_io.h fw/lane_regs.h fw/train/fit.h fw/lut.h fw/pam4.h

FW_TRAIN_CHECK   := tests/fw/train_check.c tests/fw/lane_plant.c fw/coeff_file.c fw/prbs7.c
FW_TRAIN_CASES   := loss8 loss10 frozen garbled no_report dead
FW_TRAIN_CURSORS := tests/cases/pulse_cursors.txt

.PHONY: fw-train-test

# ------------------------------------------------------------------------------
# Training runs against the lane plant
# ------------------------------------------------------------------------------

$(BUILD)/fw/train_check: $(FW_TRAIN_CHECK) $(FW_TRAIN_SOURCES) $(FW_TRAIN_HEADERS) tests/fw/lane_plant.h fw/coeff_file.h fw/prbs7.h
	@mkdir -p $(dir $@)
	$(CC) $(CFLAGS) -Ifw -o $@ $(FW_TRAIN_CHECK) $(FW_TRAIN_SOURCES) -lm

fw-train-test: $(BUILD)/fw/train_check
	@for name in $(FW_TRAIN_CASES); do \
	    $< $$name $(FW_TRAIN_CURSORS) > $(BUILD)/fw/train_$$name.txt || \
	        { cat $(BUILD)/fw/train_$$name.txt; exit 1; }; \
	    grep -E '^(case|status|windows|words|live_rlm) ' $(BUILD)/fw/train_$$name.txt | paste -sd ' '; \
	done
