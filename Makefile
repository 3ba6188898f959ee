# Pifan flow: make runs the main job, make test runs every test and proof of the CI sample

BUILD ?= build
CONFIG ?= configs/ci.toml
# The same sample at the other corners, each at its own kit supply
CORNER_CONFIGS ?= configs/ci_ss.toml configs/ci_ff.toml
# Every flavour's device tables at tt are swept and proved, whatever the sample characterises,
# and at the other corners those of the flavours that their configurations name
TABLES_CONFIG ?= configs/release.toml
JOBS ?= $(shell nproc)
CMAKE_DIR := $(BUILD)/cmake
PIFAN := $(CMAKE_DIR)/bin/pifan

# Each configuration's corner names the reports that its runs write (misses.ss.txt)
corner_of = $(shell sed -n 's/^corner *= *"\([a-z]*\)".*/\1/p' $(1))
CORNERS := $(foreach config,$(CONFIG) $(CORNER_CONFIGS),$(call corner_of,$(config)))
# The model steps' lists of misses keep their tt names (fit_misses.txt, fit_misses.ss.txt)
model_misses = $(foreach corner,$(CORNERS),$(foreach list,$(1),$(BUILD)/reports/$(list)$(if $(filter tt,$(corner)),,.$(corner)).txt))

# Run one pifan command on each configuration in turn; every one runs, and the step fails
# at the end if any of them failed
define each_config
@status=0; for config in $(1); do \
  echo "$(PIFAN) $(2) --config $$config"; $(PIFAN) $(2) --config $$config || status=1; done; exit $$status
endef

# The compiler cache lives in the build folder and keys on paths below this folder, so
# a copy of the project (as signoff makes for each planted fault) rebuilds only what changed
export CCACHE_DIR := $(CURDIR)/$(BUILD)/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
TESTS := common kit netlist spice device solver measure characterize liberty fit prove mis sizer example report
# Catch2 draws a new seed on every run unless it is given one
TEST_SEED := 20261220

.PHONY: all setup configure build pifan tables functions liberty grids prove sta unit script-tests integration test pending signoff \
        release fault-lib prove-devices bench first-order effort mis clean

# Main job: sweep, characterise, write the Liberty and its report
all: liberty
	@echo "make: Liberty in $(BUILD)/liberty, reports in $(BUILD)/reports"

setup:
	@bash scripts/setup.sh

# A CMake tree copied from another folder names the old paths, so it is made again
configure: setup
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	   ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt; then \
	  echo "build: $(CMAKE_DIR) was configured elsewhere, configuring again"; rm -rf $(CMAKE_DIR); fi
	@cmake -S . -B $(CMAKE_DIR) -G Ninja -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > /dev/null

build: configure
	@cmake --build $(CMAKE_DIR) -j $(JOBS)

# The command alone, for the planted-fault builds; its sources name no folder, so a
# copy of the project finds every object in the compiler cache
pifan: configure
	@cmake --build $(CMAKE_DIR) --target pifan -j $(JOBS)
	@ccache --show-stats | grep -E "^ +(Hits|Misses):" | head -2

tables: build
	$(call each_config,$(CONFIG) $(CORNER_CONFIGS),check-names)
	$(call each_config,$(TABLES_CONFIG) $(CORNER_CONFIGS),sweep --jobs $(JOBS))

functions: tables
	$(call each_config,$(CONFIG) $(CORNER_CONFIGS),check-functions --jobs $(JOBS))

# SUPPLIES, when set, takes the place of the supplies of CONFIG (for example 0.70); the
# other corners keep their own
SUPPLIES ?=
SUPPLY_OPTION := $(if $(SUPPLIES),--supplies $(SUPPLIES))

liberty: functions
	$(PIFAN) characterize --config $(CONFIG) --jobs $(JOBS) $(SUPPLY_OPTION)
	$(call each_config,$(CORNER_CONFIGS),characterize --jobs $(JOBS))

# Refine the grids of configs/grids (outside CI; commit the result)
grids: functions
	$(PIFAN) grids --config $(CONFIG) --jobs $(JOBS)

# Each corner's device tables are proved at that corner's temperature
prove: liberty
	$(call each_config,$(TABLES_CONFIG) $(CORNER_CONFIGS),prove devices --jobs $(JOBS))
	$(PIFAN) prove power --config $(CONFIG) --jobs $(JOBS) $(SUPPLY_OPTION)
	$(call each_config,$(CORNER_CONFIGS),prove power --jobs $(JOBS))
	$(PIFAN) prove paths --config $(CONFIG) --jobs $(JOBS) $(SUPPLY_OPTION)
	$(call each_config,$(CORNER_CONFIGS),prove paths --jobs $(JOBS))

# First-order model and chain model of the reference inverter, the sized chains and the
# sized design on kit cells, their proofs and their reports. The chain into 1024 inputs
# is snapped with stages split into parallel cells, and its proof fails without them. The
# other corners fit and prove their own models in the flavours of their configurations,
# and time the chains sized at tt.
first-order: effort liberty
	$(PIFAN) fit --jobs $(JOBS)
	$(PIFAN) size
	$(PIFAN) prove solver --jobs $(JOBS)
	$(PIFAN) prove fit --jobs $(JOBS)
	$(PIFAN) prove chain --jobs $(JOBS)
	$(call each_config,$(CORNER_CONFIGS),fit --jobs $(JOBS))
	$(call each_config,$(CORNER_CONFIGS),prove solver --jobs $(JOBS))
	$(call each_config,$(CORNER_CONFIGS),prove fit --jobs $(JOBS))
	$(call each_config,$(CORNER_CONFIGS),prove chain --jobs $(JOBS))
	$(PIFAN) prove snapped --config $(CONFIG)
	$(PIFAN) size --problem configs/sizer_1024.toml
	$(PIFAN) prove snapped --config $(CONFIG) --problem configs/sizer_1024.toml \
	    --designs $(BUILD)/sizer/chain_1024.json --mode least_delay
	$(PIFAN) report first-order --corners $(CORNERS)
	$(PIFAN) report sizer --corners $(CORNERS)

