"""The worst ratio error that each bench deck picks: the signed error of greatest magnitude, in either order.

The deck's own pick lines run in ngspice with each error set to a known number, so only the pick is tested here;
the errors themselves are compared with hand figures in the bench's own tests.
"""

import re

import pytest

from conftest import ROOT
from drystac.characterise import pelgrom

ERROR = re.compile(r"^let (error_\w+_pct) = ")
# a deck of one output (the simple mirrors) prints its error as ratio_error_pct and picks nothing
DECKS = sorted(path.name for path in (ROOT / "benches").glob("*.sp")
               if re.search(r"^let ratio_error_pct = error_\w+_pct$", path.read_text(), re.MULTILINE))


def pick_lines(deck):
    """The deck's error names, and its error and pick lines between the first error and the print."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if ERROR.match(line))
    stop = next(index for index, line in enumerate(lines) if line.startswith("print "))
    # lines that read neither an error nor the pick, such as a bias voltage, are left out
    block = [line for line in lines[start:stop]
             if ERROR.match(line) or "ratio_error_pct" in line or line.strip() in ("else", "end")]
    names = [ERROR.match(line)[1] for line in block if ERROR.match(line)]
    return names, block


def picked(deck, values, folder):
    names, block = pick_lines(deck)
    given = dict(zip(names, values))
    lines = [f"let {ERROR.match(line)[1]} = {given[ERROR.match(line)[1]]!r}" if ERROR.match(line) else line
             for line in block]
    text = "\n".join([f"Pick of {deck}", "v1 a 0 1", "r1 a 0 1", ".control", "op", *lines,
                      "print ratio_error_pct", ".endc", ".end", ""])
    return pelgrom.run_ngspice(text, folder, ["ratio_error_pct"])["ratio_error_pct"]


def test_every_ratio_deck_is_listed():
    assert DECKS == ["mim_bank.sp", "mim_pair.sp", "mim_small.sp", "mirror_multi_n.sp", "mirror_multi_p.sp",
                     "res_filter.sp", "res_quad.sp", "res_small.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_greatest_magnitude_in_either_order(tmp_path, deck):
    names, _ = pick_lines(deck)
    values = [0.25 * (index + 1) for index in range(len(names))]
    values[-1] = -values[-1]  # the worst is negative and last
    assert picked(deck, values, tmp_path / "forward") == pytest.approx(values[-1], rel=1e-9)
    reversed_values = values[::-1]  # the worst is negative and first
    assert picked(deck, reversed_values, tmp_path / "reverse") == pytest.approx(reversed_values[0], rel=1e-9)


@pytest.mark.parametrize("deck", [deck for deck in DECKS if len(pick_lines(deck)[0]) >= 3])
def test_worst_in_the_middle(tmp_path, deck):
    names, _ = pick_lines(deck)
    values = [0.1] * len(names)
    values[1] = 0.3
    values[-1] = -0.29  # just under the worst in magnitude
    assert picked(deck, values, tmp_path) == pytest.approx(0.3, rel=1e-9)
