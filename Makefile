# allcorner_ccs: characterise, merge, check

SHELL := /bin/bash
TCLSH ?= tclsh
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR ?= /tmp

CORNER ?= tt
CRITERION ?= pushout
CELLS ?= DFFHQNx1_ASAP7_75t_R
CORNERS ?= tt

# CI sample: the cells built at each corner and what the sample leaves out
# of a cell there (setup_hold, PIN/TYPE or PIN/TYPE/TABLE items), with the
# reasons in signoff/allcorner.toml. A release builds every cell whole.
SAMPLE_CORNERS = tt ss_droop_hot
SAMPLE_CELLS = DFFHQNx1_ASAP7_75t_R DFFLQNx2_ASAP7_75t_R
LEAVE_OUT_tt_DFFLQNx2_ASAP7_75t_R = D/setup_falling/fall_constraint D/hold_falling/rise_constraint
LEAVE_OUT_ss_droop_hot_DFFHQNx1_ASAP7_75t_R = setup_hold
LEAVE_OUT_ss_droop_hot_DFFLQNx2_ASAP7_75t_R = setup_hold

# The cell whose tables the planted faults' own checks rebuild, the cell of
# the timed paths (tests/cases/paths.tcl) and the falling-edge flop that
# Yosys maps a negative-edge counter onto
FAULT_CELL = DFFHQNx1_ASAP7_75t_R
PATH_CELL = DFFHQNx1_ASAP7_75t_R
NEGEDGE_CELL = DFFLQNx2_ASAP7_75t_R

# CACHED=1 rebuilds fragments from the result cache alone, and a run
# missing from it fails the build
CACHED ?=
CHAR_FLAGS = $(if $(CACHED),-cached)

SAMPLE_LIBS = $(foreach corner,$(SAMPLE_CORNERS),build/lib/$(corner)/allcorner_ccs_$(corner).lib)

