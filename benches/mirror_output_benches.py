"""Types out the mirror output benches: python3 benches/mirror_output_benches.py writes one deck per listed mirror."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac.characterise import mirror_output  # noqa: E402
from drystac.characterise.pelgrom import PelgromError  # noqa: E402

CONFIG = ROOT / "signoff" / "drystac.toml"
RECORDS = ROOT / "build" / "records"


def listed_mirrors(config=CONFIG):
    """The simple and cascode mirrors that the sign-off configuration lists, in its order."""
    try:
        cells = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise PelgromError(f"{config}: no [library] cells to read ({error})") from None
    return [cell for cell in cells if cell.startswith(tuple(f"{kind}_" for kind in mirror_output.PRIMITIVES))]


def bench(cell, records=RECORDS, tables=None):
    """The bench name, deck text and cascode bias (None for a simple mirror) of one mirror cell."""
    mirror = mirror_output.from_record(Path(records) / f"{cell}.json")
    current = mirror_output.reference_current_ua(mirror, tables)
    bias = mirror_output.cascode_bias(mirror, current, tables)[0] if mirror.cascode else None
    return mirror_output.bench_name(cell), mirror_output.deck(mirror, current, bias), bias


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "benches"), help="where the decks go")
    parser.add_argument("--records", default=str(RECORDS), help="the built cells' records")
    parser.add_argument("--tables", default=None, help="the gm/ID tables (default build/gmid)")
    args = parser.parse_args(argv)
    try:
        for cell in listed_mirrors():
            name, text, bias = bench(cell, args.records, args.tables)
            path = Path(args.folder) / f"{name}.sp"
            path.write_text(text)
            print(f"{path}" + ("" if bias is None else f" (cascode gate {bias:.3f} V from the rail)"))
    except PelgromError as error:
        print(f"mirror_output_benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
