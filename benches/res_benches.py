"""Types out the resistor array testbenches: python3 benches/res_benches.py writes benches/res_*.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drystac.cli import RESISTOR  # noqa: E402

DRIVE = "0.05"  # V on the A end of the resistor under test
FILTER_LENGTH = "16p89"  # one segment 25 kohm at tt on 1.41 um
QUAD_LENGTH = "3p17"  # one segment 10 kohm at tt on 0.69 um
BENCHES = {
    "res_filter": f"res_array_w1p41_l{FILTER_LENGTH}_R2x2_R3x2_R5x4",
    "res_quad": f"res_array_w0p69_l{QUAD_LENGTH}_RAx1_RBx4",
    "res_small": "res_array_w0p35_l0p51_RAx1_RBx1",
}


def resistors(cell):
    found = [(name, int(series), int(parallel or 1)) for name, series, parallel in RESISTOR.findall(cell)]
    if len(found) < 2:
        raise ValueError(f"{cell} names fewer than two resistors")
    return found


def deck(cell):
    entries = resistors(cell)
    names = [name.lower() for name, _, _ in entries]
    ports = [f"{name}_{end}" for name in names for end in ("a", "b")]
    lines = [f"{cell} resistance of each resistor at {DRIVE} V DC, driven alone with every other port at 0 V",
             "* Written by benches/res_benches.py.",
             "",
             f"xdut {' '.join(ports)} vss {cell}"]
    lines += [f"v{port} {port} 0 dc 0" for port in ports]
    lines += ["vvss vss 0 dc 0", "", ".control"]
    for name in names:
        lines += [f"alter @v{name}_a[dc] = {DRIVE}",
                  "op",
                  f"let r_{name} = {DRIVE} / -i(v{name}_a) / 1000",
                  f"set {name}_plot = $curplot",
                  f"alter @v{name}_a[dc] = 0"]
    # Each value is read from its own plot, since a value kept in a variable is cut to six digits.
    lines += [f"let {name}_kohm = ${name}_plot[0].r_{name}" for name in names]
    first, first_series, first_parallel = names[0], entries[0][1], entries[0][2]
    errors = []
    for name, (_, series, parallel) in zip(names[1:], entries[1:]):
        lines.append(f"let error_{name}_pct = (({name}_kohm * {parallel} / {series}) / "
                     f"({first}_kohm * {first_parallel} / {first_series}) - 1) * 100")
        errors.append(f"error_{name}_pct")
    lines.append(f"let ratio_error_pct = {errors[0]}")
    for error in errors[1:]:
        lines += [f"if abs({error}) > abs(ratio_error_pct)", f"  let ratio_error_pct = {error}", "end"]
    lines.append("print " + " ".join([f"{name}_kohm" for name in names] + errors + ["ratio_error_pct"]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for bench, cell in BENCHES.items():
        (folder / f"{bench}.sp").write_text(deck(cell))


if __name__ == "__main__":
    main()
