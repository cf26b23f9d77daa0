import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from drystac.characterise import mim  # noqa: E402

CASES = [("mim_pair", "mim_array_w4p2_l4p2_C1x1_C4x2", "C1", "C4"),
         ("mim_bank", "mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8", "BASE", "B0"),
         ("mim_small", "mim_array_w2_l2_C1x1_C2x1", "C1", "C2")]
SEEDS = 50
COPIES = 50


def main():
    folder = ROOT / "build" / "mim_mc"
    results = []
    for bench, cell, first, other in CASES:
        netlist = ROOT / "build" / "spice" / f"{cell}.spice"
        for corner in mim.CORNERS:
            hand = mim.hand_figures(netlist, cell, first, other, corner)
            run = mim.ratio_monte_carlo(netlist, cell, first, other, SEEDS, COPIES, folder / f"{bench}_{corner}",
                                        corner)
            row = {"bench": bench, "corner": corner, "hand_pct": hand["sigma_pct"], **run,
                   "ratio": run["sigma_pct"] / hand["sigma_pct"]}
            print(json.dumps(row), flush=True)
            results.append(row)
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
