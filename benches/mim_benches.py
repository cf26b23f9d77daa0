"""Types out the MIM array testbenches: python3 benches/mim_benches.py writes benches/mim_*.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from drystac.cli import CAPACITOR  # noqa: E402

FREQUENCY = "1e6"
BENCHES = {
    "mim_pair": "mim_array_w4p2_l4p2_C1x1_C4x2",
    "mim_bank": "mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8",
    "mim_small": "mim_array_w2_l2_C1x1_C2x1",
}


def capacitors(cell):
    found = [(name, int(units)) for name, units in CAPACITOR.findall(cell)]
    if len(found) < 2:
        raise ValueError(f"{cell} names fewer than two capacitors")
    return found


def deck(cell):
    caps = capacitors(cell)
    nodes = [name.lower() for name, _ in caps]
    lines = [f"{cell} capacitance of each capacitor at 1 MHz, driven alone with every other port at 0 V",
             "* Written by benches/mim_benches.py.",
             "",
             f"xdut {' '.join(nodes)} bot 0 {cell}"]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes]
    lines += ["vbot bot 0 dc 0", "", ".control"]
    for node in nodes:
        lines += [f"alter @v{node}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let c_{node} = abs(i(v{node})) / (2 * pi * {FREQUENCY}) * 1e15",
                  f"set {node} = $curplot",
                  f"alter @v{node}[acmag] = 0"]
    # Each value is read from its own plot, since a value kept in a variable is cut to six digits.
    lines += [f"let {node}_ff = ${node}[0].c_{node}" for node in nodes]
    first, first_units = nodes[0], caps[0][1]
    names = []
    for node, (_, units) in zip(nodes[1:], caps[1:]):
        lines.append(f"let error_{node}_pct = (({node}_ff / {units}) / ({first}_ff / {first_units}) - 1) * 100")
        names.append(f"error_{node}_pct")
    lines.append(f"let ratio_error_pct = {names[0]}")
    for name in names[1:]:
        lines += [f"if abs({name}) > abs(ratio_error_pct)", f"  let ratio_error_pct = {name}", "end"]
    lines.append("print " + " ".join([f"{node}_ff" for node in nodes] + names + ["ratio_error_pct"]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for bench, cell in BENCHES.items():
        (folder / f"{bench}.sp").write_text(deck(cell))


if __name__ == "__main__":
    main()
