# quota-accumulator: build, simulate and sign off.
#   make sim          the main job: the step bench at typical, printing its figures
#   make layout       the drawn blocks' GDS from their Magic scripts (layout/*.tcl) into build/layout
#   make layout-plots doc/layout_*.png, a small picture of each drawn block
#   make logic        the sequencer's self-checking bench around the model and its reset test (Icarus)
#   make flow         the sequencer through the kit's stock OpenROAD flow, with its slack and violations
#   make pex          each drawn block extracted by Magic (`signoff extract`, build/extracted) and
#                     reduced by layout/reduce.py into build/pex, the netlists signoff/quota.toml
#                     simulates
#   make test         everything: bench decks and quota_clk rebuilt from their generators, the
#                     measurement tests, then `signoff run` on each configuration in signoff/ with
#                     its wall time, the summed CPU of its simulations and their Newton
#                     iterations (within ITERATION_CAP); prints signoff/pending.
#                     A verdict of FAIL or ERROR fails.
#   make mismatch30   leak, gain and drift over 30 mismatch samples at tt, offset also at ss_cold
#   make frame-start30 the drift bench (dump residue, odd-frame term, common mode through the
#                     dump, leak under mismatch) over 30 mismatch samples at tt
#   make frame-corners the frame bench at all five corners (CI runs the three that bound it)
#   make lvl-crossings the level-shifter bench at vddl 1.08 V under vdd 3.6 V, at 85 C (ff) and
#                     at -40 C (sf)
#   make frame-harness quota_seq inside tb/quota_frame.sv for the frame and startup benches
#   make leak-crossings the leak bench at every corner at both ends of the supply (3.0, 3.6 V)
#                     and of the temperature (-40, 85 C)
#   make stageb-hold  stage B's two memories alone through one hold, at the same crossings: what
#                     the track switch and its dummy leave of the tracked current
#   make hold-spread  the leak bench at every corner with each hold node 10 % larger and smaller
#   make crossings    the shortest benches at two crossed corners (ss cold with best-case
#                     passives, ff hot at 3.0 V with worst-case), the cell driven to 150 % of
#                     full scale and dumped at every corner
#   make leak-10meg   the leak bench with 10 Mohm input sources at every corner, and at ff hot
#                     at -40 C
#   make load-check   step and leak at tt with a whole next cell as the load, beside CI's load
#   make hold         the held output through a phi2 stretched to 100 us, at every corner (its droop)
#   make schematic    every bench of signoff/quota.toml at every corner on the schematics of the
#                     drawn blocks (the pre-layout column of README.md's table)
# These run outside CI; their tables go to doc/sweeps/.
PYTHON ?= python3
SIGNOFF ?= signoff
TIME ?= /usr/bin/time
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SWEEPS := build/sweeps
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/quota_*.tcl))
PEX := $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/quota_*.tcl))

.PHONY: all sim logic frame-harness flow layout pex layout-plots decks check-decks unit test signoff mismatch30 frame-start30 frame-corners lvl-crossings leak-crossings stageb-hold hold-spread crossings leak-10meg load-check schematic hold clean

all: test

sim: pex frame-harness
	$(SIGNOFF) sim signoff/quota.toml step --corner tt

# each script draws one block and writes build/layout/BLOCK.gds, run from the project's root
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -n 20 build/layout/$*.log; exit 1; }

logic:
	bash benches/logic.sh

# quota_seq inside the frame harness, for the frame and startup benches' d_cosim (Icarus)
frame-harness: build/frame/quota_frame.vvp

build/frame/quota_frame.vvp: tb/quota_frame.sv rtl/quota_seq.sv
	@mkdir -p build/frame
	iverilog -g2012 -Wall -Wno-timescale -o $@ tb/quota_frame.sv rtl/quota_seq.sv

flow:
	bash flow/run.sh

# Magic's netlist of a drawn block, matched against its schematic by its own configuration,
# then reduced (parallel unit fingers merged, shorted dummies left out; layout/reduce.py)
pex: $(PEX)

build/pex/%.spice: build/layout/%.gds cells/%.spice layout/reduce.py
	@mkdir -p build/pex
	$(SIGNOFF) extract signoff/$*.toml $* > build/pex/$*.log 2>&1 || { tail -n 20 build/pex/$*.log; exit 1; }
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

layout-plots: $(LAYOUTS)
	$(PYTHON) layout/plot.py $(LAYOUTS) --out doc

# the transient decks are typed out from the schedules in quota/measure.py, and
# quota_clk's gates from cells/make_clk.py
decks:
	$(PYTHON) benches/make_benches.py
	$(PYTHON) cells/make_clk.py

