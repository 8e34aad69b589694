PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 2
PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# PYTHON PACKAGES
# A package of requirements.txt that the interpreter cannot import is installed into a private
# environment under build/, one for each interpreter, which sees the interpreter's own packages.
# Nothing goes into the interpreter itself, because the system's python3 refuses pip (PEP 668).
# The environment's bin comes first on PATH, so python3 in the recipes and benches finds it.
ENVIRONMENT := build/python/$(shell $(PYTHON) -c 'import hashlib, sys; print(sys.implementation.cache_tag + "-" + hashlib.sha1(sys.executable.encode()).hexdigest()[:8])')
export PATH := $(CURDIR)/$(ENVIRONMENT)/bin:$(PATH)
RUN_PYTHON = $$([ -x $(ENVIRONMENT)/bin/python ] && echo $(ENVIRONMENT)/bin/python || echo $(PYTHON))
MISSING = -c 'import importlib.util, sys; print(" ".join(name for name in sys.argv[1:] if importlib.util.find_spec(name) is None))' $$(cat requirements.txt)

.PHONY: setup environment-bin chain check tables signoff sim gds picture plots compression step-direct crossed sensitivity clean

# requirements.txt names each package as it is imported
setup:
	@missing=$$($(RUN_PYTHON) $(MISSING)); \
	if [ -z "$$missing" ]; then exit 0; fi; \
	echo "setup: $(PYTHON) cannot import $$missing; installing into $(ENVIRONMENT)"; \
	if [ ! -x $(ENVIRONMENT)/bin/python ] && ! $(PYTHON) -m venv --system-site-packages $(ENVIRONMENT); then \
	  echo "setup: missing Python packages: $$missing (no environment could be made in $(ENVIRONMENT))"; exit 1; \
	fi; \
	$(ENVIRONMENT)/bin/python -m pip install --quiet --disable-pip-version-check $$missing; \
	missing=$$($(ENVIRONMENT)/bin/python $(MISSING)); \
	if [ -n "$$missing" ]; then echo "setup: missing Python packages: $$missing (pip could not install them)"; exit 1; fi

# whole chain at one corner, conversion gain in the last lines
chain: setup gds
	signoff sim signoff/bermix.toml chain --corner $(CORNER)

check: setup
	@python=$(RUN_PYTHON); echo "$$python -m pytest -q tests"; $$python -m pytest -q tests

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

# datasheet plots into doc/, one simulation at a time; a part: make plots PLOTS="s11 if_response"
plots: setup gds
	@python=$(RUN_PYTHON); echo "$$python -m bermix.plot_tables"; $$python -m bermix.plot_tables; \
	echo "$$python -m bermix.plots $(PLOTS)"; $$python -m bermix.plots $(PLOTS)

# chain in short range at three levels and every locked corner, into doc/notes/compression.md
compression: setup gds
	@python=$(RUN_PYTHON); echo "$$python -m bermix.compression --jobs $(JOBS)"; $$python -m bermix.compression --jobs $(JOBS)

# range step from direct 50 MHz runs with the LO against the step bench, at tt, ss_hot and ff_cold,
# into doc/notes/step_direct.md; STEP="--schematic" simulates the drawn core as its schematic
step-direct: setup gds
	@python=$(RUN_PYTHON); echo "$$python -m bermix.step_direct --jobs $(JOBS) $(STEP)"; \
	$$python -m bermix.step_direct --jobs $(JOBS) $(STEP)

# every bench that a row judges, at the 20 crossed combinations (160 runs), into doc/notes/crossed.md;
# a part of the plan for a trial: make crossed CROSSED="--corners tt --output build/crossed.md"
crossed: setup gds
	@python=$(RUN_PYTHON); echo "$$python -m bermix.crossed --jobs $(JOBS) $(CROSSED)"; \
	$$python -m bermix.crossed --jobs $(JOBS) $(CROSSED)

# LNA and balun gain at tt with res, cap or hbt alone at bcs and wcs, into doc/notes/sensitivity.md
sensitivity: setup gds
	@python=$(RUN_PYTHON); echo "$$python -m bermix.sensitivity --jobs $(JOBS)"; $$python -m bermix.sensitivity --jobs $(JOBS)

# folder of the environment's executables, for scripts that run signoff outside make
environment-bin:
	@echo $(CURDIR)/$(ENVIRONMENT)/bin

signoff: gds
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
