# Alotone

SIGNOFF ?= signoff
CONFIG := signoff/alotone.toml
CORE_CONFIG := signoff/alotone_core.toml
BENCHES := function startup sparam stability compress twotone reference quiescent disable bias_z bias_loop

.PHONY: tt test check table ground-sweep bias-ratio crossings clean

# every bench at the typical corner
tt:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# measurement tests
test:
	tclsh tests/all.tcl

# tests, then the whole sign-off of the drawn core and of the amplifier
# Both configurations run even when the first fails, so that one log holds both verdicts.
check: test
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# README results tables from the last sign-off runs, with schematic figures at tt beside them
table:
	@mkdir -p build/table
	@for bench in sparam twotone compress; do \
	  echo "== $$bench at tt on the schematic"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --schematic > build/table/$$bench.txt || exit 1; \
	done
	tclsh scripts/results_table.tcl build/signoff/alotone build/signoff/alotone_core build/table README.md

# IM3 and S21 against inductance in the core's ground return, on the extracted core
ground-sweep:
	tclsh scripts/sweep.tcl ground

# IM3 against IREFB from -20 % to +20 %, IREFA fixed
bias-ratio:
	tclsh scripts/sweep.tcl bias-ratio

# shortest benches at the crossing corners, outside CI
crossings:
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