# the committed decks must be exactly what the generator writes
check-decks:
	@tmp=$$(mktemp -d) && mkdir $$tmp/benches $$tmp/sweeps && cp benches/*.sp $$tmp/benches/ && cp sweeps/*.sp $$tmp/sweeps/ && \
	$(PYTHON) benches/make_benches.py >/dev/null && \
	for f in benches/*.sp sweeps/*.sp; do cmp -s $$tmp/$$f $$f || { echo "$$f differs from its generator's output"; \
	  cp $$tmp/benches/*.sp benches/; cp $$tmp/sweeps/*.sp sweeps/; exit 1; }; done; \
	rm -rf $$tmp; echo "bench decks: equal to benches/make_benches.py's output"
	@tmp=$$(mktemp -d) && cp cells/quota_clk.spice $$tmp/ && $(PYTHON) cells/make_clk.py >/dev/null && \
	{ cmp -s $$tmp/quota_clk.spice cells/quota_clk.spice || { echo "cells/quota_clk.spice differs from its generator's output"; cp $$tmp/quota_clk.spice cells/; exit 1; }; }; \
	rm -rf $$tmp; echo "quota_clk: equal to cells/make_clk.py's output"

unit:
	$(PYTHON) -m pytest -q tests

# CPU is the user and system time of signoff and every simulation it waits for. The cost that
# gates is counted, not timed: ngspice's transient Newton iterations over every run of every
# configuration, faults and command benches included. Every deck prints `rusage traniter`
# once after each transient that follows a reset (ngspice counts from the last reset).
ITERATION_CAP := 5500000
signoff:
	@mkdir -p build; status=0; : > build/signoff.times; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(TIME) -f "%e %U %S" -o build/$$name.time $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; rc=$$?; \
	  tail -n 60 build/$$name.signoff.log; \
	  iterations=$$(grep -rh --include='*.log' '^Transient iterations = ' build/signoff/$$name | awk '{ n += $$4 } END { printf "%d", n }'); \
	  echo "$$(tail -n 1 build/$$name.time) $$iterations" >> build/signoff.times; \
	  echo "signoff run $$config: exit $$rc, $$(tail -n 1 build/$$name.time | awk '{printf "%.0f s wall, %.0f s CPU summed over its runs", $$1, $$2 + $$3}'), $$iterations Newton iterations"; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; status=1;; esac; \
	  [ $$rc -eq 0 ] || status=1; \
	done; \
	echo; awk -v cores=$$(nproc) -v cap=$(ITERATION_CAP) 'NF != 4 { bad = 1 } { wall += $$1; cpu += $$2 + $$3; iterations += $$4 } \
	  END { if (bad || NR == 0 || iterations == 0) { print "the run times or Newton iterations were not recorded"; exit 1 } \
	        printf "all signoff runs on %d cores: %.1f minutes wall, %.1f CPU-minutes summed, %.3f million Newton iterations (cap %.1f million)\n", \
	          cores, wall / 60, cpu / 60, iterations / 1e6, cap / 1e6; \
	        if (iterations > cap) { print "the Newton iterations are over the cap"; exit 1 } }' \
	  build/signoff.times || status=1; \
	echo; echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

test: check-decks unit layout pex frame-harness
	$(MAKE) --no-print-directory signoff

mismatch30:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/mismatch.toml leak gain drift offset --corner tt --samples 30 --out $(SWEEPS)/mismatch_tt; \
	  cp $(SWEEPS)/mismatch_tt/spec/table.md doc/sweeps/mismatch30_tt.md; cp $(SWEEPS)/mismatch_tt/spec/values.csv doc/sweeps/mismatch30_tt.csv
	$(SIGNOFF) sim sweeps/mismatch.toml offset --corner ss_cold --samples 30 --out $(SWEEPS)/mismatch_ss_cold; \
	  cp $(SWEEPS)/mismatch_ss_cold/spec/table.md doc/sweeps/mismatch30_ss_cold.md; cp $(SWEEPS)/mismatch_ss_cold/spec/values.csv doc/sweeps/mismatch30_ss_cold.csv

frame-start30:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim signoff/quota.toml drift --corner tt --samples 30 -j $$(nproc) --out $(SWEEPS)/frame_start30 > $(SWEEPS)/frame_start30.log 2>&1; \
	  status=$$?; cat $(SWEEPS)/frame_start30.log; \
	  cp $(SWEEPS)/frame_start30/spec/table.md doc/sweeps/frame_start30.md; cp $(SWEEPS)/frame_start30/spec/values.csv doc/sweeps/frame_start30.csv; exit $$status

frame-corners: frame-harness
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/frame_corners.toml frame -j 5 --out $(SWEEPS)/frame_corners > $(SWEEPS)/frame_corners.log 2>&1; \
	  status=$$?; cat $(SWEEPS)/frame_corners.log; \
	  cp $(SWEEPS)/frame_corners/spec/table.md doc/sweeps/frame_corners.md; cp $(SWEEPS)/frame_corners/spec/values.csv doc/sweeps/frame_corners.csv; exit $$status

lvl-crossings:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/lvl_crossings.toml lvl --corner x_sf_cold_hv --out $(SWEEPS)/lvl_sf_cold_hv; \
	  cp $(SWEEPS)/lvl_sf_cold_hv/spec/table.md doc/sweeps/lvl_sf_cold_hv.md; cp $(SWEEPS)/lvl_sf_cold_hv/spec/values.csv doc/sweeps/lvl_sf_cold_hv.csv
	$(SIGNOFF) sim sweeps/lvl_crossings.toml lvl --corner ff_hot --at vddl=1.08 --out $(SWEEPS)/lvl_ff_hot_1v08; \
	  cp $(SWEEPS)/lvl_ff_hot_1v08/spec/table.md doc/sweeps/lvl_ff_hot_1v08.md; cp $(SWEEPS)/lvl_ff_hot_1v08/spec/values.csv doc/sweeps/lvl_ff_hot_1v08.csv

leak-crossings: pex
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim signoff/quota.toml leak --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --at vdd=3.0,3.6 --at temp=-40,85 \
	  -j $$(nproc) --out $(SWEEPS)/leak_crossings > $(SWEEPS)/leak_crossings.log 2>&1; \
	  status=$$?; grep "^leak " $(SWEEPS)/leak_crossings.log > doc/sweeps/leak_crossings.txt; cat $(SWEEPS)/leak_crossings.log; \
	  cp $(SWEEPS)/leak_crossings/spec/table.md doc/sweeps/leak_crossings.md; cp $(SWEEPS)/leak_crossings/spec/values.csv doc/sweeps/leak_crossings.csv; exit $$status

stageb-hold:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/stageb_hold.toml stageb_hold --corner tt,ss_cold,ff_hot,sf_cold,fs_cold --at vdd=3.0,3.6 --at temp=-40,85 \
	  -j $$(nproc) --out $(SWEEPS)/stageb_hold > $(SWEEPS)/stageb_hold.log 2>&1; \
	  status=$$?; grep "^stageb_hold " $(SWEEPS)/stageb_hold.log > doc/sweeps/stageb_hold.txt; cat $(SWEEPS)/stageb_hold.log; exit $$status

hold-spread:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/hold_spread.toml leak_hold_up leak_hold_down --out $(SWEEPS)/hold_spread; \
	  cp $(SWEEPS)/hold_spread/spec/table.md doc/sweeps/hold_spread.md; cp $(SWEEPS)/hold_spread/spec/values.csv doc/sweeps/hold_spread.csv

crossings:
	@mkdir -p $(SWEEPS) doc/sweeps
	for c in x_ss_cold_pbcs x_ff_hot_lv_pwcs; do \
	  $(SIGNOFF) sim sweeps/crossings.toml step drift gain stability noise --corner $$c -j 5 --out $(SWEEPS)/crossings_$$c; \
	  cp $(SWEEPS)/crossings_$$c/spec/table.md doc/sweeps/crossings_$$c.md; cp $(SWEEPS)/crossings_$$c/spec/values.csv doc/sweeps/crossings_$$c.csv; \
	done
	$(SIGNOFF) sim sweeps/crossings.toml overrange -j 7 --out $(SWEEPS)/overrange; \
	  cp $(SWEEPS)/overrange/spec/table.md doc/sweeps/overrange.md; cp $(SWEEPS)/overrange/spec/values.csv doc/sweeps/overrange.csv

leak-10meg: pex
	@mkdir -p $(SWEEPS) doc/sweeps
	( $(SIGNOFF) sim sweeps/crossings.toml leak_10meg --corner tt,ss_cold,ff_hot,sf_cold,fs_cold -j 5 --out $(SWEEPS)/leak_10meg; a=$$?; \
	  $(SIGNOFF) sim sweeps/crossings.toml leak_10meg --corner ff_hot --at temp=-40 --out $(SWEEPS)/leak_10meg_ff_cold; b=$$?; \
	  exit $$((a | b)) ) > $(SWEEPS)/leak_10meg.log 2>&1; \
	  status=$$?; grep "^leak_10meg " $(SWEEPS)/leak_10meg.log > doc/sweeps/leak_10meg.txt; cat $(SWEEPS)/leak_10meg.log; \
	  cp $(SWEEPS)/leak_10meg/spec/table.md doc/sweeps/leak_10meg.md; cp $(SWEEPS)/leak_10meg/spec/values.csv doc/sweeps/leak_10meg.csv; exit $$status

load-check:
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/load_check.toml step step_whole_load leak leak_whole_load --corner tt -j 4 --out $(SWEEPS)/load_check; \
	  cp $(SWEEPS)/load_check/spec/table.md doc/sweeps/load_check.md; cp $(SWEEPS)/load_check/spec/values.csv doc/sweeps/load_check.csv

hold: pex
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim sweeps/hold.toml hold -j 5 --out $(SWEEPS)/hold > $(SWEEPS)/hold.log 2>&1; \
	  status=$$?; grep "^hold " $(SWEEPS)/hold.log > doc/sweeps/hold.txt; cat $(SWEEPS)/hold.log; exit $$status

BENCHES := step gain gain2m leak linearity offset supply startup drift noise stability
schematic: pex
	@mkdir -p $(SWEEPS) doc/sweeps
	$(SIGNOFF) sim signoff/quota.toml $(BENCHES) --schematic -j $$(nproc) --out $(SWEEPS)/schematic; \
	  cp $(SWEEPS)/schematic/spec/table.md doc/sweeps/schematic.md; cp $(SWEEPS)/schematic/spec/values.csv doc/sweeps/schematic.csv

clean:
	rm -rf build
