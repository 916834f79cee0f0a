# ------------------------------------------------------------------------------
# layout.mk                   drawn cells, written by Magic in batch
# ------------------------------------------------------------------------------

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := pulse_gen ser4 pad_esd mux2_latch
LAYOUT_GDS := $(LAYOUTS:%=$(BUILD)/layout/%.gds)
WIRING     := $(BUILD)/layout/pad_esd_wiring.txt

.PHONY: layout

layout: $(LAYOUT_GDS) $(WIRING)

# Each script draws its own cell and writes build/layout/CELL.gds and CELL.mag.
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(BUILD)/layout
	@echo "layout: drawing $* with Magic in batch"
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > $(BUILD)/layout/$*.log 2>&1 \
	    || { tail -30 $(BUILD)/layout/$*.log; exit 1; }
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; tail -30 $(BUILD)/layout/$*.log; exit 1; }

# Wiring capacitance in the kit's capacitance corners, which signoff extracts
# only at nominal. Every bench that holds pad_esd scales its extracted wiring
# by this table (benches/pad_wiring.py).
$(BUILD)/layout/%_wiring.txt: $(BUILD)/layout/%.gds layout/wiring.tcl layout/wiring.py
	@echo "layout: extracting $* in the capacitance corners"
	@CELL=$* $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/wiring.tcl > $(BUILD)/layout/$*_wiring.log 2>&1 \
	    || { tail -30 $(BUILD)/layout/$*_wiring.log; exit 1; }
	@$(PYTHON) layout/wiring.py $* $(BUILD)/layout/wiring/$* $@

# ------------------------------------------------------------------------------
# Layout plots for the documents (KLayout in batch)
# ------------------------------------------------------------------------------

PYTHON_EXE ?= python3

.PHONY: layout-png

layout-png: layout
	@for cell in $(LAYOUTS); do \
	    echo "layout-png: doc/img/layout_$$cell.png"; \
	    $(PYTHON_EXE) layout/png.py $$cell doc/img/layout_$$cell.png || exit 1; \
	done

# ------------------------------------------------------------------------------
# Cell sizes for the datasheet's table of drawn cells
# ------------------------------------------------------------------------------

.PHONY: cell-sizes

cell-sizes: $(BUILD)/layout/sizes.txt

$(BUILD)/layout/sizes.txt: $(LAYOUT_GDS) layout/sizes.py
	@$(PYTHON_EXE) layout/sizes.py $@ $(LAYOUTS)
