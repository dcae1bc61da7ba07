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

# workers of every stage: the cores this run may use, or JOBS=N on the command line
JOBS    ?= $(shell nproc)

.PHONY: all env cells views test signoff check clean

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

# layouts and abstracts, with each cell's drawing figures
# A view whose content is unchanged keeps its file time, so the stamp alone says when the cells were drawn.
CELL_STAMP := build/cells.stamp
GDS        := $(patsubst cells/%.spice,build/gds/%.gds,$(CELLS))
LEF        := $(patsubst cells/%.spice,build/lef/%.lef,$(CELLS))

cells: $(CELL_STAMP)

$(CELL_STAMP): $(CELLS) $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout $(CELLS) --gds build/gds --lef build/lef --report build/report/cells.json --jobs $(JOBS)
	touch $@

$(GDS) $(LEF): $(CELL_STAMP) ;

# each cell drawn by a run of its own, the build of the gate-spacing fault
# A cell that no longer draws keeps its earlier views and is named, so every cell that still draws is written.
.PHONY: cells-each

cells-each: | env
	@undrawn=""; for cell in $(CELLS); do \
	  $(PY) -m ogtop.layout $$cell --gds build/gds --lef build/lef || undrawn="$$undrawn $$(basename $$cell .spice)"; \
	done; echo "cells-each: not drawn:$${undrawn:- none}"

# netlists extracted by signoff, characterised at every corner of the specification
CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(*[c["name"] for c in tomllib.load(open("signoff/ogtop.limits.toml", "rb"))["corner"]])')
TYPICAL := $(firstword $(CORNERS))

.PHONY: extract charlib libs

extract: build/extracted/.stamp

build/extracted/.stamp: $(GDS) $(CONFIG)
	signoff extract $(CONFIG) -j $(JOBS)
	touch $@

charlib: build/charlib/.stamp

