import math
import os
import re
import sys
from pathlib import Path

CAPACITANCES = ("ga_ff", "gb_ff", "da_ff", "db_ff")
IMBALANCES = {"gate_imbalance_pct": ("ga_ff", "gb_ff"), "drain_imbalance_pct": ("da_ff", "db_ff")}
NAMED = re.compile(r"^\s*(?P<name>\w+)\b(?P<rest>.*)$")
VALUE = re.compile(r"^\s*=\s*(?P<value>[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class ImbalanceError(RuntimeError):
    pass


def imbalance_pct(first, second):
    """|C_A - C_B| over their mean, in %; both must be positive capacitances."""
    for value in (first, second):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ImbalanceError(f"a capacitance must be a positive number, not {value!r}")
    return abs(first - second) / ((first + second) / 2) * 100


def read_capacitances(text, names=CAPACITANCES):
    """The values that a bench printed as 'name = number' for the given names.

    A name that is missing, printed twice or followed by anything but '= number' is an error.
    """
    found = {}
    for line in text.splitlines():
        match = NAMED.match(line)
        if not match or match["name"] not in names:
            continue
        name = match["name"]
        value = VALUE.match(match["rest"])
        if not value:
            raise ImbalanceError(f"can't read the line '{line.strip()}'")
        if name in found:
            raise ImbalanceError(f"{name} is printed twice")
        found[name] = float(value["value"])
    missing = [name for name in names if name not in found]
    if missing:
        raise ImbalanceError(f"no {', '.join(missing)} printed")
    bad = [f"{name} = {found[name]}" for name in names if not (math.isfinite(found[name]) and found[name] > 0)]
    if bad:
        raise ImbalanceError(f"a capacitance must be positive: {', '.join(bad)}")
    return found


def imbalances(text):
    values = read_capacitances(text)
    return {name: imbalance_pct(values[first], values[second]) for name, (first, second) in IMBALANCES.items()}


def run_log(environment=None):
    environment = os.environ if environment is None else environment
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise ImbalanceError("SIGNOFF_DIR is not set, so there is no run to read")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ImbalanceError(f"{path} is missing")
    return path


def main():
    try:
        path = run_log()
        figures = imbalances(path.read_text(errors="replace"))
    except ImbalanceError as error:
        print(f"pair_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10e}")
    return 0
