# Alotone

SIGNOFF ?= signoff
CONFIG := signoff/alotone.toml
CORE_CONFIG := signoff/alotone_core.toml
BENCHES := function startup sparam stability compress twotone reference quiescent disable bias_z bias_loop vb_loop trim_loop trim trim_im3 trim_settle density model

.PHONY: tt test check check-run table ground-sweep bias-ratio crossings layout layout-png model-test model-sweeps model-coeffs model-v2 plots clean

# every bench at the typical corner
tt:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

# measurement, fit and model tests
test:
	tclsh tests/all.tcl

# tests, then the whole sign-off of the drawn core and of the amplifier
# GNU time records the wall and CPU seconds of the whole check for the README.
check:
	@mkdir -p build/signoff
	@git describe --always --dirty=" with uncommitted changes" > build/signoff/check.commit
	@rm -f build/signoff/check.time
	@/usr/bin/time -f "%e %U %S" -o build/signoff/check.time $(MAKE) --no-print-directory check-run

# Both configurations run even when the first fails, so that one log holds both verdicts.
check-run: test model-test
	@status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# results tables of the README and the datasheet from the last sign-off runs, with schematic figures at tt beside them
table:
	@mkdir -p build/table
	@for bench in sparam twotone compress; do \
	  echo "== $$bench at tt on the schematic"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --schematic --out build/table/$$bench > build/table/$$bench.txt || exit 1; \
	done
	tclsh scripts/results_table.tcl build/signoff/alotone build/signoff/alotone_core build/table README.md doc/datasheet.md

# IM3 and S21 against inductance in the core's ground return, on the extracted core
ground-sweep:
	tclsh scripts/sweep.tcl ground

# IM3 against IREFB from -20 % to +20 %, IREFA fixed
bias-ratio:
	tclsh scripts/sweep.tcl bias-ratio

# shortest benches at the crossing corners, outside CI
crossings:
	tclsh scripts/crossings.tcl

# the model over drive and carrier against transistor runs, fitted at tt on the extracted core
# MODEL_RUN=build/signoff/alotone/spec/model/tt takes the fit from the last make check.
model-sweeps:
	tclsh scripts/model_sweeps.tcl $(MODEL_RUN)

# coefficient files for the model's users, one a corner, from the last sign-off run
model-coeffs:
	tclsh scripts/model_coeffs.tcl build/signoff/alotone model/coeffs

# second version of the model: two-tone drive sweep and fit at each corner, outside CI
# MODEL_RUNS=build/signoff/alotone/spec/model takes the first version's fits from the last make check.
MODEL_V2_CORNERS ?= tt ss_cold ss_hot ff_cold

model-v2:
	tclsh scripts/model_v2.tcl $(if $(MODEL_RUNS),-runs $(MODEL_RUNS)) $(MODEL_V2_CORNERS)

# datasheet plots from the last sign-off run and the model sweeps
PLOT_RUN ?= build/signoff/alotone
PLOT_SWEEP ?= build/model_sweep

plots:
	tclsh scripts/plots.tcl $(PLOT_RUN) $(PLOT_SWEEP)

# drawn core: helper npn cells, Magic scripts, EXTBlock
LAYOUT_DIR := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_DIR)/alotone_core.gds

$(LAYOUT_DIR)/npn_helpers.gds: layout/npn_helpers.py
	mkdir -p $(LAYOUT_DIR)
	$(PYTHON_EXE) layout/npn_helpers.py $@

# A script that stops on an error writes no GDS, so the old one is removed first.
$(LAYOUT_DIR)/alotone_core.gds: layout/alotone_core.tcl layout/trim_bias.tcl layout/extblock.py $(LAYOUT_DIR)/npn_helpers.gds
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/alotone_core.tcl \
	  </dev/null >$(LAYOUT_DIR)/magic.log 2>&1
	@test -f $@ || { echo "layout: Magic wrote no $@ (see $(LAYOUT_DIR)/magic.log)"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# layout picture for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_DIR)/alotone_core.gds doc/layout.png

# envelope model testbench under Icarus Verilog
IVERILOG ?= iverilog
VVP ?= vvp
MODEL_DIR := build/model

# A bench that stops without its summary line fails as well.
model-test:
	@mkdir -p $(MODEL_DIR)
	$(IVERILOG) -g2012 -I tests/cases -o $(MODEL_DIR)/alotone_tb.vvp model/alotone.sv model/tb/alotone_tb.sv
	@status=0; \
	$(VVP) -n $(MODEL_DIR)/alotone_tb.vvp > $(MODEL_DIR)/alotone_tb.log 2>&1 || status=$$?; \
	cat $(MODEL_DIR)/alotone_tb.log; \
	if [ $$status -ne 0 ]; then echo "model-test: vvp exited with $$status"; exit 1; fi; \
	tail -n 1 $(MODEL_DIR)/alotone_tb.log | grep -Eq '^alotone_tb: [0-9]+ checks passed$$' || \
	  { echo "model-test: alotone_tb ended without its summary line"; exit 1; }

clean:
	rm -rf build
