PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= typ
RELEASE_CORNERS := typ fast slow
CELLS ?= cells.txt
CONSTRAINTS ?= whole
HELD_OUT ?= all
QA_OPTIONS ?=
JOBS ?= $(shell nproc)
export PIP_CACHE_DIR := $(CURDIR)/build/cache/pip
export MPLCONFIGDIR := $(CURDIR)/build/cache/matplotlib
export PDK_ROOT ?= /opt/pdk

.PHONY: setup test library qa signoff release bench clean

$(BIN)/bidex: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

setup: $(BIN)/bidex

# make turns any failing recipe into status 2, so pytest's status 5 is named here.
test: setup
	$(BIN)/python -m pytest -q; status=$$?; \
	if [ $$status = 5 ]; then echo "test: pytest collected no test"; fi; \
	exit $$status

library: setup
	$(BIN)/bidex --jobs $(JOBS) library $(CELLS) --corner $(CORNER) --constraints $(CONSTRAINTS) --held-out $(HELD_OUT)

qa: setup
	$(BIN)/bidex --jobs $(JOBS) qa $(CELLS) --corner $(CORNER) $(QA_OPTIONS)

# Run alone on the machine, because other work would show as lost pool efficiency.
bench: setup
	$(BIN)/bidex --jobs $(JOBS) bench cells.txt --output doc/benchmark.md

signoff: library
	signoff run signoff/bidex.toml

# A corner left out whole has no library, so its paths and mapping are passed over and its pending row is checked.
release: setup
	rm -rf build/lib build/ecsm
	for corner in $(RELEASE_CORNERS); do \
	  $(BIN)/bidex --jobs $(JOBS) library cells.txt --corner $$corner --constraints whole || exit 1; done
	$(BIN)/bidex --jobs $(JOBS) qa cells.txt --corner $(shell echo $(RELEASE_CORNERS) | tr ' ' ',')
	for corner in $(RELEASE_CORNERS); do \
	  lib=build/lib/$$corner/bidex_$$corner.lib; \
	  if [ -f $$lib ]; then \
	    $(BIN)/bidex --jobs $(JOBS) paths $$lib --corner $$corner \
	      --chains sta/chain_sample.v sta/chain_release.v sta/register_path.v || exit 1; \
	    $(BIN)/bidex map $$lib --corner $$corner || exit 1; \
	  fi; \
	  $(BIN)/bidex pending --corner $$corner || exit 1; done
	mkdir -p build
	signoff run signoff/bidex.toml --release | tee build/signoff_release.txt
	verdict=$$(tail -n 1 build/signoff_release.txt); \
	case "$$verdict" in "SIGNOFF PASS "*) ;; *) echo "release: signoff did not pass: $$verdict"; exit 1 ;; esac
	test -f signoff/pending
	if grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; then \
	  echo "release: signoff/pending holds the rows above, so no release is cut"; exit 1; fi

clean:
	rm -rf build $(VENV)
