"""Rout and compliance of two extracted cascode mirrors over a short sweep of the cascode gate bias, at tt.

python3 benches/mirror_output_sweep.py prints the table of doc/mirror_output.md after make test.
"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac.characterise import mirror_output  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402

NETLISTS = ROOT / "build" / "signoff" / "drystac" / "netlists"
CELLS = ("mirror_cascode_nfet_w2_l1_r1to4", "mirror_cascode_pfet_w5_l2_r1to1_f4_rows2")
STEPS_V = (-0.15, -0.1, -0.05, 0, 0.05, 0.1, 0.2)  # around the rule's bias


def table(folder):
    lines = ["| Cell | Gate from its rail | Rout | Compliance | Ratio error |", "|---|---|---|---|---|"]
    for cell in CELLS:
        mirror = mirror_output.from_record(ROOT / "build" / "records" / f"{cell}.json")
        current = mirror_output.reference_current_ua(mirror)
        rule, _ = mirror_output.cascode_bias(mirror, current)
        biases = [round(rule + step, 3) for step in STEPS_V]
        for result in mirror_output.bias_sweep(mirror, current, biases, NETLISTS / f"{cell}.spice",
                                               Path(folder) / cell):
            mark = " (rule)" if result["bias_v"] == rule else ""
            lines.append(f"| `{cell}` | {result['bias_v']:.3f} V{mark} | {result['rout_kohm'] / 1000:.2f} Mohm | "
                         f"{result['compliance_v']:.3f} V | {result['ratio_error_pct']:.3f} % |")
    return "\n".join(lines)


def main():
    try:
        with tempfile.TemporaryDirectory() as folder:
            print(table(folder))
    except PelgromError as error:
        print(f"mirror_output_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
