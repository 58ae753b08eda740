PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk

.PHONY: run library test report signoff clean

# a plain install from a copy, since setuptools warns on every editable install and a build in place
# would write its own build/lib beside the side files; a changed source installs again
$(BIN)/besig: pyproject.toml $(wildcard besig/*.py besig/decks/*.sp)
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	rm -rf $(VENV)/source
	mkdir -p $(VENV)/source
	cp -r pyproject.toml besig $(VENV)/source/
	$(BIN)/pip install --quiet "./$(VENV)/source[test]"
	touch $@

run: $(BIN)/besig
	$(BIN)/besig all
	$(BIN)/besig place
	$(BIN)/besig direct
	$(BIN)/besig validate
	$(BIN)/besig montecarlo
	$(BIN)/besig report --output build/report/characterisation.md --findings build/report/findings.md

library: $(BIN)/besig
	$(BIN)/besig kit
	$(BIN)/besig target
	$(BIN)/besig all --library
	$(BIN)/besig validate --library --report reports/linearity.md
	$(BIN)/besig montecarlo --library --report reports/montecarlo.md
	$(BIN)/besig report --library
	$(BIN)/besig publish

report: $(BIN)/besig
	$(BIN)/besig report --library

test: $(BIN)/besig
	$(BIN)/python -m pytest -q

signoff: run
	PATH=$(abspath $(BIN)):$$PATH signoff run signoff/besig.toml

clean:
	rm -rf build
