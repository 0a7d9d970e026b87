# anvil-spread

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
ANVIL := PYTHONPATH=$(CURDIR) $(PY) -m anvil_spread.cli
JOBS ?= $(shell nproc)
CELLS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtn_1 \
	sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
TIME := /usr/bin/time -f "%U %S" -o

.PHONY: setup extract study devices models characterise liberty checks report check tests signoff heldout constraints playback

# virtual environment with the packages the study imports
setup: $(VENV)/installed
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet '.[test]'
	touch $@

# kit layouts extracted by the sign-off tool, parasitics C only
extract: $(EXTRACTED)
$(EXTRACTED): signoff/anvil_spread.toml
	mkdir -p build/report
	$(TIME) build/report/extract.time signoff extract signoff/anvil_spread.toml

study: setup extract
	$(ANVIL) study --profile ci --jobs $(JOBS)

devices models characterise liberty report: setup extract
	$(ANVIL) $@ --profile ci --jobs $(JOBS)

checks: setup extract
	$(ANVIL) check --profile ci --jobs $(JOBS)

heldout: setup
	$(ANVIL) check --profile ci --only held_out_sigma

constraints: setup extract
	$(ANVIL) check --profile ci --only constraint_values --jobs $(JOBS)

playback: setup extract
	$(ANVIL) check --profile ci --only model_playback --jobs $(JOBS)

tests: setup
	$(TIME) build/report/tests.time $(PY) -m pytest -q tests

signoff: study
	$(TIME) build/report/signoff.time signoff run signoff/anvil_spread.toml

check: study tests signoff
