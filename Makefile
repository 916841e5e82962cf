# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of nonoverlap-forge
# ----------------------------------------------------------------------------
KITS    := sky130 sg13g2
KIT     ?= sky130
VENV    := .venv
PYTHON  := $(VENV)/bin/python
FORGE   := $(VENV)/bin/nonoverlap-forge
JOBS    := $(shell nproc)

.PHONY: all venv views test signoff table check clean

all: $(VENV)/.done
	@for kit in $(KITS); do $(FORGE) views --pdk $$kit --out build/$$kit || exit 1; done

# ============================================================================
# Python environment
# ============================================================================
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# ============================================================================
# Views of one kit
# ============================================================================
views: $(VENV)/.done
	$(FORGE) views --pdk $(KIT) --out build/$(KIT)

# ============================================================================
# Tests and sign-off
# ============================================================================
test: $(VENV)/.done
	$(PYTHON) -m pytest -q
	$(VENV)/bin/mypy

signoff:
	@for kit in $(KITS); do signoff run signoff/stage-$$kit.toml -j $(JOBS) || exit 1; done

# A step that a spec: row of signoff/pending covers is run and printed, and
# fails the build only once its row has been removed.
define gated
	@if $(2); then echo "step $(1): passed"; \
	elif grep -q '^$(1)[[:space:]]' signoff/pending; then \
		echo "step $(1): failed, open on signoff/pending"; \
	else echo "step $(1): FAILED"; exit 1; fi
endef

table:
	$(call gated,spec:table:sky130/schematic,signoff sim signoff/stage-sky130.toml table --schematic --corner tt)
	$(call gated,spec:table:sg13g2/schematic,signoff sim signoff/stage-sg13g2.toml table --schematic --corner tt)

check: all test table signoff
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

clean:
	rm -rf build
