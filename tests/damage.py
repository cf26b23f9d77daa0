import json
import shutil

from test_layout_probes import Case
from drystac.checks import layout_rules as rules


def copy_cell(source, tmp_path, cell):
    """The GDS and record of a built cell, copied to tmp_path for damage."""
    for folder, suffix in (("gds", ".gds"), ("records", ".json")):
        (tmp_path / folder).mkdir(exist_ok=True)
        shutil.copy(source / folder / f"{cell}{suffix}", tmp_path / folder / f"{cell}{suffix}")
    return Case(tmp_path / "gds" / f"{cell}.gds", tmp_path / "records" / f"{cell}.json", cell)


def record(case):
    return json.loads(case.record.read_text())


def rewrite(case, change):
    data = record(case)
    before = json.dumps(data)
    change(data)
    assert json.dumps(data) != before, "the record is unchanged"
    case.record.write_text(json.dumps(data, indent=1) + "\n")


def checked(case):
    return {line.statement: line for line in rules.check_cell(case.gds, case.record, case.cell)}


def input_line(case):
    lines = rules.check_cell(case.gds, case.record, case.cell)
    assert len(lines) == 1 and lines[0].statement == "input" and lines[0].verdict == "FAIL"
    return lines[0].text
