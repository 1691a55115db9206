# dangearclock: the entry points of the README, and their set-up. Every target that runs a bench
# on a drawn block's extraction (the loop, cal, model, pump and pfd benches and stepcheck: pfd_pre
# and pump have a layout key in signoff/dangearclock.toml) depends on `layout`, so a fresh clone
# draws the GDS first.
#   make loop   the loop bench at tt (signoff's loop bench), and the lock transient's plot
#   make flow   the logic through the ORFS flow (signoff's flow bench), and its routed picture
#   make test   the project's pytest cases, then the whole sign-off (signoff run of the models
#               configuration and of the two drawn blocks' configurations)
# Python packages go into a virtual environment of the project's own (build/venv), never into the
# machine's Python; its bin/ leads PATH, so signoff's command benches run the same python3.
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/dangearclock.toml
# the drawn blocks' GDS (`make layout`), here so that the prerequisite lists below can name it
GDS := build/gds/pfd_pre.gds build/gds/pump.gds
LOOPDIR := build/signoff/dangearclock.sim.loop/spec/loop/tt

.PHONY: setup layout loop logic flow crossings test pytest signoff configs behavioural pending FORCE

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog (Icarus) is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the sign-off command) is required"; exit 1; }
	touch $@

loop: setup layout
	signoff sim $(CONFIG) loop --corner tt
	python3 bench/loop_plot.py $(LOOPDIR) doc/loop_lock_tt.png "signoff sim loop --corner tt"

logic: setup
	signoff sim $(CONFIG) logic

# The logic through the stock ORFS flow (the flow bench, as CI runs it), and the routed block's
# picture for doc/ (flow/plot.py).
FLOWDIR := build/signoff/dangearclock.sim.flow/spec/flow

flow: setup
	signoff sim $(CONFIG) flow
	python3 flow/plot.py $$(dirname $$(find $(FLOWDIR) -name flow_run.log | head -1))/orfs \
	  doc/flow_pll_ctrl.png "signoff sim flow"

# Once, outside CI: every block bench at the crossing corners, nominal devices (no mismatch
# samples); `make -j4 crossings` runs four benches at a time (each runs at most two ngspice).
# The table goes to doc/crossings.md. The pump and pfd benches simulate the drawn blocks'
# extraction, and the command benches run the venv's python3: each log waits for both, so that
# under -j4 no bench starts before the GDS and the venv are there.
CROSSINGS := ss_m40C_1v71_rclow ff_125C_1v71_rchigh
CROSS_BENCHES := ring pump pfd edgeshape seqdet fbdiv outdiv obuf bias lpf
CROSS_LOGS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)@$(c).log))

crossings: setup $(CROSS_LOGS)
	python3 bench/crossings_table.py build/crossings "$(CROSS_BENCHES)" "$(CROSSINGS)" doc/crossings.md

# FORCE: a log of an earlier netlist is never taken for this one's
build/crossings/%.log: FORCE $(VENV)/installed $(GDS)
	mkdir -p build/crossings
	rm -rf build/crossings/$*
	signoff sim once/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --samples 0 \
	  --out build/crossings/$* > $@.tmp 2>&1; echo "signoff sim exit $$?" >> $@.tmp; mv $@.tmp $@

FORCE:

# Once, outside CI (design review, H4): the free-running ring at tt, band 5, VCTRL 0.80 V with seeded
# white noise currents on its stage nodes' pull-up and pull-down sides, sized from the stage-local
# .noise, against the ISF's prediction (bench/jittercheck.py). Decks, figures and the log stay under
# build/jittercheck; the summary goes to doc/jittercheck.md. Its run of 2026-12-25 took 17.6 CPU
# minutes in the three noise transients and 20.6 in all, the machine's load average near 10 on 8 cores.
.PHONY: jittercheck

jittercheck: setup
	python3 -m pytest -q bench/test_jittercheck.py
	rm -rf build/jittercheck
	mkdir -p build/jittercheck
	{ python3 bench/jittercheck.py build/jittercheck doc/jittercheck.md; echo "jittercheck exit $$?"; } \
	  2>&1 | tee build/jittercheck/jittercheck.log
	@grep -qx "jittercheck exit 0" build/jittercheck/jittercheck.log

behavioural: setup
	mkdir -p build/behavioural && cd build/behavioural && ngspice -b ../../bench/loop_behavioural.sp

