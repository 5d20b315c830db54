# Alotone

SIGNOFF ?= signoff
CONFIG := signoff/alotone.toml
BENCHES := function startup sparam stability compress twotone reference quiescent disable bias_z bias_loop

.PHONY: tt test check table layout layout-png clean

# every bench at the typical corner
tt:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# measurement tests
test:
	tclsh tests/all.tcl

# tests, then the whole sign-off
check: test
	$(SIGNOFF) run $(CONFIG)

# README results table from the last sign-off run
table:
	tclsh scripts/results_table.tcl build/signoff/alotone README.md

# drawn core: helper npn cells, Magic script, EXTBlock
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_DIR)/alotone_core.gds

$(LAYOUT_DIR)/npn_helpers.gds: layout/npn_helpers.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/npn_helpers.py $@

$(LAYOUT_DIR)/alotone_core.gds: layout/alotone_core.tcl layout/extblock.py $(LAYOUT_DIR)/npn_helpers.gds
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/alotone_core.tcl \
	  </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py $@

# layout picture for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/alotone_core.gds doc/layout.png

clean:
	rm -rf build
