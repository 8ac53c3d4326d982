# ============================================================================
# Makefile      Build, test and bench targets of kitdcsynth
# ============================================================================

CORNER   ?= tt
PYTHON   ?= python3
CONFIG   := signoff/kitdcsynth.toml
BUILD    := build
REPORT   := $(BUILD)/signoff/kitdcsynth/report.json

.PHONY: all build packages osdi cosim gds sizing test loop loop-long loop-long-settle loop-long-ripple dco dco_step tdc tdc-ramp integer-spurs drift-fits model budget layout datasheet results signoff clean
.DELETE_ON_ERROR:

all: build

# ----------------------------------------------------------------------------
# Corner names
# ----------------------------------------------------------------------------

# The process names ss and ff stand for the slow and fast corners, which also
# set the supply and temperature of the run.
corner.tt   := tt
corner.slow := slow
corner.ss   := slow
corner.fast := fast
corner.ff   := fast

CORNER_GOALS := loop loop-long loop-long-settle loop-long-ripple model dco dco_step tdc layout
ifneq ($(filter $(CORNER_GOALS),$(MAKECMDGOALS)),)
ifeq ($(corner.$(CORNER)),)
$(error CORNER=$(CORNER) is not a corner: use tt, slow (or ss), fast (or ff))
endif
endif
override CORNER := $(corner.$(CORNER))

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

# The tools of every goal are looked up before any work starts, so a missing
# one stops make with its name and leaves the build as it was.
tools.all           := openvaf verilator g++ ngspice
tools.build         := $(tools.all) signoff
tools.osdi          := openvaf
tools.cosim         := verilator g++ ngspice
tools.test          := $(tools.all) iverilog
tools.loop          := $(tools.all) signoff
tools.loop-long     := $(tools.all) signoff
tools.loop-long-settle := $(tools.all) signoff
tools.loop-long-ripple := $(tools.all) signoff
tools.model         := $(tools.all) signoff
tools.dco           := signoff ngspice
tools.dco_step      := signoff ngspice
tools.tdc           := signoff ngspice
tools.tdc-ramp      := signoff ngspice
tools.integer-spurs := iverilog vvp
tools.drift-fits    := signoff ngspice
tools.gds           := signoff
tools.layout        := $(tools.all) signoff
tools.signoff       := $(tools.all) iverilog signoff

GOALS   := $(or $(MAKECMDGOALS),all)
MISSING := $(sort $(foreach goal,$(GOALS),$(foreach tool,$(tools.$(goal)),$(if $(shell command -v $(tool)),,$(tool)))))
ifneq ($(MISSING),)
$(error $(MISSING) not found on PATH, needed by make $(GOALS))
endif

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: packages osdi cosim gds

packages: $(BUILD)/python-packages.stamp

$(BUILD)/python-packages.stamp:
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest gdstk klayout
	@touch $@

osdi: $(BUILD)/dco.osdi

$(BUILD)/dco.osdi: model/dco.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

cosim: $(BUILD)/pll_cosim_release64.so $(BUILD)/pll_cosim_release2.so