# Logical effort of the cells of configs/logical_effort.toml at every corner, its proof and
# its report
effort: functions
	$(PIFAN) effort --jobs $(JOBS)
	$(PIFAN) prove effort --jobs $(JOBS)
	$(call each_config,$(CORNER_CONFIGS),effort --jobs $(JOBS))
	$(call each_config,$(CORNER_CONFIGS),prove effort --jobs $(JOBS))
	$(PIFAN) report effort --corners $(CORNERS)

# Multiple-input switching of NAND2xp33_R on the CI sample's library: sweep and fit, its
# proof and its report. A set that the sweep leaves out is listed in mis_misses.txt for the
# pending check, a proof that misses fails, and the report still runs before the target
# fails. `make release` runs every cell and flavour.
MIS_OPTIONS ?= --cells NAND2xp33 --flavours R
mis: liberty
	@status=0; \
	$(PIFAN) mis $(MIS_OPTIONS) --jobs $(JOBS) || status=$$?; \
	$(PIFAN) prove mis $(MIS_OPTIONS) --jobs $(JOBS) || status=$$?; \
	$(PIFAN) report mis $(MIS_OPTIONS) || status=$$?; \
	exit $$status

# Every written Liberty keeps the kit header's thresholds and derate; OpenSTA and Yosys read
# it, and Yosys maps a small design
sta: liberty
	$(PIFAN) check-thresholds --build $(BUILD)
	bash sta/check_readers.sh $(BUILD)

# Tests without the kit, then with the kit, then on the device tables
unit: build
	@for test in $(TESTS); do \
	  if [ -x $(CMAKE_DIR)/bin/test_$$test ]; then \
	    echo "unit: test_$$test"; \
	    $(CMAKE_DIR)/bin/test_$$test "~[kit]~[tables]" --allow-running-no-tests --rng-seed $(TEST_SEED) || exit 1; fi; done

integration: tables
	@for test in $(TESTS); do \
	  if [ -x $(CMAKE_DIR)/bin/test_$$test ]; then \
	    echo "integration: test_$$test"; \
	    PIFAN_TABLES=$(BUILD)/tables $(CMAKE_DIR)/bin/test_$$test "[kit],[tables]" --allow-running-no-tests --rng-seed $(TEST_SEED) || exit 1; \
	  fi; done

# Every cell, fit, arc or input set left out at every corner must stand in signoff/pending
pending: liberty prove first-order effort mis
	$(PIFAN) check-pending --pending signoff/pending \
	    --misses $(foreach corner,$(CORNERS),$(BUILD)/reports/misses.$(corner).txt $(BUILD)/reports/path_misses.$(corner).txt) \
	    $(call model_misses,fit_misses effort_misses chain_misses) $(BUILD)/reports/mis_misses.txt
	@echo "pending: signoff/pending holds:"; cat signoff/pending

# Shell tests of the readers' pin capacitance check and of the release script
script-tests: build
	@for test in tests/scripts/test_*.sh; do \
	  echo "script-tests: $$test"; \
	  PIFAN=$(abspath $(PIFAN)) bash $$test || exit 1; done

test: unit script-tests integration liberty prove first-order effort mis sta pending
	@echo "make test: every test and proof passed"

# The CI sample's sign-off at tt, then at ss and ff
signoff: liberty
	signoff run signoff/pifan_ci.toml
	signoff run signoff/pifan_ci_corners.toml

# The whole release: every cell and flavour of configs/release.toml and of the ss and ff
# release configurations, signed off, with the run's error histograms in
# build/reports/histograms. `make release SUPPLIES=0.70` builds the tt libraries at 0.70 V
# alone, beside those of ss and ff. scripts/release.sh runs every step even after one
# fails, rewrites the reasons of the listed misses in signoff/pending, and fails at the end.
# A release is cut by `signoff run signoff/pifan.toml --release` once signoff/pending is empty.
RELEASE_CORNER_CONFIGS := configs/release_ss.toml configs/release_ff.toml
release:
	$(MAKE) functions CONFIG=configs/release.toml CORNER_CONFIGS="$(RELEASE_CORNER_CONFIGS)"
	PIFAN=$(PIFAN) BUILD=$(BUILD) JOBS=$(JOBS) SUPPLIES="$(SUPPLIES)" TABLES_CONFIG=$(TABLES_CONFIG) \
	    CONFIG=configs/release.toml CORNER_CONFIGS="$(RELEASE_CORNER_CONFIGS)" bash scripts/release.sh

# Planted-fault builds: recompile, then INVx1 alone on its committed grid, in the flavours that
# signoff/pifan_ci.toml judges at tt
FAULT_FLAVOURS ?= L SL
fault-lib: pifan
	$(PIFAN) characterize --config $(CONFIG) --cells INVx1 --flavours $(FAULT_FLAVOURS) --jobs $(JOBS)

prove-devices: pifan
	$(PIFAN) prove devices --config $(CONFIG) --jobs $(JOBS)

bench: tables
	$(PIFAN) bench --config $(CONFIG)

clean:
	rm -rf $(BUILD)
