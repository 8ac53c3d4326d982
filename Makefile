# ============================================================================
# Makefile      Build, test and bench targets of kitdcsynth
# ============================================================================

CORNER   ?= tt
# Process names stand for the corners that carry them
SIGNOFF_CORNER = $(patsubst ff,fast,$(patsubst ss,slow,$(CORNER)))
PYTHON   ?= python3
CONFIG   := signoff/kitdcsynth.toml
BUILD    := build

.PHONY: all build packages osdi cosim sizing test loop dco dco_step tdc model budget layout datasheet signoff clean

all: build

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------

build: packages osdi cosim

packages: $(BUILD)/python-packages.stamp

$(BUILD)/python-packages.stamp:
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q numpy scipy matplotlib pytest
	@touch $@

osdi: $(BUILD)/dco.osdi

$(BUILD)/dco.osdi: model/dco.va
	@mkdir -p $(BUILD)
	openvaf $< -o $@

cosim: $(BUILD)/pll_cosim_release64.so $(BUILD)/pll_cosim_release2.so

$(BUILD)/pll_cosim_release%.so: rtl/*.sv model/pll_cosim.sv model/cosim.py
	@mkdir -p $(BUILD)
	$(PYTHON) -m model.cosim --release $* --out $(BUILD)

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

loop: build
	signoff sim $(CONFIG) loop --corner $(SIGNOFF_CORNER)

model: build
	signoff sim $(CONFIG) model --corner $(SIGNOFF_CORNER)

dco:
	signoff sim $(CONFIG) dco_tuning --corner $(CORNER)

dco_step:
	signoff sim $(CONFIG) dco_step --corner $(CORNER)

tdc:
	signoff sim $(CONFIG) tdc_transfer --corner $(CORNER)

budget layout datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1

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
