# uvera build and test
SHELL := /bin/bash
PY    := .venv/bin/python
CELL  ?=
CELLARG := $(if $(CELL),--cell $(CELL))
CORNER ?=
SYSPY ?= /usr/bin/python3

.PHONY: all views char route update-views test pytest signoff clean

all: views char

.venv/ok: pyproject.toml
	$(SYSPY) -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

views: .venv/ok
	$(PY) -m uvera views $(CELLARG)

# extract the drawn cells with signoff, then characterise them into build/views/lib
char: views
	signoff extract signoff/uvera.toml $(or $(CELL),$$($(PY) -m uvera cells)) --out build/char/extract
	$(PY) -m uvera char $(CELLARG) $(if $(CORNER),--corner $(CORNER))

# route a cell afresh and rewrite its committed route file (slow; after a placement change)
route: .venv/ok
	$(PY) -m uvera route $(if $(CELL),--cell $(CELL),--cell uvera_scff_1)

# the one writer of views/: copies the built views for a commit
update-views: views
	mkdir -p views
	rsync -a --delete build/views/ views/

pytest: .venv/ok
	$(PY) -m pytest -q tests

signoff:
	signoff run signoff/uvera.toml

# each step prints its wall time
test:
	@TIMEFORMAT='== step make (views, characterisation): %0R s'; time $(MAKE) --no-print-directory all
	@TIMEFORMAT='== step pytest: %0R s'; time $(MAKE) --no-print-directory pytest
	@TIMEFORMAT='== step signoff run: %0R s'; time $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending (open items; no release while it holds a row)"; cat signoff/pending

clean:
	rm -rf build
