PYTHON ?= python3
CONFIG := signoff/drystac.toml

.PHONY: all cells signoff test clean

all: cells

cells:
	$(PYTHON) -m drystac build --config $(CONFIG)

signoff: cells
	signoff run $(CONFIG)

test: signoff
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
