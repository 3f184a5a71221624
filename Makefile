PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/fogs.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all function generated test pytest signoff sizing sequence bench

all: function

# whole circuit at one corner
function:
	$(SIGNOFF) sim $(CONFIG) function --corner $(CORNER)

bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

sizing:
	$(PYTHON) -m fogs.sizing

sequence:
	$(PYTHON) -m fogs.sequence --bits 4
	$(PYTHON) -m fogs.sequence --bits 6

# committed generated files must equal a fresh build
generated:
	rm -rf build/generated
	mkdir -p build/generated
	$(PYTHON) -m fogs.sequence --bits 4 --write build/generated/sequence_table.csv
	$(PYTHON) benches/stimulus.py --out build/generated/stimulus
	cmp build/generated/sequence_table.csv fogs/sequence_table.csv
	diff -r build/generated/stimulus benches/stimulus

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: generated pytest signoff
