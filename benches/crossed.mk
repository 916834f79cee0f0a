# ------------------------------------------------------------------------------
# crossed.mk                  block benches at crossed corners
# ------------------------------------------------------------------------------

.PHONY: crossed

# Kept out of CI: the crossed corners live only in build/crossed/crossed.toml,
# never in a configuration under signoff/.
crossed: netlists layout
	$(PYTHON) scripts/crossed.py
