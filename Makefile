# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of nonoverlap-forge
# ----------------------------------------------------------------------------
KITS    := sky130 sg13g2
KIT     ?= sky130
VENV    := .venv
PYTHON  := $(VENV)/bin/python
FORGE   := $(VENV)/bin/nonoverlap-forge
JOBS    := $(shell nproc)

.PHONY: all venv views test signoff table check sizing clean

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

# ============================================================================
# Sizing runs outside CI
# ============================================================================
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CORNERS    := tt:tt:27 ss_cold:ss:-40 ss_hot:ss:125 ff_cold:ff:-40 ff_hot:ff:125
PAIR       ?= build/sky130/spice/diffpair_cc.spice

sizing: $(VENV)/.done
	$(MAKE) views KIT=sky130
	@mkdir -p build/sky130/sizing
	@for corner in $(CORNERS); do \
		name=$${corner%%:*}; rest=$${corner#*:}; process=$${rest%%:*}; temp=$${rest#*:}; \
		sed -e "s|@LIB@|$(SKY130_LIB)|" -e "s|@PROCESS@|$$process|" -e "s|@TEMP@|$$temp|" \
		    -e "s|@NAME@|$$name|" -e "s|@CELL@|$(PAIR)|" \
		    benches/sizing/diffpair_gmid.sp > build/sky130/sizing/diffpair_gmid_$$name.sp; \
		ngspice -b build/sky130/sizing/diffpair_gmid_$$name.sp 2>&1 | grep '^corner' || exit 1; \
	done

clean:
	rm -rf build
