ABMIS := bin/abmis
CORNERS := tt_025C_1v80 tt_025C_0v90 tt_025C_0v60
CELLS := sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__buf_8
CI_CELL := sky130_fd_sc_hd__einvp_1
KIT_CORNERS := tt_025C_1v80
# A machine without Tcl yet gets one job, and bin/setup then says what to
# install before any stage starts.
JOBS := $(shell $(ABMIS) jobs 2>/dev/null)
MAKEFLAGS += -j$(or $(JOBS),1) --output-sync=target
SOURCES := bin/abmis $(wildcard lib/*.tcl lib/*/*.tcl decks/*.sp config/*.tcl)
BUDGET_STAGES := threshold truth methoda methodb axes closing nldm response direct paths mapping points
POINTS := tests/cases/points.tcl

export ABMIS_RUN ?= make $(MAKECMDGOALS) on $(shell date -u +%Y-%m-%d)

.PHONY: all setup setup-test setup-signoff build library mismatch mapping paths ci sample test signoff budget reports clean
.SECONDARY:
.DELETE_ON_ERROR:
all: setup
	$(MAKE) build

build: library mismatch
	$(MAKE) mapping paths

# SET-UP

# Each top target brings in the Debian and Python packages it needs and
# stops on a missing tool before any stage starts. A second run prints
# nothing.
setup:
	@bin/setup main

setup-test:
	@bin/setup test

setup-signoff:
	@bin/setup signoff

# THRESHOLDS

build/threshold/supplies.tcl: $(SOURCES)
	$(ABMIS) threshold

# DEVICE MISMATCH

build/truth/sigmas.tcl: $(SOURCES)
	$(ABMIS) truth

# The pair sessions and their analysis; the result is written only when
# method A meets the truth bench at every size.
build/methoda/result.tcl: build/truth/sigmas.tcl
	$(ABMIS) pairs
	$(ABMIS) methoda

# Method B's sessions and analysis; its comparison with method A needs
# method A's result.
build/methodb/result.tcl: build/methoda/result.tcl
	$(ABMIS) structures
	$(ABMIS) methodb

mismatch: build/methodb/result.tcl

# TABLES AND LIBERTY

corner_of = $(patsubst %/,%,$(dir $(1)))

build/axes/%.tcl: build/threshold/supplies.tcl
	$(ABMIS) axes $(notdir $*) $(call corner_of,$*)

# A corner's opening and closing slews read the axes of every cell of the
# corner, and every cell's tables reach both. Its max_transition scales the
# kit's by the fanout-of-four transition of the reference cell that
# config/nldm.tcl names, against that cell's at the kit's corner.
LIMIT_AXES := build/axes/tt_025C_1v80/sky130_fd_sc_hd__nand3_1.tcl
define corner_closing
build/closing/$(1).tcl: $(foreach cell,$(CELLS),build/axes/$(1)/$(cell).tcl) $(LIMIT_AXES)
	$(ABMIS) closing $(1) $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_closing,$(corner))))

.SECONDEXPANSION:
build/nldm/%.tcl: build/axes/%.tcl build/closing/$$(call corner_of,$$*).tcl
	$(ABMIS) nldm $(notdir $*) $(call corner_of,$*)

# DELAY SIGMA

# The cells and corners whose sigma tables are built, as config/sigma.tcl
# names them. The direct Monte Carlo needs only the NLDM axes, so it runs
# beside the response curves.
SIGMA_CORNERS := tt_025C_0v90
SIGMA_CELLS := sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__nand3_1
sigma_result = $(if $(and $(filter $(call corner_of,$(1)),$(SIGMA_CORNERS)),$(filter $(notdir $(1)),$(SIGMA_CELLS))),build/sigma/$(1).tcl)

build/response/%.tcl: build/nldm/%.tcl build/methoda/result.tcl
	$(ABMIS) response $(notdir $*) $(call corner_of,$*)

build/direct/%.tcl: build/nldm/%.tcl
	$(ABMIS) direct $(notdir $*) $(call corner_of,$*)

build/sigma/%.tcl: build/response/%.tcl build/direct/%.tcl build/truth/sigmas.tcl
	$(ABMIS) sigma $(notdir $*) $(call corner_of,$*)

build/liberty/%.lib: build/nldm/%.tcl $$(call sigma_result,$$*)
	$(ABMIS) liberty $(notdir $*) $(call corner_of,$*)

# The merged library is built under build/, which a fresh clone lacks, and
# its recipe then refreshes the committed copies under liberty/.
define corner_library
build/liberty/$(1)/abmis_$(1).lib: $(foreach cell,$(CELLS),build/liberty/$(1)/$(cell).lib)
	$(ABMIS) merge $(1) $(CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_library,$(corner))))

library: $(foreach corner,$(CORNERS),build/liberty/$(corner)/abmis_$(corner).lib)

# MAPPING AND TIMED PATHS

# Both read the committed library of their corner, which signoff reads too.
build/mapping/%.tcl: liberty/$$*/abmis_$$*.lib $(wildcard synth/*.v) $(SOURCES)
	$(ABMIS) mapping $*

# The chain decks read the corner's measured supply.
build/paths/%.tcl: liberty/$$*/abmis_$$*.lib build/threshold/supplies.tcl $(SOURCES)
	$(ABMIS) paths $*

mapping: $(foreach corner,$(CORNERS),build/mapping/$(corner).tcl)
paths: $(foreach corner,$(CORNERS),build/paths/$(corner).tcl)

# CI SAMPLE

ci: setup
	$(MAKE) sample

# The point check reads the committed libraries, and the axes of the cells
# its points name, which every corner's closing slew has built.
sample: build/methodb/result.tcl mapping paths $(foreach corner,$(CORNERS),build/liberty/$(corner)/$(CI_CELL).lib)
	$(foreach corner,$(CORNERS),$(ABMIS) disable $(corner) &&) true
	$(ABMIS) points $(POINTS)
	$(ABMIS) budget $(BUDGET_STAGES)

# REPORTS

reports: reports/three_state.md reports/method_a.md reports/method_b.md reports/findings.md reports/full_build.md reports/paths.md reports/sigma.md

# fa_1's response of one pin pair at one template point, from which the
# report projects its whole response
COST_RUN := build/response/tt_025C_0v90/sky130_fd_sc_hd__fa_1.A_COUT.point0.tcl
$(COST_RUN): build/nldm/tt_025C_0v90/sky130_fd_sc_hd__fa_1.tcl build/methoda/result.tcl
	$(ABMIS) response sky130_fd_sc_hd__fa_1 tt_025C_0v90 -pair 'A->COUT' -point 0

reports/sigma.md: $(foreach corner,$(SIGMA_CORNERS),$(foreach cell,$(SIGMA_CELLS),build/sigma/$(corner)/$(cell).tcl)) $(COST_RUN)
	{ $(ABMIS) report sigma "$(SIGMA_CORNERS)" "$(SIGMA_CELLS)"; echo; \
	  $(ABMIS) report cost tt_025C_0v90 sky130_fd_sc_hd__fa_1 'A->COUT' 0; } > $@

reports/paths.md: mapping paths
	$(ABMIS) report paths "$(CORNERS)" > $@

# The kit ships Liberty at tt_025C_1v80 only among our corners.
reports/full_build.md: library setup-signoff
	signoff run signoff/abmis.toml --only reference
	{ $(ABMIS) report full_build "$(CORNERS)" "$(CELLS)"; echo; $(ABMIS) report kit_tables "$(KIT_CORNERS)"; } > $@

reports/method_a.md: build/methoda/result.tcl
	$(ABMIS) report method_a > $@

reports/method_b.md: build/methodb/result.tcl
	$(ABMIS) report method_b > $@

reports/findings.md: build/methodb/result.tcl
	$(ABMIS) report findings > $@

reports/three_state.md: $(foreach corner,$(CORNERS),build/nldm/$(corner)/$(CI_CELL).tcl)
	{ echo "# Three-state disable entries"; echo; \
	  echo "Written by make reports/three_state.md from build/nldm/ of run '$(ABMIS_RUN)', the run that wrote liberty/."; \
	  echo "Each block is the output of bin/abmis disable for one corner."; echo; \
	  $(foreach corner,$(CORNERS),echo '```'; $(ABMIS) disable $(corner); echo '```'; echo;) } > $@

# CI_WALL is the wall time that .ci/run printed for the same build folder.
reports/budget.md: ci
	{ echo "# Core-minutes of the CI sample"; echo; \
	  echo "Written by make reports/budget.md, which runs make ci first, in run '$(ABMIS_RUN)'."; \
	  echo "The whole .ci/run took $(CI_WALL) on that machine, against a budget of 50 minutes on 2 cores and 20 minutes on 8."; \
	  echo "The einvp_1 rebuild at every built corner is the nldm row, against a budget of 10 core-minutes. The axes and closing rows give the slew axes of every cell, which the opening and closing slews read."; \
	  echo "The mapping and paths rows work on the committed libraries of every corner."; \
	  echo "Threshold, truth and method A together are held to 20 core-minutes, and method B to 12."; \
	  echo "einvp_1's response and direct rows at tt_025C_0v90 are held to 20 core-minutes together."; echo; \
	  $(ABMIS) budget $(BUDGET_STAGES); } > $@

# CHECKS

test: setup-test
	tclsh tests/all.tcl
	python3 -m pytest -q tests/scipy

signoff: setup-signoff
	signoff run signoff/abmis.toml

budget:
	$(ABMIS) budget $(BUDGET_STAGES)

clean:
	rm -rf build
