# Drawn core: GDS from layout/core.py, and its picture

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORE_GDS := build/gds/core.gds

.PHONY: gds layout-picture

gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py --out $@
