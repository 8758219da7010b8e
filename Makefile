# quota-accumulator: build, simulate and sign off.
#   make sim      the main job: the step bench at typical, printing its figures
#   make test     everything: bench decks and quota_clk rebuilt from their generators, the measurement
#                 tests, then `signoff run` on each configuration in signoff/; prints
#                 signoff/pending. A verdict of FAIL or ERROR fails.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim decks check-decks unit test signoff clean

all: test

sim:
	$(SIGNOFF) sim signoff/quota.toml step --corner tt

# the transient decks are typed out from the schedules in quota/measure.py, and
# quota_clk's gates from cells/make_clk.py
decks:
	$(PYTHON) benches/make_benches.py
	$(PYTHON) cells/make_clk.py

# the committed decks must be exactly what the generator writes
check-decks:
	@tmp=$$(mktemp -d) && cp benches/*.sp $$tmp/ && $(PYTHON) benches/make_benches.py >/dev/null && \
	for f in $$tmp/*.sp; do cmp -s $$f benches/$$(basename $$f) || { echo "benches/$$(basename $$f) differs from its generator's output"; cp $$tmp/*.sp benches/; exit 1; }; done; \
	rm -rf $$tmp; echo "bench decks: equal to benches/make_benches.py's output"
	@tmp=$$(mktemp -d) && cp cells/quota_clk.spice $$tmp/ && $(PYTHON) cells/make_clk.py >/dev/null && \
	{ cmp -s $$tmp/quota_clk.spice cells/quota_clk.spice || { echo "cells/quota_clk.spice differs from its generator's output"; cp $$tmp/quota_clk.spice cells/; exit 1; }; }; \
	rm -rf $$tmp; echo "quota_clk: equal to cells/make_clk.py's output"

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; rc=$$?; \
	  tail -n 60 build/$$(basename $$config .toml).signoff.log; \
	  echo "signoff run $$config: exit $$rc, $$(( $$(date +%s) - start )) s wall"; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1;; esac; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo; echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

test: check-decks unit
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
