PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= typ
CELLS ?= cells.txt
CONSTRAINTS ?= whole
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
	$(BIN)/bidex --jobs $(JOBS) library $(CELLS) --corner $(CORNER) --constraints $(CONSTRAINTS)

qa: setup
	$(BIN)/bidex --jobs $(JOBS) qa $(CELLS)

# Run alone on the machine, because other work would show as lost pool efficiency.
bench: setup
	$(BIN)/bidex --jobs $(JOBS) bench cells.txt --output doc/benchmark.md

signoff: library
	signoff run signoff/bidex.toml

release: setup
	rm -rf build/lib build/ecsm
	$(BIN)/bidex --jobs $(JOBS) library cells.txt --corner typ --constraints whole
	$(BIN)/bidex --jobs $(JOBS) qa cells.txt
	$(BIN)/bidex --jobs $(JOBS) paths build/lib/typ/bidex_typ.lib --chains sta/chain_sample.v sta/chain_release.v sta/register_path.v
	$(BIN)/bidex map build/lib/typ/bidex_typ.lib
	$(BIN)/bidex pending --corner typ
	mkdir -p build
	signoff run signoff/bidex.toml --release | tee build/signoff_release.txt
	verdict=$$(tail -n 1 build/signoff_release.txt); \
	case "$$verdict" in "SIGNOFF PASS "*) ;; *) echo "release: signoff did not pass: $$verdict"; exit 1 ;; esac
	test -f signoff/pending
	if grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending; then \
	  echo "release: signoff/pending holds the rows above, so no release is cut"; exit 1; fi

clean:
	rm -rf build $(VENV)