$(BUILD)/pll_cosim_release%.so: rtl/*.sv model/pll_cosim.sv model/cosim.py
	@mkdir -p $(BUILD)
	$(PYTHON) -m model.cosim --release $* --out $(BUILD)

# The DCO's layout and the netlist that the benches simulate: Magic's
# extraction, with parallel fingers and units joined
gds: $(BUILD)/layout/dco_merged.spice

$(BUILD)/layout/dco.gds: layout/dco.py | $(BUILD)/python-packages.stamp
	$(PYTHON) layout/dco.py --out $@

# Magic's own netlist, with the configuration's joined netlist set aside
$(BUILD)/extracted/dco.spice: $(BUILD)/layout/dco.gds cells/dco.spice
	signoff extract signoff/dco.toml dco -D merged=

$(BUILD)/layout/dco_merged.spice: $(BUILD)/extracted/dco.spice layout/parallel.py
	$(PYTHON) layout/parallel.py $< $@

sizing:
	$(PYTHON) sizing/tables.py

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: build
	$(PYTHON) -m pytest tests -q

# ----------------------------------------------------------------------------
# Benches, one corner
# ----------------------------------------------------------------------------

# signoff sim keeps a command bench's output in its log until the end, so
# the loop benches' stage lines are shown from that log as they come.
STAGED = bash -c 'log=$(BUILD)/signoff/kitdcsynth.sim.$(1)/spec/$(1)/$(CORNER)/command.log; rm -f $$log; \
	  signoff sim $(CONFIG) $(1) --corner $(CORNER) & sim=$$!; \
	  tail -n +1 -F --pid=$$sim $$log 2>/dev/null | grep --line-buffered "^\# stage" & \
	  wait $$sim; status=$$?; wait; exit $$status'

loop: build
	@$(call STAGED,loop)

model: build
	@$(call STAGED,model)

# The whole transistor loop outside CI, in two stages, each its own run of
# about 52 to 54 s of CPU a reference cycle (the runs of commit 906351d).
# One run of both stages, 377 cycles or about 5.5 hours, would not end
# within a 5-hour session, and the runs at slow and tt of commit 5275ffd
# were stopped with the session after 272 minutes of CPU each. The settle
# stage starts four codes off with the integral on and runs 255 cycles (about
# 3.8 hours); the ripple stage starts at the settle stage's lock code and runs
# 48 locked cycles, then 60 with 1 mV and 60 with 10 mV of 50 MHz ripple on
# vdda (173 cycles, about 2.5 hours). make loop-long runs both in turn; for
# both at once, give the ripple stage LOCK_FINE, the fine code of the loop
# bench's spur run (spur_fine_code). The corner's header comes from a short
# signoff run of the reference buffer, copied at once, so start runs a minute
# apart.
LONG := $(BUILD)/loop_long/$(CORNER)

define LONG_HEADER
	@mkdir -p $(LONG)/$(1)/spice
	@echo "stage $$(date +%T): corner header from signoff sim ref_buffer at $(CORNER)"
	signoff sim $(CONFIG) ref_buffer --corner $(CORNER) > $(LONG)/$(1)/corner.log 2>&1
	cp $(BUILD)/signoff/kitdcsynth.sim.ref_buffer/spec/ref_buffer/$(CORNER)/run.sp $(LONG)/$(1)/corner.sp
	cp $(BUILD)/signoff/kitdcsynth.sim.ref_buffer/spice/.spiceinit $(LONG)/$(1)/spice/
endef

loop-long:
	$(MAKE) loop-long-settle CORNER=$(CORNER)
	$(MAKE) loop-long-ripple CORNER=$(CORNER)

loop-long-settle: build
	$(call LONG_HEADER,settle)
	SPICE_USERINIT_DIR=$(CURDIR)/$(LONG)/settle/spice bash -o pipefail -c \
	  '$(PYTHON) -m model.loop_long --stage settle --deck $(LONG)/settle/corner.sp --folder $(LONG)/settle \
	   2>&1 | tee $(LONG)/settle/long.log'

LOCK_FINE ?= $(shell sed -n 's/^lock_fine_code = //p' $(LONG)/settle/long.log 2>/dev/null)

loop-long-ripple: build
	@test -n "$(LOCK_FINE)" || { echo "make loop-long-ripple: no lock code: run make loop-long-settle CORNER=$(CORNER) first, or give LOCK_FINE" >&2; exit 2; }
	$(call LONG_HEADER,ripple)
	SPICE_USERINIT_DIR=$(CURDIR)/$(LONG)/ripple/spice bash -o pipefail -c \
	  '$(PYTHON) -m model.loop_long --stage ripple --lock-fine $(LOCK_FINE) --deck $(LONG)/ripple/corner.sp \
	   --folder $(LONG)/ripple 2>&1 | tee $(LONG)/ripple/long.log'

# Both simulate the extracted DCO, so they draw and extract it first
dco: gds
	signoff sim $(CONFIG) dco_tuning --corner $(CORNER)

dco_step: gds
	signoff sim $(CONFIG) dco_step --corner $(CORNER)

tdc:
	signoff sim $(CONFIG) tdc_transfer --corner $(CORNER) --samples 0

# Code-density ramp at 50 MHz against the timing method, outside CI (about
# 1.2 hours of CPU). signoff sim runs no single sample, so the deck gets the
# header that signoff writes for tt sample 1 and runs in plain ngspice.
RAMP   := $(BUILD)/tdc_ramp
MODELS  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

tdc-ramp:
	@test -n "$(PDK_ROOT)" || { echo 'make tdc-ramp: PDK_ROOT is not set' >&2; exit 1; }
	rm -rf $(RAMP) && mkdir -p $(RAMP)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(RAMP)/
	{ echo "* tdc_ramp at tt, 1.2 V, 25 C, mismatch sample 1"; \
	  for lib in "cornerMOSlv.lib mos_tt_mismatch" "cornerMOShv.lib mos_tt_mismatch" \
	             "cornerRES.lib res_typ_mismatch" "cornerCAP.lib cap_typ_mismatch" \
	             "cornerHBT.lib hbt_typ_mismatch" "cornerDIO.lib dio_tt"; do echo ".lib $(MODELS)/$$lib"; done; \
	  echo ".include $(MODELS)/sg13g2_bondpad.lib"; \
	  echo ".option seed=1"; echo ".temp 25"; echo ".param vdd=1.2"; \
	  echo '.include "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"'; \
	  echo ".include $(CURDIR)/cells/tdc.spice"; \
	  tail -n +2 benches/tdc_ramp.spice; } > $(RAMP)/run.sp
	cd $(RAMP) && PDK=ihp-sg13g2 ROOT=$(CURDIR) ngspice -b run.sp > run.log 2>&1
	@! grep -i -E '^\s*(error|fatal)|timestep too small' $(RAMP)/run.log
	cd $(RAMP) && { SIGNOFF_DIR=. $(PYTHON) $(CURDIR)/benches/tdc_ramp.py > ramp.log; status=$$?; cat ramp.log; exit $$status; }

# Integer-boundary tones of the logic bench's loop model at the tt and slow
# fits, FCW 18 + k LSB, outside CI (about 2.5 minutes of CPU, under a
# minute on four cores)
integer-spurs: packages
	$(PYTHON) tb/integer_spurs.py --jobs 4

# DCO drift at held codes over temperature for the logic bench's drift
# cases, written to tb/front_end_drift.svh, outside CI (about 2 hours of
# CPU, 17 minutes on seven workers). Each corner's process and passives come
# from the deck that signoff sim writes for it.
DRIFT      := $(BUILD)/drift
DRIFT_JOBS ?= 7

drift-fits: gds
	rm -rf $(DRIFT) && mkdir -p $(DRIFT)
	for corner in tt slow fast; do \
	  signoff sim $(CONFIG) ref_buffer --corner $$corner > $(DRIFT)/$$corner.log 2>&1 || exit 1; \
	  cp $(BUILD)/signoff/kitdcsynth.sim.ref_buffer/spec/ref_buffer/$$corner/run.sp $(DRIFT)/$$corner.sp || exit 1; \
	done
	$(PYTHON) tb/front_end_drift.py --deck $(DRIFT)/tt.sp --deck $(DRIFT)/slow.sp --deck $(DRIFT)/fast.sp \
	  --jobs $(DRIFT_JOBS)

# Draws the DCO, checks and extracts it, then reruns the loop on it
layout: build gds
	signoff run signoff/dco.toml --only drc,lvs,pex
	signoff sim $(CONFIG) loop --corner $(CORNER)

budget datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

# ----------------------------------------------------------------------------
# Results tables of the README and datasheet
# ----------------------------------------------------------------------------

results:
	@test -n "$(RUN)" || { echo 'make results: name the run, as in RUN="the CI run of commit 1a2b3c4"' >&2; exit 1; }
	$(PYTHON) doc/results.py $(REPORT) --run "$(RUN)" --update README.md doc/datasheet.rst

# ----------------------------------------------------------------------------
# Sign-off, every configuration
# ----------------------------------------------------------------------------

signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
