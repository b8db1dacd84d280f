# vuoct8 -- eight-phase LC LO on IHP SG13G2. `make help` lists the targets.
SHELL := /bin/bash
PY    := .venv/bin/python
NPROC := $(shell nproc 2>/dev/null || echo 2)
# ngspice runs side by side (one thread each): one a core, at most JOBS_MAX, the largest count
# measured (reports/jobs_throughput.json, docs/ci.md "Job count": ring transients a minute rose
# with every job up to eight); vuoct8/parallel.py holds the same cap
JOBS_MAX := 8
JOBS := $(shell n=$(NPROC); [ $$n -gt $(JOBS_MAX) ] && n=$(JOBS_MAX); echo $$n)
# one id for every report written by this invocation of make (and its sub-makes): the spec
# table says "this run" for them, "report <name>.json" for the committed ones (vuoct8/report.py)
# (expanded once, here: `:=`; a sub-make inherits it from the environment)
ifndef VUOCT8_RUN
VUOCT8_RUN := $(shell date -u +%Y%m%dT%H%M%SZ)-$(shell echo $$$$)
endif
export VUOCT8_RUN
# the shared documents (reference paper, customer's brief), found through their SHA256SUMS
SHARED ?= ../shared
.DEFAULT_GOAL := all

# Each block's own targets live in mk/<part>.mk. A fragment adds its CI measurements to
# CI_MEASURE and the checks that read the measurements (hand-over) to CI_AFTER. The planted
# faults are test files (tests/faults/), planted by the test runner tests/run_faults.py.
CI_MEASURE :=
CI_AFTER :=
-include $(sort $(wildcard mk/*.mk))

.PHONY: all help setup refs size tt tt-short spec unmet release inductor trend faults corners corners-short corners-startcheck mc mc-short pn area speed ci-osc test bench-compare jobs-throughput ci-2core clean

all: setup refs ## default: set up, size the core, simulate the ring at TT, print the spec table; results in build/main/ (the committed reports stay as they are)
	@VUOCT8_OUT=$(CURDIR)/build/main $(MAKE) --no-print-directory size tt area spec

help: ## list the targets
	@grep -hE '^[a-zA-Z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed 's/:.*## /\t/' | expand -t 14

setup: ## create .venv, install the Python packages, check the kit and tools
	@bash tools/setup.sh

refs: setup ## copy what ../shared/references/SHA256SUMS lists into docs/references and check every copy; find the brief the same way
	@$(PY) -m vuoct8.refs --shared $(SHARED)

size: setup ## size the unit core from eqs. (1)/(2)/(5) with measured parasitics
	@$(PY) -m vuoct8.design

inductor: setup ## L, Q and self-resonance of every inductor the design uses
	@$(PY) -m vuoct8.inductor --design

tt: setup ## size + four-core ring transient at TT (long form) -> build/main/tt.json (the committed reports/tt.json is the CI form's)
	@VUOCT8_OUT=$${VUOCT8_OUT:-$(CURDIR)/build/main} $(PY) -m vuoct8.tt

tt-short: setup ## the CI form of the TT transient
	@$(PY) -m vuoct8.tt --short

spec: setup ## judge every row in both columns, print the table and the unmet list -> reports/spec.json (exit 1 only on a judging error)
	@$(PY) -m vuoct8.spec

unmet: setup ## print the unmet list alone: every row and column not met, stale, not measured or not built
	@$(PY) -m vuoct8.spec --unmet

release: setup ## refuse (exit 1) while the unmet list holds a row
	@$(PY) -m vuoct8.spec --release

trend: setup ## phase error against M: transient beside the Adler model -> reports/
	@$(PY) -m vuoct8.trend --jobs $(JOBS)

faults: setup ## every planted fault of tests/faults/ on its own copy, judged by its check (tests/run_faults.py) -> reports/faults.json; exit 1 if one is not caught
	@$(PY) tests/run_faults.py --jobs $(JOBS)

corners: setup ## full corner set (MOS x passive x T x VDD), cheap start from the OP, with tuning -> reports/corners.*, tuning.png (REUSE=1: read back identical runs)
	@$(PY) -m vuoct8.charz corners --jobs $(JOBS) $(if $(REUSE),--reuse)

corners-points: setup ## the full set's 135 points, nominal code only (its runs; REUSE=1 reads them back): current per core, settled stress, IREF headroom -> reports/corners_points.json
	@$(PY) -m vuoct8.charz points --jobs $(JOBS) $(if $(REUSE),--reuse)

corners-startcheck: setup ## the full set's cheap start against the noisy start (CI + marginal corners) -> reports/corners_start_check.* (REUSE=1: read back identical runs)
	@$(PY) -m vuoct8.charz startcheck --jobs $(JOBS) $(if $(REUSE),--reuse)

corners-short: setup ## TT and the two extremes, with tuning curves -> reports/corners_short.*
	@$(PY) -m vuoct8.charz corners --short --jobs $(JOBS)

mc: setup ## 40 fixed-seed mismatch samples: phase error (TT) and start-up (slow, 125 C, 0.9 V)
	@$(PY) -m vuoct8.charz mc --samples 40 --jobs $(JOBS)

mc-startup: setup ## the 40 fixed-seed start-up samples alone (slow, 125 C, 0.9 V) -> reports/mc_startup.json
	@$(PY) -m vuoct8.charz mc --samples 40 --part startup --jobs $(JOBS)

mc-phase: setup ## the 40 fixed-seed phase-error samples alone (TT) -> reports/mc_phase.json
	@$(PY) -m vuoct8.charz mc --samples 40 --part phase --jobs $(JOBS)

mc-short: setup ## 8 fixed-seed samples of the same
	@$(PY) -m vuoct8.charz mc --samples 8 --jobs $(JOBS)

speed: setup ## seconds per corner run and per Monte Carlo sample -> reports/speed.json
	@$(PY) -m vuoct8.charz speed

pn: setup ## eq. (26) phase noise from the TT swing, an AC run of the tank and the op gm
	@$(PY) -m vuoct8.charz pn

area: setup ## area estimate from footprints (until the layout exists)
	@$(PY) -m vuoct8.charz area

ci-osc: setup refs ## CI short form of the oscillator: TT + both extremes with tuning, 8 MC samples, eq. 26, trend
	@start=$$(date +%s); \
	$(PY) -m vuoct8.charz corners --short --tt-json --jobs $(JOBS) && \
	$(PY) -m vuoct8.charz mc --samples 8 --jobs $(JOBS) && \
	$(PY) -m vuoct8.charz pn && $(PY) -m vuoct8.charz area && \
	$(PY) -m vuoct8.trend --jobs $(JOBS) && \
	$(PY) -m vuoct8.charz speed --ci-start $$start

# The CI command. The measurements first, then the planted faults (each judged against the
# measurements just made; a fault not caught stops CI), the hand-over checks, the unit tests,
# and last the spec table with the unmet list (which does not stop CI: `make release` does).
# The steps of CI_BESIDE run in the background beside the rest of CI_MEASURE, their output kept
# in build/ci_<step>.txt and printed when they end: the layout's build and checks leave a core
# idle much of their time, and so do the regulator's and the PLL's short forms (a one-channel
# lock, a two-job pump), so side by side they share two cores instead of idling one (docs/ci.md,
# "Since issue 38"). A step that fails stops CI once the ones beside it have ended.
# The unit tests run on JOBS workers (pytest-xdist, each test file whole on one worker): on two
# cores the two longest files (the main job's clone, the floorplan's ring run) then run side by
# side instead of one after the other (docs/ci.md, "Since issue 37").
CI_BESIDE := layout-ci
test: setup refs ## the CI command: every block's short form, all planted faults, hand-over checks, unit tests, then the spec table and the unmet list
	@start=$$(date +%s); mkdir -p build; \
	step() { s=$$(date +%s); echo "== $$1"; TIMEFORMAT="== $$1 cpu %U user %S sys"; \
	  time $(MAKE) --no-print-directory $$1 || return 1; \
	  echo "== $$1 done in $$(( $$(date +%s) - s )) s"; }; \
	step ci-osc || exit 1; \
	for t in $(CI_BESIDE); do rm -f build/ci_$$t.rc; \
	  { step $$t > build/ci_$$t.txt 2>&1; echo $$? > build/ci_$$t.rc; } & done; \
	ok=1; for t in $(filter-out $(CI_BESIDE),$(CI_MEASURE)); do step $$t || { ok=0; break; }; done; \
	wait; \
	for t in $(CI_BESIDE); do cat build/ci_$$t.txt; [ "$$(cat build/ci_$$t.rc 2>/dev/null)" = 0 ] || ok=0; done; \
	[ $$ok = 1 ] || exit 1; \
	for t in faults $(CI_AFTER); do step $$t || exit 1; done; \
	$(PY) -m vuoct8.spec > build/spec_table.txt || { cat build/spec_table.txt; exit 1; }; \
	s=$$(date +%s); TIMEFORMAT="== pytest cpu %U user %S sys"; \
	time { $(PY) -m pytest -q -n $(JOBS) --dist loadfile tests 2>&1 | tee build/pytest.txt; rc=$${PIPESTATUS[0]}; }; \
	echo "== pytest done in $$(( $$(date +%s) - s )) s"; \
	summary=$$(grep -E '[0-9]+ (passed|failed)' build/pytest.txt | tail -1); \
	passed=$$(echo "$$summary" | grep -oE '[0-9]+ passed' | grep -oE '[0-9]+'); \
	failed=$$(echo "$$summary" | grep -oE '[0-9]+ failed' | grep -oE '[0-9]+'); \
	echo "tests: $${passed:-0} passed, $${failed:-0} failed"; \
	echo "== make test: total $$(( $$(date +%s) - start )) s"; \
	echo "== the specification table (reports/spec.json), ending with the unmet list"; \
	cat build/spec_table.txt; \
	exit $$rc

bench-compare: setup ## the CI benches made cheaper in issue 35 against their old forms, same seeds (REUSE=1: read back identical tuning runs) -> reports/bench_compare.json (exit 1 on a figure past its tolerance)
	@$(PY) -m vuoct8.bench_compare --jobs $(JOBS) $(if $(REUSE),--reuse)

jobs-throughput: setup ## ring transients per minute against the job count (1-8 runs side by side) -> reports/jobs_throughput.json
	@$(PY) -m vuoct8.throughput

ci-2core: setup ## the CI timed on two cores: clean clone of HEAD, .ci/run under taskset -c 0,1 -> reports/ci_2core.json
	@$(PY) tools/ci_2core.py run

clean: ## remove built files (runs, venv kept)
	rm -rf build
