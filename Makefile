# dangearclock: the two entry points of the README, and their set-up.
#   make loop   the loop bench at tt (signoff's loop bench), and the lock transient's plot
#   make test   the project's pytest cases, then the whole sign-off (signoff run)
# Python packages go into a virtual environment of the project's own (build/venv), never into the
# machine's Python; its bin/ leads PATH, so signoff's command benches run the same python3.
PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/dangearclock.toml
LOOPDIR := build/signoff/dangearclock.sim.loop/spec/loop/tt

.PHONY: setup loop logic test pytest signoff behavioural pending

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is required"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog (Icarus) is required"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the sign-off command) is required"; exit 1; }
	touch $@

loop: setup
	signoff sim $(CONFIG) loop --corner tt
	python3 bench/loop_plot.py $(LOOPDIR) doc/loop_lock_tt.png "signoff sim loop --corner tt"

logic: setup
	signoff sim $(CONFIG) logic

behavioural: setup
	mkdir -p build/behavioural && cd build/behavioural && ngspice -b ../../bench/loop_behavioural.sp

pytest: setup
	python3 -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

signoff: setup
	signoff run -v $(CONFIG)

test: pytest pending signoff
