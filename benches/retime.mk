# ------------------------------------------------------------------------------
# retime.mk                   retiming window at three corners and its plot
# ------------------------------------------------------------------------------

.PHONY: retime

RETIME_OUT ?= $(BUILD)/retime

# RUN names the run in the plot's title, for example
# make retime RUN='signoff sim of retime_window on commit abc1234'
retime: all layout
	@test -n "$(RUN)" || { echo "retime: set RUN to name the run"; exit 1; }
	signoff sim signoff/lane.toml retime_window --corner typical,slow,fast -j 1 --out $(RETIME_OUT)
	$(PYTHON) scripts/plot_retime.py $(RETIME_OUT) --source "$(RUN)"
