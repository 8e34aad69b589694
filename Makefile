PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup chain check tables signoff sim compression crossed clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole chain at one corner, conversion gain in the last lines
chain: setup
	signoff sim signoff/bermix.toml chain --corner $(CORNER)

check: setup
	$(PYTHON) -m pytest -q tests

tables: setup
	$(PYTHON) -m bermix.sweep

# one bench at one corner: make sim BENCH=step CORNER=ss_hot
sim:
	signoff sim signoff/bermix.toml $(BENCH) --corner $(CORNER)

# The sweeps need the drawn core's layout wherever its script exists, because signoff simulates
# the extraction of mixer_lo.
SWEEP_NEEDS := setup $(if $(wildcard layout/core.py),gds)

# chain in short range at three levels and every locked corner, into doc/notes/compression.md
compression: $(SWEEP_NEEDS)
	$(PYTHON) -m bermix.compression --jobs 2

# chain, sparam and step at every crossed corner (60 runs), into doc/notes/crossed.md
crossed: $(SWEEP_NEEDS)
	$(PYTHON) -m bermix.crossed --jobs 3

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