pytest: setup
	python3 -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The drawn blocks, one klayout.db script each, run by the machine's Python with klayout
# ($PYTHON_EXE); the GDS ($(GDS), above) stays under build/.
layout: $(GDS)

build/gds/%.gds: layout/%.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is required"; exit 1; }
	$(PYTHON_EXE) layout/$*.py

# The two drawn blocks' own configurations (DRC, LVS, extraction and their rows) run beside the
# models configuration, each with its log under build/; all three verdicts are printed, and any
# that fails fails the target. signoff runs one bench a core, and a command bench runs two ngspice:
# the models configuration gets six cores, pump one and pfd_pre one, so that at most 14 ngspice run
# at once. With five, two and one, the loop bench at ff waited for a model bench to end: in the
# clean-clone CI run of abe61e5 on a slower machine (121 min 24 s, 838.6 CPU min) it started 45
# minutes in and ended last, and a model of signoff's queue with that run's own wall times gives
# 115.9 minutes of runs with five cores and 97.7 with six, where all three loop benches start as
# the ring benches end (the run's CPU over 8 cores is 104.8 minutes). Six, one and one were first
# tried when the model bench's time-out was 60 minutes, and it was then still in its fit after 30
# (a clean-clone CI of 81a3298, stopped); it is 90 now. Copies of the pfd_pre + 1x charge deck (1.1 GB each) side
# by side took 10 % more CPU each than one alone when 8 ran, 35 % more when 16 ran; with eight cores each, the CI run of
# 713b967 could run about 25 at once on 24 GB, and in it the model bench's charge deck took 5.8
# times and the loop bench's pump deck 17 times their time alone.

# signoff/ holds exactly the configurations that CI runs (review K5): the three below, and the
# locked limits file that the models configuration includes. Configurations run once, outside CI,
# by their own targets live in once/ (once/crossings.toml, once/stepcheck.toml). `make configs`
# fails on a file in signoff/ that `make signoff` neither runs nor finds included by one it runs.
PFD_CONFIG := signoff/pfd_pre.toml
PUMP_CONFIG := signoff/pump.toml
RUN_CONFIGS := $(CONFIG) $(PFD_CONFIG) $(PUMP_CONFIG)

configs:
	@for f in signoff/*.toml; do \
	  case " $(RUN_CONFIGS) " in *" $$f "*) continue ;; esac; \
	  grep -qx "include = \"$$f\"" $(RUN_CONFIGS) && continue; \
	  echo "$$f is in signoff/ but make signoff neither runs it nor finds it included"; exit 1; \
	done
	@echo "signoff/ holds the configurations that make signoff runs: $(RUN_CONFIGS) (and what they include)"

signoff: setup layout configs
	@mkdir -p build
	signoff run -v -j 1 $(PFD_CONFIG) > build/signoff_pfd_pre.log 2>&1 & a=$$!; \
	signoff run -v -j 1 $(PUMP_CONFIG) > build/signoff_pump.log 2>&1 & b=$$!; \
	signoff run -v -j 6 $(CONFIG); m=$$?; wait $$a; pa=$$?; wait $$b; pb=$$?; \
	echo "---- signoff/pfd_pre.toml ----"; cat build/signoff_pfd_pre.log; \
	echo "---- signoff/pump.toml ----"; cat build/signoff_pump.log; \
	echo "---- verdicts: dangearclock exit $$m, pfd_pre exit $$pa, pump exit $$pb ----"; \
	test $$m -eq 0 -a $$pa -eq 0 -a $$pb -eq 0

test: pytest pending signoff

# Once, outside CI (design review, G5): the whole transistor loop at tt, started at the lock point
# of the bench's model fit as the loop bench's step deck is (review H3), 32 cycles to settle, 16
# reference cycles before and 41 after a 200 ps step of REF, against the model stepped from its
# own settled loop (bench/stepcheck.py); 54.5 CPU minutes at tt before the 32 settling cycles
# were added. The log stays at
# build/stepcheck.log. `STEPCHECK_TEST=1 make stepcheck` tests the bench on 2 cycles of settling,
# 2 before the step and 3 after.
.PHONY: stepcheck

stepcheck: setup layout
	mkdir -p build
	{ signoff sim once/stepcheck.toml stepcheck --corner tt --out build/stepcheck; \
	  echo "signoff sim exit $$?"; } 2>&1 | tee build/stepcheck.log
	@grep -qx "signoff sim exit 0" build/stepcheck.log
