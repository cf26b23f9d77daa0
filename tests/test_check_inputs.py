import shutil

import klayout.db as kdb
import pytest

from drystac.checks import layout_rules as rules
from drystac.cli import main

CELLS = ("mim_array_w2_l2_C1x1_C2x1", "res_array_w0p69_l3p17_RAx1_RBx4", "shielded_route_met2_w0p3_s0p3_e10")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    assert main(["build", *CELLS, "--build", str(folder)]) == 0
    return folder


def copied(built, tmp_path, cell):
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(built / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json"


def input_line(gds, record, cell):
    lines = rules.check_cell(gds, record, cell)
    assert [line.statement for line in lines] == ["input"] and lines[0].verdict == "FAIL"
    return lines[0].text


def unknown_layer(gds, record):
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(235, 4)).insert(kdb.Box(0, 0, 100, 100))
    layout.write(str(gds))


DAMAGE = [
    (lambda gds, record: gds.unlink(), "no such layout"),
    (lambda gds, record: record.unlink(), "no such record"),
    (lambda gds, record: record.write_text(record.read_text()[:300]), "not a JSON record"),
    (lambda gds, record: gds.write_bytes(gds.read_bytes()[:200]), "not a readable GDS"),
    (unknown_layer, "layer 235/4 is not a layer Drystac draws"),
]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("damage, says", DAMAGE, ids=["no gds", "no record", "garbled record", "garbled gds",
                                                     "unknown layer"])
def test_broken_input_fails(built, tmp_path, cell, damage, says):
    gds, record = copied(built, tmp_path, cell)
    damage(gds, record)
    assert says in input_line(gds, record, cell)
