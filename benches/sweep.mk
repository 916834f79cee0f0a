# ------------------------------------------------------------------------------
# sweep.mk                    Training sweep over channel loss and compression
# ------------------------------------------------------------------------------

.PHONY: sweep

# Training from reset on the model at typical over 6, 8 and 10 dB and
# c = 0.10, 0.20 and 0.30, written to doc/sweep.md. Kept out of CI.
sweep: all layout
	$(PYTHON) scripts/sweep.py
