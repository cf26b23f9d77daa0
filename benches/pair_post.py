"""Prints the gate and drain imbalance of a pair bench's run from $SIGNOFF_DIR/run.log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drystac.characterise.imbalance import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
