PYTHON ?= python3
CONFIG := signoff/drystac.toml

.PHONY: all cells check signoff test clean

all: cells

cells:
	$(PYTHON) -m drystac build --config $(CONFIG)

check: cells
	$(PYTHON) -m drystac check --config $(CONFIG)

signoff: cells
	signoff run $(CONFIG)

test: signoff check
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
