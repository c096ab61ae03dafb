# REEVE build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all setup build test pytest signoff demo filter-step startup
all: build demo

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: setup rtl

# Whole circuit on transistors, one bench at one corner (CORNER=tt by default)
demo: build
	$(SIGNOFF) sim signoff/reeve.toml filter_ook --corner tt

startup: build
	$(SIGNOFF) sim signoff/reeve.toml startup --corner $(or $(CORNER),tt) --samples 0

filter-step: build
	$(SIGNOFF) sim signoff/reeve.toml filter_step --corner $(or $(CORNER),tt)

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

include $(wildcard mk/*.mk)
