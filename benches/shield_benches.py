"""Types out the shielded route testbenches: python3 benches/shield_benches.py writes benches/shield_*.sp."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "shield"))

import cells  # noqa: E402

FREQUENCY = "1e6"
BENCHES = {"shield_shielded": cells.SHIELDED, "shield_bare": cells.BARE}
SIGNAL = "A"


def route_length():
    return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(cells.POINTS, cells.POINTS[1:]))


def cell_ports():
    """Port order of each test cell, from the subcircuit line that the cells script writes."""
    ports = {}
    for cell in cells.build():
        line = next(line for line in cell.spice.splitlines() if line.lower().startswith(".subckt"))
        ports[cell.name] = line.split()[2:]
    return ports


def deck(cell, ports, length):
    if SIGNAL not in ports or cells.AGGRESSOR not in ports:
        raise ValueError(f"{cell} has no {SIGNAL} or {cells.AGGRESSOR} port: {' '.join(ports)}")
    nodes = [port.lower() for port in ports]
    signal, aggressor = SIGNAL.lower(), cells.AGGRESSOR.lower()
    lines = [f"{cell} coupling from the aggressor and total capacitance of the signal at 1 MHz",
             "* Written by benches/shield_benches.py.",
             "",
             f"xdut {' '.join(nodes)} {cell}"]
    lines += [f"v{node} {node} 0 dc 0 ac 0" for node in nodes]
    lines += ["", ".control", "set numdgt = 15"]
    for driven, name in ((aggressor, "coupling"), (signal, "total")):
        lines += [f"alter @v{driven}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                  f"let c_{name} = abs(i(v{signal})) / (2 * pi * {FREQUENCY}) * 1e15",
                  f"set {name}_plot = $curplot",
                  f"alter @v{driven}[acmag] = 0"]
    # Each value is read from its own plot, since a value kept in a variable is cut to six digits.
    lines += ["let coupling_ff = $coupling_plot[0].c_coupling",
              "let total_ff = $total_plot[0].c_total",
              f"let total_ff_per_um = total_ff / {length:g}",
              "print coupling_ff total_ff total_ff_per_um",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    ports = cell_ports()
    length = route_length()
    for bench, cell in BENCHES.items():
        (folder / f"{bench}.sp").write_text(deck(cell, ports[cell], length))


if __name__ == "__main__":
    main()
