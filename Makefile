# kitrap: set-up, the main job, the tests and the checks
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := build/venv
BIN := $(VENV)/bin
INSTALLED := $(VENV)/.installed
CORNERS ?= corners/ci.toml
BUILD ?= build

.PHONY: lib test check compare signoff tools

lib: tools $(INSTALLED)
	$(BIN)/kitrap characterise $(CORNERS) --build $(BUILD)

# One pytest worker a core, or KITRAP_WORKERS. Whole files go to one worker, so module fixtures run once.
test: tools $(INSTALLED)
	workers=$$($(BIN)/python -m kitrap.ngspice workers) && $(BIN)/python -m pytest -q -n $$workers --dist loadfile

check: tools $(INSTALLED)
	$(BIN)/kitrap check $(CORNERS) --build $(BUILD)

compare: tools $(INSTALLED)
	$(BIN)/kitrap compare $(CORNERS) --build $(BUILD)

# The fault builds run in copies without the device tables, so they read the main build's cache
signoff: tools
	mkdir -p $(BUILD)/tables
	KITRAP_TABLES="$(abspath $(BUILD))/tables" PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/cells.toml
	KITRAP_TABLES="$(abspath $(BUILD))/tables" PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/slice.toml

# ngspice, yosys and iverilog come from Debian where they are missing; OpenSTA and signoff cannot
tools:
	@missing=""; \
	for tool in ngspice yosys iverilog; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
		command -v apt-get >/dev/null || { echo "missing$$missing, and there is no apt-get to install them" >&2; exit 1; }; \
		apt-get update -qq && apt-get install -y -qq $$missing; \
	fi
	@for tool in ngspice yosys sta iverilog signoff; do \
		command -v $$tool >/dev/null || { echo "$$tool is not on PATH, and it cannot be installed from here" >&2; exit 1; }; \
	done

$(INSTALLED): pyproject.toml
	@test -n "$(PYTHON)" || { echo "no python3.11 or python3 on PATH" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e ".[test]"
	touch $@
