# ------------------------------------------------------------------
# Makefile          Build, test and sign off the Ogtop library
# ------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CELLS   := $(sort $(wildcard cells/*.spice))
CONFIG  := signoff/ogtop.toml

.PHONY: all env cells views test signoff check clean cells-changed

# main job: draw the library and sign it off
all: signoff

# Python environment, with ogtop on its path
# A path file stands for pip's editable install, whose build would need the
# wheel package, which the project does not import.
env: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c 'import tomllib; t = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(t["dependencies"] + t["optional-dependencies"]["test"]))')
	echo "$(CURDIR)" > "$$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/ogtop.pth"
	touch $@

# layouts and abstracts
cells: env
	$(PY) -m ogtop.layout $(CELLS) --gds build/gds --lef build/lef

# committed copies of the built views
views: cells
	cp build/lef/*.lef lef/

test: env
	$(PY) -m pytest -q

signoff: cells
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# rebuild for a planted fault, and say which drawings changed
cells-changed: env
	rm -rf build/before && mkdir -p build/before
	cp build/gds/*.gds build/before/
	$(MAKE) cells
	$(PY) -m ogtop.layout.compare build/before build/gds --expect-change

# CI: every stage timed against its budget
check:
	@stage() { local name=$$1 budget=$$2; shift 2; local start=$$SECONDS; "$$@"; \
	  echo "stage $$name: $$((SECONDS - start)) s of a $$budget s budget" | tee -a build/stages.txt; }; \
	mkdir -p build && : > build/stages.txt; \
	stage environment 180 $(MAKE) env; \
	stage layout 180 $(MAKE) cells; \
	stage tests 480 $(MAKE) test; \
	stage signoff 900 $(MAKE) signoff; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	cat build/stages.txt

clean:
	rm -rf build