# The run that the gate's reports name
RUN ?= $(shell if git rev-parse --short HEAD >/dev/null 2>&1; then echo "at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; else echo "outside a git checkout"; fi)

.PHONY: lib frag sample unseen receiver-check setup-check hold-check path-check check sta synth signoff test ci bench release release-gates cached-release clean clean-cache

lib: frag
	$(TCLSH) bin/allcorner merge $(CORNER) $(CELLS) -run "make lib $(RUN)"

frag:
	@for cell in $(CELLS); do \
	    $(TCLSH) bin/allcorner char $$cell $(CORNER) -j $(JOBS) -criterion $(CRITERION) $(CHAR_FLAGS) -run "make lib $(RUN)" || exit 1; \
	done

# Each sample corner's cells, less the sample's leave-outs, then their merge
sample:
	@$(foreach corner,$(SAMPLE_CORNERS),$(foreach cell,$(SAMPLE_CELLS),\
	    $(TCLSH) bin/allcorner char $(cell) $(corner) -j $(JOBS) -criterion $(CRITERION) $(CHAR_FLAGS) \
	        -leave-out "$(LEAVE_OUT_$(corner)_$(cell))" -run "make sample $(RUN)" && ) \
	    $(TCLSH) bin/allcorner merge $(corner) $(SAMPLE_CELLS) -run "make sample $(RUN)" && ) true

# The unseen-point gates against each sample corner's merged library: C1
# and C2 of every input pin at the unseen slews of tests/cases/unseen.tcl,
# the CCS playback of its nets, the timed paths of tests/cases/paths.tcl,
# and setup and hold at its slew pairs where the corner has them; then the
# four-way tables of the paths into a copy of reports/rc-comparison.md
unseen:
	@failed=""; for corner in $(SAMPLE_CORNERS); do \
	    $(TCLSH) bin/allcorner unseen $$corner $(SAMPLE_CELLS) -j $(JOBS) -criterion $(CRITERION) -run "make unseen $(RUN)" || failed="$$failed $$corner"; \
	done; \
	cp reports/rc-comparison.md build/unseen/rc-comparison.md && \
	$(TCLSH) bin/allcorner rc-comparison $(foreach corner,$(SAMPLE_CORNERS),build/unseen/path.$(PATH_CELL).$(corner).tcl) \
	    -report build/unseen/rc-comparison.md || failed="$$failed rc-comparison"; \
	[ -z "$$failed" ] || { echo "unseen-point gates failed at:$$failed"; exit 1; }

# One pin's receiver tables rebuilt alone and judged by the gate (the own
# check of the receiver_swap fault)
receiver-check:
	$(TCLSH) bin/allcorner receiver $(FAULT_CELL) tt CLK -j $(JOBS) -run "make receiver-check $(RUN)"

# One constraint grid point rebuilt alone into the built tt library and the
# gate's sweep at the unseen pair next to it (the own checks of the
# bisection_keeps_fail and pushout_wrong_edge faults)
setup-check:
	$(TCLSH) bin/allcorner constraint $(FAULT_CELL) tt D setup_rising rise_constraint -j $(JOBS) -criterion $(CRITERION) -run "make setup-check $(RUN)"

# The path gate alone on the built tt library (the own check of the
# spef_ohm fault)
path-check:
	$(TCLSH) bin/allcorner path $(FAULT_CELL) tt -j $(JOBS) -run "make path-check $(RUN)"

hold-check:
	$(TCLSH) bin/allcorner constraint $(FAULT_CELL) tt D hold_rising fall_constraint -j $(JOBS) -criterion $(CRITERION) -run "make hold-check $(RUN)"

check:
	$(TCLSH) tests/all.tcl

# The CLK to QN arc and the constraints, then the timed path cases and
# their SDF. Both scripts run, and either one failing fails the step.
sta:
	@status=0; \
	$(TCLSH) sta/check.tcl -cells "$(SAMPLE_CELLS)" $(SAMPLE_LIBS) || status=1; \
	$(TCLSH) sta/read_all.tcl -cell $(PATH_CELL) $(SAMPLE_LIBS) || status=1; \
	exit $$status

synth:
	$(TCLSH) synth/check.tcl -flop $(PATH_CELL) -negedge $(NEGEDGE_CELL) $(SAMPLE_LIBS)

signoff:
	signoff run signoff/allcorner.toml

clean-cache:
	rm -rf build/cache build/run build/frag build/lib build/stats build/signoff build/unseen build/receiver build/constraint build/paths build/sta

# The whole CI sequence: every step runs, and the first failure fails it
STEPS = check sample cached-release unseen sta synth signoff

test:
	@start=$$(date +%s); failed=""; passed=0; \
	$(MAKE) --no-print-directory clean-cache; \
	for step in $(STEPS); do \
	    echo "== $$step"; \
	    if $(MAKE) --no-print-directory $$step; then passed=$$((passed + 1)); else failed="$$failed $$step"; fi; \
	done; \
	echo "== run cost"; $(TCLSH) bin/allcorner bench || failed="$$failed bench"; \
	echo "== signoff/pending: the figures not met yet"; \
	grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; \
	echo "== elapsed $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	[ -z "$$failed" ] || echo "failed steps:$$failed"; \
	echo "steps: $$passed passed, $$(echo $$failed | wc -w) failed"; \
	[ -z "$$failed" ]

ci: test

bench: clean-cache sample
	$(TCLSH) bin/allcorner bench

# A release: every listed cell built whole at each corner and merged, the
# unseen-point gates on all of them, then signoff on the release
# configuration, which names every cell built; the report goes to
# build/release/
release:
	@for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory lib CORNER=$$corner || exit 1; \
	done
	@$(MAKE) --no-print-directory release-gates

release-gates:
	@failed=""; for corner in $(CORNERS); do \
	    $(TCLSH) bin/allcorner unseen $$corner $(CELLS) -j $(JOBS) -criterion $(CRITERION) -run "make release $(RUN)" || failed="$$failed $$corner"; \
	done; \
	signoff run signoff/release.toml > build/release-signoff.log 2>&1; status=$$?; tail -n 30 build/release-signoff.log; \
	[ $$status -eq 0 ] || failed="$$failed signoff"; \
	mkdir -p build/release; \
	for corner in $(CORNERS); do \
	    $(TCLSH) bin/allcorner release-report $$corner $(CELLS) -run "make release $(RUN)" -report build/release/release-$$corner.md || failed="$$failed report-$$corner"; \
	done; \
	[ -z "$$failed" ] || { echo "release failed at:$$failed"; exit 1; }

# The sample rebuilt from the cache of a build, with no simulation allowed
cached-release:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory sample CACHED=1 || exit 1; \
	echo "cached release of $(SAMPLE_CORNERS): $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
