# ---------------------------------------------------------------------------
# Makefile: install, characterise and test
# ---------------------------------------------------------------------------

BASE_PYTHON ?= /usr/bin/python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
ABRIX       := $(PYTHON) -m abrix
SCOPE       ?= sample
JOBS        ?= $(shell $(BASE_PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

.PHONY: run test ibis netlist sweep report install clean

run: install
	$(ABRIX) --scope $(SCOPE) --jobs $(JOBS) run

# the built libraries are read by .ci/run after the build
test: install
	$(PYTHON) -m pytest -q --deselect tests/test_sta.py::test_build_libraries_read

ibis: install
	$(ABRIX) netlist
	$(ABRIX) --scope $(SCOPE) --jobs $(JOBS) sweep
	$(ABRIX) --scope $(SCOPE) ibis

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

clean:
	rm -rf build
