PYTHON ?= python3
CONFIG := signoff/drystac.toml

.PHONY: all cells check signoff gmid test mim-compare distortion zcascode clean

all: cells

# The CCII's predictions read the mismatch coefficients, so the tables come first.
cells: gmid
	$(PYTHON) -m drystac build --config $(CONFIG)
	$(PYTHON) tests/cases/shield/cells.py build/cases
	$(PYTHON) -m drystac.sizing.ccii

check: cells
	$(PYTHON) -m drystac check --config $(CONFIG)

signoff: cells
	signoff run $(CONFIG)

# gm/ID tables of the kit's fets at tt, ss and ff
gmid:
	$(PYTHON) -m drystac.sizing.gmid --folder build/gmid
	$(PYTHON) -m drystac.sizing.mismatch

test: signoff check gmid
	$(PYTHON) -m pytest -q tests

# The MIM bank and pair with equal stubs beside the usual routing, outside CI
mim-compare:
	$(PYTHON) tests/cases/mim_usual/compare.py

# The follower's distortion study of doc/ccii.md, outside CI
distortion:
	$(PYTHON) tests/cases/distortion/study.py

# The cascode attempts at Z of doc/ccii.md, outside CI
zcascode:
	$(PYTHON) tests/cases/zcascode/study.py

clean:
	rm -rf build
