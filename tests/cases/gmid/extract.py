import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from drystac.sizing import gmid  # noqa: E402

HERE = Path(__file__).resolve().parent
LENGTHS = {"tt": (0.15, 0.18, 1, 1.2, 4), "ss": (1,), "ff": (1,)}
STEP_V = 0.05  # kept VGS rows


def thinned(path):
    lines = path.read_text().splitlines()
    if not lines or lines[0] != gmid.HEADER:
        sys.exit(f"{path} is no gm/ID table: run python3 -m drystac.sizing.gmid first")
    kept = [lines[0]]
    for line in lines[1:]:
        steps = float(line.split(",")[1]) / STEP_V
        if abs(steps - round(steps)) < 1e-6:
            kept.append(line)
    return "\n".join(kept) + "\n"


def main(source=gmid.FOLDER):
    for device in gmid.DEVICES:
        for corner, lengths in LENGTHS.items():
            for length in lengths:
                name = gmid.table_name(device, corner, length)
                path = Path(source) / name
                if not path.is_file():
                    sys.exit(f"{path} is missing: run python3 -m drystac.sizing.gmid first")
                (HERE / name).write_text(thinned(path))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
