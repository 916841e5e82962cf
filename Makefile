# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of nonoverlap-forge
# ----------------------------------------------------------------------------
KITS    := sky130 sg13g2
KIT     ?= sky130
VENV    := .venv
PYTHON  := $(VENV)/bin/python
FORGE   := $(VENV)/bin/nonoverlap-forge
JOBS    := $(shell nproc)

.PHONY: all venv constraints views size-set size-sweep cmfb-switch switches crossings test signoff table rings ring-step check sizing nfet-gmid headroom startup plots clean

all: $(VENV)/.done
	@for kit in $(KITS); do $(FORGE) views --pdk $$kit --out build/$$kit --benches benches || exit 1; done

# ============================================================================
# Python environment
# ============================================================================
venv: $(VENV)/.done

# every package at the version of constraints.txt; PIP_CONSTRAINT reaches the
# isolated build of the project too, which fetches setuptools
PINNED := PIP_CONSTRAINT=$(CURDIR)/constraints.txt

$(VENV)/.done: pyproject.toml constraints.txt
	python3 -m venv $(VENV)
	$(PINNED) $(PYTHON) -m pip install --quiet --upgrade pip
	$(PINNED) $(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# renew constraints.txt from the newest releases that pyproject.toml allows
constraints:
	rm -rf build/constraints
	python3 -m venv build/constraints
	build/constraints/bin/python -m pip install --quiet --upgrade pip setuptools
	build/constraints/bin/python -m pip install --quiet '.[test]'
	{ sed -n '1,2p' constraints.txt; build/constraints/bin/python -m pip freeze --all | \
		grep -v '^nonoverlap' | sort -f; } > constraints.new
	mv constraints.new constraints.txt

# ============================================================================
# Views of one kit
# ============================================================================
views: $(VENV)/.done
	$(FORGE) views --pdk $(KIT) --out build/$(KIT) --benches benches

# the [[cell]] entries of the drawn primitives' size set, included by the
# kit's signoff configuration; signoff's rebuilt check compares them with the
# copy that make views writes
size-set: $(VENV)/.done
	$(FORGE) size-set --pdk sky130 --out signoff/size-set-sky130.toml

# DRC and LVS of a wider sweep of the drawn primitives, outside CI
size-sweep: $(VENV)/.done
	$(FORGE) sweep --pdk sky130 --out build/sweep/sky130
	signoff run build/sweep/sky130/sweep.toml --only drc,lvs -j $(JOBS)

# images of the drawn cells that the datasheets show, in the kit's layer
# colours, outside CI; the PNGs under doc/images are committed
PLOTS := caparray comparator bootstrap_switch diffpair_cc mirror_cascode ota bias clockgen sampler dac \
         subadc stage

plots: $(VENV)/.done
	$(MAKE) views KIT=sky130
	$(FORGE) plot --pdk sky130 --gds build/sky130/gds --cells $(PLOTS) --out doc/images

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

# guard rings of every drawn cell and the dummy rings of the arrays, on the
# layouts that make views wrote
rings: $(VENV)/.done
	$(FORGE) rings --pdk sky130 --gds build/sky130/gds

ring-step:
	$(call gated,spec:check:rings,$(MAKE) --no-print-directory rings)

check: all test ring-step table signoff
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'

# ============================================================================
# Sizing runs outside CI
# ============================================================================
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CORNERS    := tt:tt:27 ss_cold:ss:-40 ss_hot:ss:125 ff_cold:ff:-40 ff_hot:ff:125
SIZING     := build/sky130/sizing

# make sizing: the drawn pair; FINGER and LENGTH (um) give another size, PAIR
# another netlist of the same subcircuit, such as the extracted one
ifdef FINGER
PAIR       := $(SIZING)/diffpair_cc_$(FINGER)_$(LENGTH).spice
else
PAIR       ?= build/sky130/spice/diffpair_cc.spice
endif

define render
	sed -e "s|@LIB@|$(SKY130_LIB)|" -e "s|@PROCESS@|$$process|" -e "s|@TEMP@|$$temp|" \
	    -e "s|@NAME@|$$name|" -e "s|@CELL@|$(PAIR)|" -e "s|@FINGER_W@|$(or $(FINGER),3)|" \
	    -e "s|@LENGTH@|$(or $(LENGTH),0.35)|" benches/sizing/$(1).sp \
	    > $(SIZING)/$(1)_$$name.sp; \
	ngspice -b $(SIZING)/$(1)_$$name.sp 2>&1 | grep '^corner' || exit 1
endef

sizing: $(VENV)/.done
	$(MAKE) views KIT=sky130
	@mkdir -p $(SIZING)
	$(if $(FINGER),$(FORGE) pair --pdk sky130 --finger-w $(FINGER) --l $(LENGTH) --out $(PAIR))
	@for corner in $(CORNERS); do \
		name=$${corner%%:*}; rest=$${corner#*:}; process=$${rest%%:*}; temp=$${rest#*:}; \
		$(call render,diffpair_gmid); \
	done

# second simulation: one diode-connected nfet_01v8 of the pair's size per side
nfet-gmid: $(VENV)/.done
	@mkdir -p $(SIZING)
	@for corner in tt:tt:27 ss_hot:ss:125; do \
		name=$${corner%%:*}; rest=$${corner#*:}; process=$${rest%%:*}; temp=$${rest#*:}; \
		$(call render,nfet_gmid); \
	done

# Vds - Vdsat of the OTA and bias stacks at the corners that set the headroom;
# on SG13G2 also at VDD - 10 %, with the gain there from ota_dc
headroom: $(VENV)/.done
	$(MAKE) views KIT=sky130
	$(MAKE) views KIT=sg13g2
	@for corner in ss_cold ff_hot; do \
		signoff sim signoff/stage-sky130.toml headroom --schematic --corner $$corner \
			--out build/signoff/headroom-$$corner || exit 1; \
	done
	@for corner in ss_cold ss_hot ff_hot; do \
		signoff sim signoff/stage-sg13g2.toml headroom --schematic --corner $$corner \
			--out build/signoff/headroom-sg13g2-$$corner || exit 1; \
	done
	@# ota_dc_gain misses at 1.08 V (spec:crossings:sg13g2): every corner is
	@# run and printed, and the target fails at the end if any run failed
	@failed=0; for corner in ss_cold ss_hot ff_hot; do \
		signoff sim signoff/stage-sg13g2.toml headroom ota_dc --schematic --corner $$corner \
			--at vdd=1.08 --out build/signoff/headroom-sg13g2-$$corner-1.08 || failed=1; \
	done; exit $$failed

# conversions from a cold start to a settled full-scale residue at the five
# corners, SKY130 on its extracted stage and SG13G2 on its schematic; a kit
# that fails does not stop the other's runs
STARTUP := tt,ss_cold,ss_hot,ff_cold,ff_hot

startup: $(VENV)/.done
	$(MAKE) views KIT=sky130
	$(MAKE) views KIT=sg13g2
	@failed=0; \
	signoff sim signoff/stage-sky130.toml startup --samples 0 --corner $(STARTUP) -j $(JOBS) \
		--out build/signoff/startup-sky130 || failed=1; \
	signoff sim signoff/stage-sg13g2.toml startup --schematic --samples 0 --corner $(STARTUP) -j $(JOBS) \
		--out build/signoff/startup-sg13g2 || failed=1; \
	exit $$failed

# conductance of the SG13G2 CMFB switch at VCM, ss and -40 C
cmfb-switch:
	@mkdir -p build/sg13g2/sizing
	cp benches/sizing/cmfb_switch_sg13g2.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit \
		build/sg13g2/sizing/
	cd build/sg13g2/sizing && PDK=ihp-sg13g2 ngspice -b cmfb_switch_sg13g2.sp 2>&1 | \
		grep '^conductance_us' || exit 1

# every bench at the crossing corners of both kits, on the schematic, outside CI
CROSSINGS := ss_cold_low,ss_hot_low,ff_hot_low,ss_fast_rc,ff_slow_rc,sf_cold,sf_hot,fs_cold,fs_hot
# A kit whose crossings miss a row does not stop the other kit's runs, and
# the target fails at the end.
crossings: $(VENV)/.done
	@missed=""; for kit in $(KITS); do \
		$(MAKE) views KIT=$$kit || exit 1; \
		signoff sim signoff/crossings-$$kit.toml ota_dc loop clockgen sampler ktc comparator \
			kickback dac gain settling supply table --schematic --samples 0 \
			--corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossings-$$kit || \
			missed="$$missed $$kit"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings missed on:$$missed"; exit 1; fi

# conductance of the SKY130 switch devices per um at ss and -40 C, over
# the levels that the sampler's switches pass
switches:
	@mkdir -p $(SIZING)
	sed -e "s|@LIB@|$(SKY130_LIB)|" benches/sizing/switch_sky130.sp > $(SIZING)/switch_sky130.sp
	ngspice -b $(SIZING)/switch_sky130.sp 2>&1 | grep '^conductance_us_per_um' || exit 1

clean:
	rm -rf build
