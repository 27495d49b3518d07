# ----------------------------------------------------------------------------
# schematics.mk  regenerate the leaf schematics from cells/gen
# ----------------------------------------------------------------------------

.PHONY: schematics

schematics:
	@set -e; for cell in $(CELLS); do python3 cells/gen/$$cell.py cells; done
