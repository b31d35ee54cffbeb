PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= typ
JOBS ?= $(shell nproc)
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR := $(CURDIR)/build/cache/matplotlib
export PDK_ROOT ?= /opt/pdk

.PHONY: setup test library signoff clean

$(BIN)/bidex: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/bidex

test: setup
	$(BIN)/python -m pytest -q

library: setup
	$(BIN)/bidex --jobs $(JOBS) library cells.txt --corner $(CORNER)

signoff: library
	signoff run signoff/bidex.toml

clean:
	rm -rf build $(VENV)
