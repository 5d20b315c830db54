# Alotone

SIGNOFF ?= signoff
CONFIG := signoff/alotone.toml
BENCHES := function startup sparam stability compress twotone reference quiescent disable bias_z bias_loop

.PHONY: tt test check table crossings clean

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

# shortest benches at the crossing corners, outside CI
crossings:
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
