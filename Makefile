PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
export OMP_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk

.PHONY: run library test report signoff clean

$(BIN)/besig: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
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
