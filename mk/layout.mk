# Drawn core: GDS from layout/core.py, and its picture

KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORE_GDS := build/gds/core.gds

.PHONY: gds layout-picture

gds: $(CORE_GDS)

$(CORE_GDS): layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py --out $@

# doc/core_layout.png is generated from the GDS by this target
layout-picture: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/picture.py $(CORE_GDS) doc/core_layout.png --width 900
