"""Our own FFT of the THD bench's record, run by sign-off after each run of the deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drystac.characterise import thd  # noqa: E402

FREQUENCY_HZ = 1e6
SETTLE_S = 5e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        times, values = thd.read_record(folder / "thd_x.txt")
        figure = thd.thd_pct(times, values, FREQUENCY_HZ, settle_s=SETTLE_S)
    except thd.ThdError as error:
        print(f"thd_fft: {error}", file=sys.stderr)
        return 1
    print(f"thd_fft_pct = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
