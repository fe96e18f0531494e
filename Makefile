# swpecl: build and sign off the library.   make        (venv, layouts, views, sign-off)
#                                           make test   (sign-off, then the test suite)
SHELL := bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := all

export PDK_ROOT := /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

PY312 ?= $(shell for p in /root/.pyenv/versions/3.12*/bin/python python3.12; do \
             $$p -c 'import sys; assert sys.version_info[:2] == (3, 12)' 2>/dev/null && { command -v $$p; break; }; done)
VENV := .venv
PY := $(VENV)/bin/python
UV_VERSION := 0.13.15
STAMP := build/stamp
CELLS ?=

SOURCES := $(wildcard swpecl/*.py swpecl/cells/*.py tech/*.py)
VIEW_SRC := $(wildcard swpecl/views/*.py) $(wildcard cdl/*.cdl)
SIGNOFF_SRC := $(wildcard swpecl/signoff/*.py) tech/swpecl_rules.drc

.PHONY: all venv build views signoff drc lvs rules abut pex bench report test clean speed picture char datasheets char_speed

all: signoff

# --- Python 3.12 venv, pinned --------------------------------------------------------
venv: $(VENV)/.ok
$(VENV)/.ok: requirements.lock
	@test -n "$(PY312)" || { echo "swpecl: Python 3.12 not found: set PY312=/path/to/python3.12"; exit 2; }
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv==$(UV_VERSION)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(VENV)/bin/uv pip install -q -r requirements.lock
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(VENV)/bin/uv pip install -q --no-deps ihp-gdsfactory==2.0.1
	touch $@

# --- layouts and views -------------------------------------------------------------------
build: $(STAMP)/gds
$(STAMP)/gds: $(VENV)/.ok $(SOURCES)
	$(PY) -m swpecl.build $(CELLS)
	mkdir -p $(STAMP) && touch $@

views: $(STAMP)/views
$(STAMP)/views: $(STAMP)/gds $(VIEW_SRC)
	$(PY) -m swpecl.views.lef
	$(PY) -m swpecl.views.verilog
	touch $@

# --- sign-off: each step writes build/signoff/<step>/<CELL>.json -----------------------
drc lvs rules pex bench: $(STAMP)/views
	$(PY) -m swpecl.signoff.$@ $(CELLS)

abut: $(STAMP)/views
	$(PY) -m swpecl.signoff.abut

bench: pex

# every step runs even after a failure, so the report shows them all; then fail
signoff: $(STAMP)/signoff
$(STAMP)/signoff: $(STAMP)/views $(SIGNOFF_SRC) $(wildcard cdl/*.cdl) $(wildcard lib/liberty/*.lib)
	rc=0
	for step in drc lvs rules abut pex bench kit_compare; do
	  t=$$SECONDS; echo "== $$step"; $(PY) -m swpecl.signoff.$$step || rc=1
	  echo "== $$step: $$((SECONDS - t)) s"
	done
	$(PY) -m swpecl.signoff.report
	[ $$rc = 0 ] && touch $@
	exit $$rc

report:
	$(PY) -m swpecl.signoff.report

# --- characterization: lib/liberty/swpecl_<corner>.lib from the extracted netlists ------------
char: $(STAMP)/signoff
	$(PY) -m swpecl.char
	$(PY) -m swpecl.char.lint lib/liberty/*.lib
	$(PY) -m swpecl.char.kit_inv
	$(PY) -m swpecl.char.kit_dff
	$(PY) -m swpecl.signoff.kit_compare
	$(PY) -m swpecl.char.datasheet

# our characterizer next to CharLib (PyPI charlib, in a venv of its own under build/)
CHARLIB_VENV := build/charlib_venv
char_speed: $(STAMP)/signoff
	test -x $(CHARLIB_VENV)/bin/python || { python3 -m venv $(CHARLIB_VENV) && \
	  $(CHARLIB_VENV)/bin/pip install -q charlib==1.0.0 PySpice==1.5; }
	$(PY) -m swpecl.char.speed --charlib-venv $(CHARLIB_VENV)

# datasheets (markdown committed, pictures in build/datasheets) from the committed Liberty
datasheets: $(STAMP)/gds
	$(PY) -m swpecl.char.datasheet $(CELLS)

test: $(STAMP)/signoff
	$(PY) -m pytest -q tests

# 2-core figure for reports/signoff.md: the whole `make` with a warm venv
speed: $(VENV)/.ok
	rm -rf build
	start=$$(date +%s)
	JOBS=2 taskset -c 0,1 $(MAKE) --no-print-directory all
	$(PY) -m swpecl.signoff.report --speed $$(( $$(date +%s) - start ))

picture: $(STAMP)/gds
	for c in $$($(PY) -c "from swpecl.cells import CELLS; print(*CELLS)"); do $(PY) -m swpecl.views.picture $$c; done

clean:
	rm -rf build
