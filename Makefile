PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup chain check tables signoff sim gds picture compression crossed sensitivity clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole chain at one corner, conversion gain in the last lines
chain: setup gds
	signoff sim signoff/bermix.toml chain --corner $(CORNER)

check: setup
	$(PYTHON) -m pytest -q tests

tables: setup
	$(PYTHON) -m bermix.sweep

# one bench at one corner: make sim BENCH=step CORNER=ss_hot
sim: gds
	signoff sim signoff/bermix.toml $(BENCH) --corner $(CORNER)

# drawn core, placed and routed from the cells' sizes
gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

# layout picture for the notes
picture: gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/picture.py

# chain in short range at three levels and every locked corner, into doc/notes/compression.md
compression: setup gds
	$(PYTHON) -m bermix.compression --jobs 2

# chain, sparam and step at every crossed corner (60 runs), into doc/notes/crossed.md
crossed: setup gds
	$(PYTHON) -m bermix.crossed --jobs 3

# LNA and balun gain at tt with res, cap or hbt alone at bcs and wcs, into doc/notes/sensitivity.md
sensitivity: setup gds
	$(PYTHON) -m bermix.sensitivity --jobs 2

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