build/charlib/.stamp: build/extracted/.stamp $(LEF) $(wildcard ogtop/charlib/*.py) signoff/ogtop.limits.toml | env
	$(PY) -m ogtop.charlib $(CELLS) --jobs $(JOBS)
	touch $@

# a22oi_2, the largest cell of step 7a, drawn from its case, extracted with resistance and characterised at both
# corners, timed against its line of 60 s on two cores; its last line is read by reports/ci.py
.PHONY: charlib-speed

charlib-speed: build/cases/report/ogtop__a22oi_2.json $(CELL_STAMP) | env
	signoff extract bench/charlib.toml ogtop__a22oi_2 -j $(JOBS) --out build/charlib-speed/log --to build/charlib-speed/extracted
	$(PY) -m ogtop.charlib tests/cases/cells/ogtop__a22oi_2.spice --jobs $(JOBS) \
	  --extracted build/charlib-speed/extracted --lef build/cases/lef --out build/charlib-speed \
	  | tee build/charlib-speed/run.txt
	echo "charlib-speed: $$(tail -n 1 build/charlib-speed/run.txt)"

# Liberty at each corner, and Verilog models timed from the typical one
libs: build/lib/.stamp

build/lib/.stamp: build/charlib/.stamp
	for corner in $(CORNERS); do \
	  $(PY) -m ogtop.charlib.liberty build/charlib/$$corner --out build/lib/$$corner/ogtop_$$corner.lib; \
	done
	$(PY) -m ogtop.charlib.verilog build/lib/$(TYPICAL)/ogtop_$(TYPICAL).lib --out build/verilog
	touch $@

# committed copies of the built views
# A committed view that the build no longer writes is removed. The LEF and Liberty are named from the cells
# and corners, because a dropped cell or corner leaves its old view in build/. The Verilog folder is taken
# whole, since its writer keeps there only the models of the typical Liberty.
LIBS := $(foreach corner,$(CORNERS),build/lib/$(corner)/ogtop_$(corner).lib)

views: cells libs
	$(PY) flow/views.py --into lef $(LEF) build/lef/site.lef --into lib $(LIBS) --into verilog build/verilog/*.v

# the cases' drawings, the enumeration, the pin access and the extracted netlists are read by the tests
test: env cases enumerate pin-access extract study-smoke
	$(PY) -m pytest -q -n $(JOBS)

# one evaluation of the library's a22oi_1 at ss, with its cost against the plan's ceiling
.PHONY: study-smoke objectives

study-smoke: env
	$(PY) -m ogtop.study.smoke

# objectives of the kit's and the library's a22oi_1
objectives: extract
	$(PY) reports/objectives.py > build/objectives.md
	mv build/objectives.md reports/objectives.md

# the Pareto routines alone, which the reversed-dominance fault runs
.PHONY: test-pareto

test-pareto: env
	$(PY) -m pytest -q tests/study/test_pareto.py

# least widths by listing every ordering, one process a cell
# CI enumerates the logic cells of at most eight fingers, and nor4_1's case, which routes only with room.
# Larger cells and cases run apart, by branch and bound to the count limits. The lists are read from the
# netlists' finger counts only when an enumerate target is made, so a garbled netlist stops no other target.
LOGIC       := $(filter-out cells/ogtop__tap_% cells/ogtop__fill_%,$(CELLS))
CI_CASES    := tests/cases/cells/ogtop__nor4_1.spice
APART_CASES := tests/cases/cells/ogtop__a22oi_2.spice
fingers      = $(shell $(PYTHON) -m ogtop.layout.fingers $(1))$(if $(filter 0,$(.SHELLSTATUS)),,$(error the finger \
               counts of the enumeration's netlists could not be read))
ENUMERATED   = $(sort $(patsubst %.spice,build/enumerate/%.json,$(notdir \
               $(call fingers,--ci $(LOGIC) $(CI_CASES)))))
APART        = $(sort $(patsubst %.spice,build/enumerate-cases/%.json,$(notdir \
               $(call fingers,--apart $(LOGIC) $(APART_CASES)))))

.PHONY: enumerate enumerate-cases
.SECONDEXPANSION:

enumerate: $$(ENUMERATED)

build/enumerate/%.json: cells/%.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout.enumerate $< --report $@

build/enumerate/%.json: tests/cases/cells/%.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout.enumerate $< --report $@

# about 700 s of CPU for a22oi_2, past the tests stage, so not part of CI; a report is written even unproven
enumerate-cases: $$(APART)

build/enumerate-cases/%.json: cells/%.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout.enumerate $< --report $@ --unproven

build/enumerate-cases/%.json: tests/cases/cells/%.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout.enumerate $< --report $@ --unproven

include flow/pin_access.mk
include flow/block.mk

# the datasheet, from the committed views and the kit's
.PHONY: datasheet

datasheet: env
	$(PY) doc/datasheet.py > build/datasheet.rst
	mv build/datasheet.rst doc/datasheet.rst

# the README's cell table, from the committed views and the kit's
.PHONY: readme

readme: env
	$(PY) doc/datasheet.py --readme README.md

# the cell table of reports/cells.md, from the drawing and enumeration figures
.PHONY: report

CI_DRAWN := $(patsubst tests/cases/cells/%.spice,build/cases/report/%.json,$(CI_CASES))

report: cells enumerate enumerate-cases $(CI_DRAWN)
	$(PY) reports/cells.py build/report/cells.json build/enumerate --cases build/enumerate-cases \
	  $(addprefix --case-drawn ,$(CI_DRAWN)) > build/cells.md
	mv build/cells.md reports/cells.md

signoff: cells libs block
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# generator cases, drawn apart from the library, one process a case
CASES_CONFIG := signoff/cases.toml
CASE_NAMES   := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("$(CASES_CONFIG)", "rb"))["library"]["cells"])')
CASE_REPORTS := $(patsubst %,build/cases/report/%.json,$(CASE_NAMES))

.PHONY: cases signoff-cases

cases: $(CASE_REPORTS)

build/cases/report/%.json: tests/cases/cells/%.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	$(PY) -m ogtop.layout $< --gds build/cases/gds --lef build/cases/lef --report $@

# sized variants of a22oi_1 start from its ordering, stored by a drawing of their own
# The cache is read only here, because the variants are drawn side by side.
ORDERINGS := build/cache/orderings.json

$(ORDERINGS): cells/ogtop__a22oi_1.spice $(wildcard ogtop/*.py ogtop/layout/*.py) rules/row.toml | env
	rm -f $@
	$(PY) -m ogtop.layout $< --gds build/cache/gds --lef build/cache/lef --cache $@

build/cases/report/ogtop__a22oi_out_%.json: tests/cases/cells/ogtop__a22oi_out_%.spice $(ORDERINGS)
	$(PY) -m ogtop.layout $< --gds build/cases/gds --lef build/cases/lef --report $@ --cache $(ORDERINGS) --read-only

# a22oi_2 seeds its search from a22oi_1's ordering, which it finds in the same store
build/cases/report/ogtop__a22oi_2.json: tests/cases/cells/ogtop__a22oi_2.spice $(ORDERINGS)
	$(PY) -m ogtop.layout $< --gds build/cases/gds --lef build/cases/lef --report $@ --cache $(ORDERINGS) --read-only

# drawn checks of the cases, beside the library's tap
signoff-cases: cases cells
	signoff run $(CASES_CONFIG) -j $(JOBS) --only drc,lvs,lef,abutment | tee build/cases/signoff.log
	tail -n 1 build/cases/signoff.log | grep -Eq '^SIGNOFF PARTIAL'

# CI: every stage timed against its budget on two cores, as the plan's budget table gives them
# The times are printed, not gated, because seconds vary by machine; reports/ci.py reads this log.
check:
	@stage() { local name=$$1 budget=$$2; shift 2; local start=$$SECONDS; "$$@"; \
	  echo "stage $$name: $$((SECONDS - start)) s of a $$budget s budget" | tee -a build/stages.txt; }; \
	mkdir -p build && : > build/stages.txt; \
	echo "ci: commit $$(git rev-parse --short HEAD) on $(JOBS) cores" | tee -a build/stages.txt; \
	stage environment 120 $(MAKE) env; \
	stage layout 240 $(MAKE) cells; \
	stage characterisation 1080 $(MAKE) libs charlib-speed; \
	stage cases 300 $(MAKE) -j$(JOBS) cases; \
	stage block 480 $(MAKE) block; \
	stage tests 300 $(MAKE) -j$(JOBS) test; \
	stage signoff 600 $(MAKE) signoff; \
	stage signoff-cases 120 $(MAKE) signoff-cases; \
	echo "open items (signoff/pending):"; cat signoff/pending; \
	echo "ci: total $$SECONDS s" | tee -a build/stages.txt; \
	sed 's/^/summary: /' build/stages.txt

clean:
	rm -rf build
