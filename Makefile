# dangearclock: the two entry points of the README, and their set-up.
#   make loop   the transistor loop at tt (signoff's loop bench), and the lock transient's plot
#   make test   the project's pytest cases, then the whole sign-off (signoff run)
PYTHON ?= python3
CONFIG := signoff/dangearclock.toml
LOOPDIR := build/signoff/dangearclock.sim.loop/spec/loop/tt

.PHONY: setup loop test pytest signoff behavioural pending

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the sign-off command) is required"; exit 1; }

loop: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) bench/loop_plot.py $(LOOPDIR)/loop.raw doc/loop_lock_tt.png

behavioural: setup
	mkdir -p build/behavioural && cd build/behavioural && ngspice -b ../../bench/loop_behavioural.sp

pytest: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

signoff: setup
	signoff run -v $(CONFIG)

test: pytest pending signoff
