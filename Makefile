# anvil-spread

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
ANVIL := $(VENV)/bin/anvil-spread
JOBS ?= $(shell nproc)
CELLS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_2 sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dlxtn_1 \
	sky130_fd_sc_hd__dlclkp_4 sky130_fd_sc_hd__sdlclkp_2
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# Debian packages the set-up and the timed targets use
PACKAGES := python3-venv time
# user, system and wall seconds of a timed command
TIME := /usr/bin/time -f "%U %S %e" -o
SUDO := $(shell [ "$$(id -u)" = 0 ] || echo sudo)

.PHONY: setup packages extract study devices models characterise liberty checks report check tests signoff heldout \
	constraints between history playback

# Debian packages, installed only when one is missing
packages:
	@missing=""; \
	for package in $(PACKAGES); do \
	    dpkg -s "$$package" >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "setup: installing$$missing"; \
	    started=$$(date +%s); \
	    $(SUDO) apt-get update -q >/dev/null && \
	    $(SUDO) apt-get install -y -q --no-install-recommends $$missing >/dev/null || exit 1; \
	    echo "setup: installed$$missing in $$(( $$(date +%s) - started )) s"; \
	fi

# virtual environment with the packages the study imports, the project itself editable
setup: $(VENV)/installed
$(VENV)/installed: pyproject.toml setup.cfg | packages
	mkdir -p build/report
	$(TIME) build/report/setup.time sh -c '$(PYTHON) -m venv $(VENV) && \
	    $(PY) -m pip install --quiet --upgrade pip && \
	    $(PY) -m pip install --quiet -e ".[test]"'
	touch $@

# kit layouts extracted by the sign-off tool, parasitics C only
extract: $(EXTRACTED)
$(EXTRACTED): signoff/anvil_spread.toml | packages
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

between: setup extract
	$(ANVIL) check --profile ci --only constraint_between --jobs $(JOBS)

history: setup extract
	$(ANVIL) check --profile ci --only constraint_history --jobs $(JOBS)

playback: setup extract
	$(ANVIL) check --profile ci --only model_playback --jobs $(JOBS)

# one pytest worker a core, each in its own temporary folder
tests: setup
	$(TIME) build/report/tests.time $(PY) -m pytest -q -n $(JOBS) --dist loadgroup tests

signoff: study
	$(TIME) build/report/signoff.time signoff run signoff/anvil_spread.toml

check: study tests signoff
