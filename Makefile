PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/fogs.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all function generated test pytest signoff sizing sequence bench

all: function

# whole circuit at one corner
function: layout cosim
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

bench: layout cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# encoder RTL for d_cosim in the function and step testbenches
IVERILOG ?= iverilog
COSIM_VVP := build/cosim/fogs_encoder.vvp

.PHONY: cosim
cosim: $(COSIM_VVP)

# the clock gate is the kit's own cell model, read in place
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

$(COSIM_VVP): rtl/fogs_encoder.sv benches/cosim/fogs_encoder_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s fogs_encoder_cosim -o $@ $^ -l $(KIT_VERILOG)/sg13g2_stdcell.v -l $(KIT_VERILOG)/sg13g2_udp.v

sizing:
	$(PYTHON) -m fogs.sizing

sequence:
	$(PYTHON) -m fogs.sequence --bits 4
	$(PYTHON) -m fogs.sequence --bits 6

# drawn array, with a python that imports klayout.db
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: layout array-plot

layout:
	$(LAYOUT_PYTHON) layout/fogs_array.py
	$(LAYOUT_PYTHON) -m fogs.positions build/layout/fogs_array.gds

array-plot: layout
	$(LAYOUT_PYTHON) layout/plot_array.py build/layout/fogs_array.gds doc/plots/fogs_array.png

# committed generated files must equal a fresh build
generated:
	rm -rf build/generated
	mkdir -p build/generated/fogs
	cd build/generated && PYTHONPATH=$(CURDIR) $(PYTHON) -m fogs.sequence --bits 4 --write fogs/sequence_table.csv
	$(PYTHON) benches/stimulus.py --out build/generated/stimulus
	cmp build/generated/fogs/sequence_table.csv fogs/sequence_table.csv
	diff -r build/generated/stimulus benches/stimulus

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed once all are done
signoff:
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/logs/signoff_$$name.status; \
	  ( $(SIGNOFF) run $$config > build/logs/signoff_$$name.log 2>&1; echo $$? > build/logs/signoff_$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/signoff_$$name.log; \
	  [ "$$(cat build/logs/signoff_$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: generated layout cosim pytest signoff runtime datasheet

# time of every run of the last signoff run, for the README's run-time table
.PHONY: runtime
runtime:
	$(PYTHON) -m fogs.runtime build/signoff

# datasheet plots and tables from the last signoff run in build/signoff
.PHONY: datasheet
datasheet: array-plot
	$(PYTHON) -m fogs.datasheet --run build/signoff

# long mismatch run, by hand only. signoff sim exits 1 while the model rows are pending, so
# its status is ignored and the summary fails instead on a seed without a value or over a limit.
# the folder is emptied first, so a refused run leaves no old values behind.
MONTECARLO_JOBS ?= 3
MONTECARLO = $(SIGNOFF) sim $(CONFIG) linearity --corner typical,slow --samples 64 -j $(MONTECARLO_JOBS) --out build/montecarlo

.PHONY: montecarlo
montecarlo:
	rm -rf build/montecarlo
	-$(MONTECARLO)
	$(PYTHON) benches/montecarlo.py build/montecarlo --corners typical,slow --samples 64 \
		--command "$(MONTECARLO)" --write doc/montecarlo.inc

# whole circuit and the model on a 256-sample sine at typical, by hand only (35 to 55 CPU-minutes).
# signoff sim exits 1 whenever a row of its bench fails, so its status is ignored; the
# comparison then fails on a missing or partial run folder instead.
SPECTRUM_RUN = build/spectrum

.PHONY: spectrum
spectrum: layout cosim
	rm -rf $(SPECTRUM_RUN)
	-$(SIGNOFF) sim $(CONFIG) linearity --corner typical --samples 0 --out $(SPECTRUM_RUN)/linearity
	-$(SIGNOFF) sim benches/spectrum.toml spectrum --corner typical --out $(SPECTRUM_RUN)/circuit
	$(PYTHON) benches/spectrum.py compare --circuit $(SPECTRUM_RUN)/circuit/spec/spectrum/typical \
		--parameters $(SPECTRUM_RUN)/linearity/spec/linearity/typical/model_parameters.txt \
		--plot doc/plots/model_spectrum.png --work $(SPECTRUM_RUN)/model
