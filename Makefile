# allcorner_ccs: characterise, merge, check

SHELL := /bin/bash
TCLSH ?= tclsh
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR ?= /tmp

# CI sample
CORNER ?= tt
CRITERION ?= pushout
CELLS ?= DFFHQNx1_ASAP7_75t_R
SAMPLE_CORNERS = tt ss_droop_hot
CORNERS ?= $(SAMPLE_CORNERS)

# CACHED=1 rebuilds fragments from the result cache alone, and a run
# missing from it fails the build
CACHED ?=
CHAR_FLAGS = $(if $(CACHED),-cached)

LIB = build/lib/$(CORNER)/allcorner_ccs_$(CORNER).lib
SAMPLE_LIBS = $(foreach corner,$(SAMPLE_CORNERS),build/lib/$(corner)/allcorner_ccs_$(corner).lib)

# The run that the gate's reports name
RUN ?= $(shell if git rev-parse --short HEAD >/dev/null 2>&1; then echo "at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; else echo "outside a git checkout"; fi)

.PHONY: lib frag sample unseen receiver-check setup-check hold-check path-check check sta synth signoff test ci bench release cached-release clean clean-cache

lib: frag
	$(TCLSH) bin/allcorner merge $(CORNER) $(CELLS) -run "make lib $(RUN)"

frag:
	@for cell in $(CELLS); do \
	    $(TCLSH) bin/allcorner char $$cell $(CORNER) -j $(JOBS) -criterion $(CRITERION) $(CHAR_FLAGS) || exit 1; \
	done

sample:
	@for corner in $(SAMPLE_CORNERS); do \
	    $(MAKE) --no-print-directory lib CORNER=$$corner || exit 1; \
	done

# The unseen-point gates against each sample corner's merged library: C1
# and C2 of every input pin at the unseen slews of tests/cases/unseen.tcl,
# the CCS playback of its nets, the timed paths of tests/cases/paths.tcl,
# and setup and hold at its slew pairs where the corner has them; then the
# four-way tables of the paths into a copy of reports/rc-comparison.md
unseen:
	@failed=""; for corner in $(SAMPLE_CORNERS); do \
	    $(TCLSH) bin/allcorner unseen $$corner $(CELLS) -j $(JOBS) -criterion $(CRITERION) -run "make unseen $(RUN)" || failed="$$failed $$corner"; \
	done; \
	cp reports/rc-comparison.md build/unseen/rc-comparison.md && \
	$(TCLSH) bin/allcorner rc-comparison $(foreach corner,$(SAMPLE_CORNERS),$(foreach cell,$(CELLS),build/unseen/path.$(cell).$(corner).tcl)) \
	    -report build/unseen/rc-comparison.md || failed="$$failed rc-comparison"; \
	[ -z "$$failed" ] || { echo "unseen-point gates failed at:$$failed"; exit 1; }

# One pin's receiver tables rebuilt alone and judged by the gate (the own
# check of the receiver_swap fault)
receiver-check:
	$(TCLSH) bin/allcorner receiver DFFHQNx1_ASAP7_75t_R tt CLK -j $(JOBS) -run "make receiver-check $(RUN)"

# One constraint grid point rebuilt alone into the built tt library and the
# gate's sweep at the unseen pair next to it (the own checks of the
# bisection_keeps_fail and pushout_wrong_edge faults)
setup-check:
	$(TCLSH) bin/allcorner constraint DFFHQNx1_ASAP7_75t_R tt D setup_rising rise_constraint -j $(JOBS) -criterion $(CRITERION) -run "make setup-check $(RUN)"

# The path gate alone on the built tt library (the own check of the
# spef_ohm fault)
path-check:
	$(TCLSH) bin/allcorner path DFFHQNx1_ASAP7_75t_R tt -j $(JOBS) -run "make path-check $(RUN)"

hold-check:
	$(TCLSH) bin/allcorner constraint DFFHQNx1_ASAP7_75t_R tt D hold_rising fall_constraint -j $(JOBS) -criterion $(CRITERION) -run "make hold-check $(RUN)"

check:
	$(TCLSH) tests/all.tcl

# The CLK to QN arc and the constraints, then the timed path cases and
# their SDF. Both scripts run, and either one failing fails the step.
sta:
	@status=0; \
	$(TCLSH) sta/check.tcl $(SAMPLE_LIBS) || status=1; \
	$(TCLSH) sta/read_all.tcl $(SAMPLE_LIBS) || status=1; \
	exit $$status

synth:
	$(TCLSH) synth/check.tcl $(SAMPLE_LIBS)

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

release:
	@for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory lib CORNER=$$corner || exit 1; \
	done

# The sample corners released again from the cache of a build, with no
# simulation allowed
cached-release:
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory release CORNERS="$(SAMPLE_CORNERS)" CACHED=1 || exit 1; \
	echo "cached release of $(SAMPLE_CORNERS): $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
