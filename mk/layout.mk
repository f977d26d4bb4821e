# comparator layout

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-image

layout: build/layout/comparator.gds

# Magic writes the .mag views and the GDS in one run.
build/layout/comparator.gds: layout/comparator.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl

layout-image: build/layout/comparator.gds layout/snapshot.py
	$(KLAYOUT_PYTHON) layout/snapshot.py $< doc/comparator_layout.png
