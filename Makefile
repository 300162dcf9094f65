# uvera build and test
SHELL := /bin/bash
PY    := .venv/bin/python
CELL  ?=
CELLARG := $(if $(CELL),--cell $(CELL))
CORNER ?=
SYSPY ?= /usr/bin/python3

.PHONY: all views char block study route update-views test pytest signoff clean

all: views char block

.venv/ok: pyproject.toml
	$(SYSPY) -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

views: .venv/ok
	$(PY) -m uvera views $(CELLARG)

# the kit cells the clock bench runs beside the flops
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__clkbuf_1

# extract the drawn cells with signoff, then characterise them into build/views/lib
char: views
	signoff extract signoff/uvera.toml $(or $(CELL),$$($(PY) -m uvera cells)) $(KIT_CELLS) --out build/char/extract
	$(PY) -m uvera char $(CELLARG) $(if $(CORNER),--corner $(CORNER))

# place and route the reg16 block with ORFS, checking its rails after pdn and placement
BLOCK := build/block/reg16
ORFS_RESULTS := build/block/work/results/sky130hd/reg16/base
block: views
	rm -rf build/block && mkdir -p build/block/work $(BLOCK)
	cd build/block/work && UVERA_ROOT=$(CURDIR) UVERA_PYTHON=$(CURDIR)/$(PY) UVERA_RAILS_DIR=$(CURDIR)/$(BLOCK) \
	  $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/reg16/config.mk \
	  WORK_HOME=$(CURDIR)/build/block/work NUM_CORES=$$($(CURDIR)/$(PY) -c 'from uvera.char.ngspice import cores; print(cores())')
	cp $(ORFS_RESULTS)/6_final.odb $(ORFS_RESULTS)/6_final.gds $(BLOCK)/
	@echo "uvera block: $(BLOCK)/6_final.odb and .gds"

# the clock and stress reports (reports/clock.md, reports/stress.md); needs make char first
study: views
	$(PY) -m uvera study clock
	$(PY) -m uvera study stress

# route a cell afresh and rewrite its committed route file (slow; after a placement change);
# KEEP=1 routes only the nets the committed file no longer fits, and the nets in AGAIN
route: .venv/ok
	$(PY) -m uvera route $(if $(CELL),--cell $(CELL),--cell uvera_scff_1) $(if $(KEEP),--keep) \
	  $(foreach n,$(AGAIN),--again $(n))

# the one writer of views/, which commits the Liberty before the views rebuilt from it
update-views: .venv/ok
	$(PY) -m uvera update-views

pytest: .venv/ok
	$(PY) -m pytest -v -s tests

signoff:
	signoff run signoff/uvera.toml

# each step prints its wall time
test:
	@TIMEFORMAT='== step make views: %0R s'; time $(MAKE) --no-print-directory views
	@TIMEFORMAT='== step make char: %0R s'; time $(MAKE) --no-print-directory char
	@TIMEFORMAT='== step make block: %0R s'; time $(MAKE) --no-print-directory block
	@TIMEFORMAT='== step pytest: %0R s'; time $(MAKE) --no-print-directory pytest
	@TIMEFORMAT='== step signoff run: %0R s'; time $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending (open items; no release while it holds a row)"; cat signoff/pending

clean:
	rm -rf build
